"""Command-bench runner: builds a deck from a bench template and the netlist signoff gives.

A template in benches/ is a plain ngspice deck without models. We add the corner's
header, the netlist of the run, the project's levels above it, the kit cells they
use, and the res_xhigh_po TC restore wherever the template has a line `*@xhigh`.
"""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from eldtick import netlist
from eldtick.measure import read_wrdata

# Settled runs that another bench of the same build already ran, deck for deck
RUNS = netlist.ROOT / "build" / "runs"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(r"^(error|fatal)\b|simulation interrupted|timestep too small|"
                    r"could not find a valid modelname|no such vector|singular matrix", re.I)


class Run:
    """One corner of one command bench, from the SIGNOFF_* environment."""

    def __init__(self, name):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
        self.name = name
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.netlist = self.netlist_path.read_text()
        self.cpu_seconds = 0.0
        self.count = 0
        self.reused = set()

    def deck(self, template, params=None, restore=True, control=None, extra=None, edit=None, core=True):
        """Deck text from a template path, with .param overrides and the TC restore.

        `control` lines, where given, form the .control section (the template has
        none), and the restore goes at its start. `extra` lines join the circuit.
        With `core` false the template brings its own block files instead of the run's netlist.
        """
        text = netlist.inline_includes(Path(netlist.ROOT, template).read_text())
        if edit:
            text = edit(text)
        lines = text.splitlines()
        title, body = lines[0], lines[1:]
        if control is not None:
            if any(line.strip().lower() == ".control" for line in body):
                raise ValueError(f"{template} has its own .control section")
            body = [line for line in body if line.strip().lower() != ".end"]
            body += list(extra or []) + [".control", "*@xhigh" if restore else "*", *control, ".endc", ".end"]

        own = "\n".join(body)
        everything = self.netlist + own if core else own
        cells = netlist.cells_used(everything) - netlist.defined_cells(everything)
        kit = netlist.kit_cells(cells) if cells else ""

        top = [line for line in netlist.logical_lines(_outside_subckts(own))
               if line.lower().startswith("x")]
        probe, restore_lines = [], []
        if restore:
            probe, restore_lines, _ = netlist.xhigh_restore(everything, top)

        out = [title, f".include {self.header}"]
        if core:
            out.append(f".include {self.netlist_path}")
        if kit:
            out.append("* kit cells of the levels above the core")
            out.append(kit)
        # Overrides follow the template's own .param lines, since the last one wins.
        overrides = [f".param {key}={value}" for key, value in (params or {}).items()]
        if overrides and not any(line.strip().lower() == ".control" for line in body):
            raise ValueError(f"{template}: parameters given but no .control to place them before")
        for line in body:
            if line.strip().lower() == ".control":
                out.extend(overrides)
                out.extend(probe)
                out.append(line)
            elif line.strip() == "*@xhigh":
                if not restore:
                    raise ValueError(f"{template}: *@xhigh with the restore off")
                out.extend(restore_lines)
            else:
                out.append(line)
        if restore and not any(line.strip() == "*@xhigh" for line in body):
            raise ValueError(f"{template}: no *@xhigh line, so R_REF would run without its TC")
        return "\n".join(out) + "\n"

    def use_netlist(self, text, name):
        """Simulate an edited copy of the netlist from here on."""
        self.netlist_path = self.folder / name
        self.netlist_path.write_text(text)
        self.netlist = text

    def simulate(self, deck_text, label, stops=False):
        """Run ngspice on one deck in the bench folder; return the figures it echoed.

        With `stops`, a transient that a `stop when` condition ended is not an error.
        """
        self.count += 1
        stem = f"{self.name}_{label}"
        path = self.folder / f"{stem}.sp"
        path.write_text(deck_text)
        log_path = self.folder / f"{stem}.log"
        with open(log_path, "w") as log_file:
            child = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder,
                                     stdout=log_file, stderr=subprocess.STDOUT,
                                     stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds += usage.ru_utime + usage.ru_stime
        log = log_path.read_text(errors="replace")
        bad = bad_lines(log.splitlines(), stops)
        if child.returncode != 0 or bad:
            detail = bad[0] if bad else f"exit {child.returncode}"
            raise RuntimeError(f"ngspice failed on {path.name}: {detail}")
        values = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                if not math.isfinite(value):
                    raise RuntimeError(f"{path.name}: {match.group(1)} is {match.group(2)}")
                values[match.group(1)] = value
        return values

    def run_key(self, deck_text, *inputs):
        """Digest of a deck with each included file's text in place of its path, the
        inputs that drive the run, and the bench code that judges it. Comment lines,
        which name the bench and corner, and the title are left out."""
        digest = hashlib.sha256()

        def add(text, follow):
            for line in text.splitlines():
                line = line.strip()
                included = re.fullmatch(r"\.include\s+(\S+)", line, re.I)
                if included and follow:
                    add(Path(self.folder, included.group(1)).read_text(), False)
                elif line and not line.startswith("*"):
                    digest.update(line.encode() + b"\n")

        # the run's own files, one level down; the kit's files they include are fixed
        add("\n".join(deck_text.splitlines()[1:]), True)
        for source in sorted(Path(__file__).parent.glob("*.py")):
            digest.update(source.read_bytes())
        digest.update(repr(inputs).encode())
        return digest.hexdigest()[:32]

    def simulate_settled(self, deck_text, label, tran, t_stop, checks, probes, settled, vectors,
                         then=None, tail=0.0):
        """simulate_once, or the same deck's data where another bench of this build has
        already run it; runs with `then` always run."""
        if then is not None:
            return self.simulate_once(deck_text, label, tran, t_stop, checks, probes, settled, vectors,
                                      then, tail)
        key = self.run_key(deck_text, tran, t_stop, list(checks), probes, vectors)
        RUNS.mkdir(parents=True, exist_ok=True)
        with open(RUNS / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            record = RUNS / f"{key}.json"
            if record.exists():
                earlier = json.loads(record.read_text())
                shutil.copyfile(RUNS / f"{key}.data", self.folder / f"{label}.data")
                (self.folder / f"{self.name}_{label}.sp").write_text(deck_text)
                (self.folder / f"{self.name}_{label}.log").write_text(
                    f"not run: the same deck ran as {earlier['deck']}\n")
                self.reused.add(label)
                return earlier["halted"]
            halted = self.simulate_once(deck_text, label, tran, t_stop, checks, probes, settled, vectors)
            shutil.copyfile(self.folder / f"{label}.data", RUNS / f"{key}.data")
            record.write_text(json.dumps({"halted": halted, "deck": str(self.folder / f"{self.name}_{label}.sp")}))
            return halted

    def simulate_once(self, deck_text, label, tran, t_stop, checks, probes, settled, vectors,
                      then=None, tail=0.0):
        """A transient in ngspice's pipe mode that ends once it has settled.

        The deck's .control section sets the run up and has no analysis. The run halts at
        each time of `checks`, writes the `probes` vectors so far, and ends at the first
        halt where `settled(time, values)` holds, or at t_stop; then `vectors` go to
        label.data. The log keeps every line ngspice printed. With `then`, a function of
        the halt time giving commands, the run instead sends them at the first settled
        halt, or at the last check, and ends `tail` later. Returns the halt time where it
        settled or `then` ran.
        """
        self.count += 1
        stem = f"{self.name}_{label}"
        path = self.folder / f"{stem}.sp"
        path.write_text(deck_text)
        log_path = self.folder / f"{stem}.log"
        partial = self.folder / f"{stem}_partial.data"
        partial.unlink(missing_ok=True)
        with open(log_path, "w") as log_file:
            child = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
            marks = iter(range(1, 1 << 30))

            def send(*commands):
                """Send commands and read up to a marker; return what ngspice printed."""
                mark = f"@@mark{next(marks)}@@"
                child.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
                child.stdin.flush()
                lines = []
                while True:
                    line = child.stdout.readline()
                    if not line:
                        raise RuntimeError(f"ngspice ended early on {path.name}")
                    log_file.write(line)
                    if line.strip() == mark:
                        return lines
                    lines.append(line.strip())

            def failed(lines):
                return bad_lines(lines, stops=True)

            def halt_time():
                bad = failed(send(f"wrdata {partial.name} {' '.join(probes)}"))
                if bad:
                    raise RuntimeError(f"ngspice failed on {path.name}: {bad[0]}")
                time, values = read_wrdata(partial)
                return time, {name: values[1 + 2 * k] for k, name in enumerate(probes)}

            ended = False
            try:
                bad = failed(send("set noaskquit"))
                times = iter(checks)
                first = next(times)
                bad = bad or failed(send(f"stop when time > {first:.9g}", tran))
                previous, halted = -1.0, None
                while not bad:
                    time, values = halt_time()
                    now = float(time[-1])
                    if now >= t_stop * (1 - 1e-9):
                        break
                    if now <= previous:
                        raise RuntimeError(f"ngspice stopped at {now:.6g} s on {path.name}")
                    previous = now
                    after = next((t for t in times if t > now), None)
                    if settled(time, values) or (then is not None and after is None):
                        halted = now
                        if then is None:
                            break
                        commands = then(now)
                        if now + tail > t_stop * (1 + 1e-9):
                            raise ValueError(f"{path.name}: the tail after {now:.6g} s passes t_stop")
                        bad = failed(send("delete all", *commands, f"stop when time > {now + tail:.9g}",
                                          "resume"))
                        break
                    if after is None:
                        bad = failed(send("delete all", "resume"))
                    else:
                        bad = failed(send("delete all", f"stop when time > {after:.9g}", "resume"))
                bad = bad or failed(send(f"wrdata {label}.data {' '.join(vectors)}"))
                child.stdin.write("quit\n")
                child.stdin.close()
                for line in child.stdout:
                    log_file.write(line)
                ended = True
            finally:
                if not ended:
                    child.kill()
                _, status, usage = os.wait4(child.pid, 0)
                child.returncode = os.waitstatus_to_exitcode(status)
                self.cpu_seconds += usage.ru_utime + usage.ru_stime
            partial.unlink(missing_ok=True)
        if child.returncode != 0 or bad:
            detail = bad[0] if bad else f"exit {child.returncode}"
            raise RuntimeError(f"ngspice failed on {path.name}: {detail}")
        return halted

    def data(self, name):
        return self.folder / name


def bad_lines(lines, stops=False):
    """ngspice's error lines; with `stops`, a transient halted by a `stop when` is none."""
    bad = [line.strip() for line in lines if ERRORS.search(line.strip())]
    if stops and any("condition met: stop" in line for line in lines):
        bad = [line for line in bad if not re.fullmatch(r"(tran )?simulation interrupted", line)]
    return bad


def _outside_subckts(text):
    out, inside = [], False
    for line in text.splitlines():
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside:
            out.append(line)
    return "\n".join(out)


def need(values, *names):
    """The named figures of a run, or an error naming the first one missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]


def show(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")
