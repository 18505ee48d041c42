"""Eldtick datasheet, doc/datasheet.md and its plots, from a recorded signoff run."""

import argparse
import csv
import json
import re
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldtick.bench import FIGURE  # noqa: E402
from eldtick.benches import DEFAULT_CODE, T_RAMP, VECTORS  # noqa: E402
from eldtick.measure import cycle_frequencies, read_wrdata, rising_edges  # noqa: E402

LIMITS = ROOT / "signoff" / "eldtick.limits.toml"
SCHEMATIC = ROOT / "doc" / "runs" / "schematic.csv"
MODEL_CHECKS = ROOT / "doc" / "model-checks.md"
README = ROOT / "README.md"
OUT = ROOT / "doc"
PLOTS = "datasheet"
PLOT_NAMES = ("temperature.png", "supply.png", "startup.png", "step.png")
NOT_IN_RUN = "not in this run"

UNITS = {"uW": "µW", "ppm/C": "ppm/°C", "deg": "degrees"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

BLOCKS = {
    "mirror": "mirror (I_REF and its copies)",
    "rref": "R_REF trim switch gates",
    "csw": "switch drivers",
    "amp": "OTA output branch",
    "vco": "VCO",
    "seq": "sequencer",
    "clk": "CLK buffer",
}
# The power bench takes these from a schematic run beside an extracted one.
CORE_BLOCKS = ("mirror", "rref", "csw", "amp", "vco")

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"

    def missing(self):
        """What a datasheet cannot go without: the folder and its table."""
        for path in (self.folder, self.spec / "table.md", self.spec / "values.csv"):
            if not path.exists():
                return path
        return None

    def values(self):
        with open(self.spec / "values.csv", newline="") as stream:
            return list(csv.DictReader(stream))

    def bench_folder(self, bench, corner):
        """The run folder of one bench at a corner, which signoff names CORNER or CORNER_AT."""
        base = self.spec / bench
        if (base / corner).is_dir():
            return base / corner
        found = sorted(base.glob(f"{corner}_*")) if base.is_dir() else []
        return found[0] if found else None

    def figures(self, bench, corner):
        folder = self.bench_folder(bench, corner)
        if folder is None or not (folder / "command.log").exists():
            return {}
        return read_figures(folder / "command.log")

    def extracted(self):
        """True when signoff gave the benches a core that Magic extracted from the layout."""
        path = self.folder / "netlists" / "core.spice"
        if not path.exists():
            return False
        with open(path, errors="replace") as stream:
            return "extracted" in stream.readline().lower()

    def report(self):
        path = self.folder / "report.json"
        return json.loads(path.read_text()) if path.exists() else {}


def read_figures(path):
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def deck_params(path):
    """The .param values of a deck, the last line winning as in ngspice."""
    params = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                try:
                    params[name] = spice_number(value)
                except ValueError:
                    pass
    return params


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.2f}"
    return f"{value:.3g}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def margin(row, value):
    margins = [value - row["min"]] if "min" in row else []
    margins += [row["max"] - value] if "max" in row else []
    return min(margins, default=0.0)


def limit_text(row):
    unit = unit_text(row.get("unit", ""))
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"≤ {number(high)}"
    else:
        text = f"≥ {number(low)}"
    return f"{text} {unit}".strip()


def celsius(value):
    return f"{value:.0f}".replace("-", "−")


def corner_of(where):
    return where.replace(",", " ").split()[0]


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


# inputs

def load_limits():
    spec = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in spec["corner"]]
    return spec, corners


def load_schematic():
    """Schematic figures by (row, corner) and the run they came from, from the comment line."""
    if not SCHEMATIC.exists():
        return {}, None
    lines = SCHEMATIC.read_text().splitlines()
    source = next((line.lstrip("# ").strip() for line in lines if line.startswith("#")), None)
    rows = csv.DictReader(line for line in lines if not line.startswith("#"))
    return {(row["row"], row["corner"]): float(row["value"]) for row in rows}, source


def load_pins():
    lines = README.read_text().splitlines()
    start = lines.index("## Pins")
    pins = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            pins.append(line)
    return pins


def load_sweep(path):
    """The model's temperature sweep: temperatures, kHz by corner, and each corner's code."""
    lines = path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.strip() == "## Temperature sweep")
    header, temps, freqs, codes = None, [], {}, {}
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if not line.startswith("|") or set(line) <= set("|-: "):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells[1:]
            freqs = {corner: [] for corner in header}
        elif cells[0] == "code":
            codes = dict(zip(header, cells[1:]))
        elif re.fullmatch(r"-?[0-9.]+", cells[0].replace("−", "-")):
            temps.append(float(cells[0].replace("−", "-")))
            for corner, cell in zip(header, cells[1:]):
                freqs[corner].append(float(cell))
    if not temps:
        raise ValueError(f"{path}: no rows in its temperature sweep")
    return np.array(temps), {corner: np.array(values) for corner, values in freqs.items()}, codes


# plots

def figure():
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_temperature(path, sweep, run, corners):
    temps, freqs, codes = sweep
    fig, axes = figure()
    for corner, values in freqs.items():
        colour = COLOURS.get(corner)
        code = f", code {codes[corner]}" if corner in codes else ""
        axes.plot(temps, values, color=colour, linewidth=1.2, label=f"{corner} model{code}")
    for corner in corners:
        tc = run.figures("tc", corner)
        points = [(tc[f"temp{k}_c"], tc[f"f{k}_khz"]) for k in range(8) if f"temp{k}_c" in tc and f"f{k}_khz" in tc]
        if points:
            x, y = zip(*points)
            axes.plot(x, y, "o", color=COLOURS.get(corner), markersize=5,
                      label=f"{corner} tc bench, code {tc.get('code', 0):.0f}")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("CLK frequency (kHz)")
    axes.legend(fontsize=8, ncol=2, loc="best")
    save(fig, path)


def plot_supply(path, points):
    """The line bench's two ends at each corner, as the change from their mean."""
    fig, axes = figure()
    for corner, (low, high) in points.items():
        mean = (low + high) / 2
        axes.plot([1.62, 1.98], [(low / mean - 1) * 100, (high / mean - 1) * 100], "o-",
                  color=COLOURS.get(corner), linewidth=1.2, label=f"{corner}, {mean:.2f} kHz mean")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("CLK frequency change from the mean (%)")
    axes.legend(fontsize=8, loc="best")
    save(fig, path)


def clock_trace(folder, label, vdd):
    time, values = read_wrdata(folder / f"{label}.data")
    vectors = {name: values[1 + 2 * k] for k, name in enumerate(VECTORS)}
    edges = rising_edges(time, vectors["v(clk)"], vdd / 2)
    freqs = cycle_frequencies(time, vectors["v(clk)"], vdd / 2)
    return time, vectors, edges[1:], freqs


def plot_startup(path, folder, figures, vdd):
    time, vectors, ends, freqs = clock_trace(folder, "startup", vdd)
    params = deck_params(folder / "startup_startup.sp")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.4, alpha=0.5)

    final = figures.get("final_khz")
    if final:
        top.axhspan(final * 0.99, final * 1.01, color="tab:green", alpha=0.15, label="final ±1 %")
    top.plot(ends * 1e3, freqs / 1e3, ".-", color="tab:blue", markersize=3, linewidth=0.8,
             label="CLK, each cycle")
    if "lock_ms" in figures:
        for axes in (top, bottom):
            axes.axvline(figures["lock_ms"], color="tab:green", linewidth=0.8)
        top.annotate(f" {figures['lock_ms']:.3f} ms", (figures["lock_ms"], 0.92), xycoords=("data", "axes fraction"),
                     va="top", fontsize=8)
    top.set_ylabel("frequency (kHz)")
    top.legend(fontsize=8, loc="lower right")

    step = max(1, len(time) // 4000)
    bottom.plot(time[::step] * 1e3, vectors["v(xdut.xcore.vctl)"][::step], color="tab:red", linewidth=0.8,
                label="VCTL")
    bottom.plot(time[::step] * 1e3, vectors["v(xdut.xcore.vh)"][::step], color="tab:purple", linewidth=0.8,
                label="V_H")
    if "t_release" in params:
        for axes in (top, bottom):
            axes.axvline(params["t_release"] * 1e3, color="grey", linestyle="--", linewidth=0.8)
        bottom.annotate(" RST_N high", (params["t_release"] * 1e3, 0.92), xycoords=("data", "axes fraction"),
                        va="top", fontsize=8)
    bottom.set_xlabel("time from the start of the supply ramp (ms)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8, loc="lower right")
    save(fig, path)


def plot_step(path, folder, figures, vdd):
    time, vectors, ends, freqs = clock_trace(folder, "step", vdd)
    # The bench steps the code where the run has settled, by an alter that its log keeps.
    sent = re.findall(r"alter @vstep\[pwl\] = \[ 0 0 (\S+) ", (folder / "step_step.log").read_text(errors="replace"))
    if len(set(sent)) != 1:
        raise ValueError(f"{folder / 'step_step.log'}: no single code step sent")
    t_step = spice_number(sent[0])
    shown = ends > t_step - 100e-6
    fig, axes = figure()
    axes.plot((ends[shown] - t_step) * 1e6, freqs[shown] / 1e3, ".-", color="tab:blue", markersize=3,
              linewidth=0.8, label="CLK, each cycle")
    for name, text in (("f_before_khz", f"locked at code {DEFAULT_CODE}"), ("f_after_khz", "locked after the step")):
        if name in figures:
            axes.axhline(figures[name], color="grey", linestyle="--", linewidth=0.8)
            axes.text(axes.get_xlim()[0], figures[name], f" {text}, {figures[name]:.2f} kHz", va="bottom", fontsize=8)
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.set_xlabel("time from the trim-code step (µs)")
    axes.set_ylabel("CLK frequency (kHz)")
    axes.legend(fontsize=8, loc="lower right")
    save(fig, path)


# sections

def spec_section(run, name, spec, corners, schematic, source):
    rows = {}
    on_schematic = set()
    for entry in run.values():
        key = entry["row"], corner_of(entry["where"])
        rows.setdefault(key, []).append(float(entry["value"]))
        if entry.get("netlist") == "schematic":
            on_schematic.add(key)

    lines = []
    for row in spec["spec"]:
        statistic = row.get("statistic", "").replace("sigma", "σ")
        label = row["name"] + (f" ({statistic} of {row['samples']} samples)" if row.get("samples") else "")
        for index, corner in enumerate(row.get("corners", corners)):
            found = rows.get((row["name"], corner), [])
            worst = min(found, key=lambda value: margin(row, value)) if found else None
            if worst is None:
                state, figure_text = NOT_IN_RUN, "–"
            else:
                state = "met" if margin(row, worst) >= 0 else "not met"
                figure_text = number(worst) + " (on the schematic)" * ((row["name"], corner) in on_schematic)
            if row.get("stretch") and worst is not None:
                state = f"stretch, {state}"
            drawn = schematic.get((row["name"], corner))
            lines.append([label if index == 0 else "", limit_text(row) if index == 0 else "", corner,
                          figure_text, "" if drawn is None else number(drawn), state])

    if run.extracted():
        column = "Extracted"
        where = f"The extracted figures are from {name}, in which signoff gave every bench the core extracted from its layout."
    else:
        column = "This run"
        where = f"The figures of this run are from {name}, whose core netlist is not an extraction."
    text = ["## Specification", "", where + " The limits are those of signoff/eldtick.limits.toml."]
    if source:
        text[-1] += f" The schematic column is {source}."
    verdict = run.report().get("verdict")
    if verdict:
        text[-1] += f" The run ended in SIGNOFF {verdict}."
    text += [""] + table(["Row", "Limit", "Corner", column, "Schematic", "State"], lines) + [""]
    if any(line[-1] == NOT_IN_RUN for line in lines):
        text += ["A row marked not in this run has no figure in the run's spec/values.csv, "
                 "because its bench was not built or did not run there.", ""]
    return text


def core_section(core, name):
    text = ["## Drawn core", ""]
    if core.missing():
        text += [f"There is no signoff run of the core in {core.folder}, so its figures are left out.", ""]
        return text
    report = core.report()
    figures = report.get("figures", {})
    checks = report.get("checks", {})
    lines = []
    for entry in core.values():
        if entry["row"] == "core_lock_typical":
            lines.append([f"locked frequency at code {DEFAULT_CODE}, tt (kHz)", number(float(entry["value"]))])
    if "core.area_um2" in figures:
        lines.append(["area (µm²)", f"{figures['core.area_um2']:,.0f}"])
    if "core.wiring_fF" in figures:
        lines.append(["extracted wiring (fF)", f"{figures['core.wiring_fF']:,.0f}"])
    for check in ("drc", "lvs", "pex"):
        if check in checks:
            lines.append([check.upper(), checks[check]["status"]])
    if report.get("verdict"):
        lines.append(["verdict", f"SIGNOFF {report['verdict']}"])
    text += [f"The core is drawn by layout/core.py and signed off by `signoff run signoff/core.toml` "
             f"in {name}, with these results.", ""]
    text += table(["Figure", "Value"], lines) + [""]
    text += ["![Drawn core](layout.png)", ""]
    return text


def power_section(run, name, limits):
    tt = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    text = ["## Power", ""]
    figures = run.figures("power", "tt")
    if "uw" not in figures:
        return text + ["The power bench is not in this run, so the power split is not given here.", ""]
    total = figures.get("i_na")
    lines, listed = [], 0.0
    for key, value in figures.items():
        match = re.fullmatch(r"i_(\w+)_na", key)
        if match:
            block = match[1]
            listed += value
            lines.append([BLOCKS.get(block, block), f"{value:.1f}", f"{value / total * 100:.1f}" if total else ""])
    if total:
        rest = total - listed
        lines.append(["rest of the supply current", f"{rest:.1f}", f"{rest / total * 100:.1f}"])
        lines.append(["total", f"{total:.1f}", "100"])
    text += [f"The power bench draws {figures['uw']:.3f} µW from the {tt['vdd']:g} V supply at tt and {tt['temp']:g} °C while locked "
             f"at {figures.get('freq_khz', float('nan')):.2f} kHz, with the transistor sequencer ({name}).", ""]
    text += table(["Block", "Current (nA)", "Share (%)"], lines) + [""]
    if "blocks_cpu_s" in figures:
        text += ["On the extracted core the blocks have no supply pins of their own, so the bench takes the "
                 f"{', '.join(CORE_BLOCKS[:-1])} and {CORE_BLOCKS[-1]} currents from a run of the schematic core beside the extracted one. "
                 "The rest is the total less the listed blocks.", ""]
    return text


def trim_section(run, name, corners):
    text = ["## Trim", "",
            f"The trim bench locks at code {DEFAULT_CODE} at 27 °C and 1.8 V at each process corner, predicts "
            "the code from R(code) and tries it and its neighbours. It keeps the code nearest 100 kHz "
            f"({name}).", ""]
    lines = []
    for corner in corners:
        trim = run.figures("trim", corner)
        if "code" not in trim:
            lines.append([corner, "", "", "", NOT_IN_RUN])
            continue
        lines.append([corner, f"{trim.get('f_default_khz', float('nan')):.3f}", f"{trim['code']:.0f}",
                      f"{trim.get('freq_khz', float('nan')):.3f}", f"{trim.get('error_pct', float('nan')):.3f}"])
    text += table(["Corner", f"Code {DEFAULT_CODE} (kHz)", "Code chosen", "Trimmed (kHz)", "Error (%)"], lines)
    return text + [""]


def temperature_section(run, name, corners, sweep_path, plots):
    text = ["## Frequency against temperature", ""]
    lines = []
    for corner in corners:
        tc = run.figures("tc", corner)
        points = [tc.get(f"f{k}_khz") for k in range(3)]
        if None in points or "box_ppm" not in tc:
            lines.append([corner, "", "", "", "", NOT_IN_RUN])
            continue
        lines.append([corner, f"{tc['code']:.0f}", *(f"{point:.3f}" for point in points), f"{tc['box_ppm']:.1f}"])
    temps = "−20, 27 and 85"
    first = run.figures("tc", corners[0])
    if all(f"temp{k}_c" in first for k in range(3)):
        temps = ", ".join(celsius(first[f"temp{k}_c"]) for k in range(2)) + f" and {celsius(first['temp2_c'])}"
    text += [f"The tc bench trims at 27 °C with the code that R(code) predicts and locks at {temps} °C at the "
             f"corner's process and supply ({name}).", ""]
    text += table(["Corner", "Code", "−20 °C (kHz)", "27 °C (kHz)", "85 °C (kHz)", "Box TC (ppm/°C)"], lines) + [""]

    if not sweep_path.exists():
        return text + [f"The model's temperature sweep ({shown(sweep_path)}, from `make model-checks`) "
                       "does not exist yet, so its plot is left out.", ""]
    try:
        sweep = load_sweep(sweep_path)
    except (ValueError, StopIteration) as error:
        print(f"datasheet: {sweep_path}: {error or 'no temperature sweep'}", file=sys.stderr)
        return text + [f"{shown(sweep_path)} has no temperature sweep, so its plot is left out.", ""]
    plot_temperature(plots / "temperature.png", sweep, run, corners)
    text += [f"The lines are the real-number model's sweep in {shown(sweep_path)} (`make model-checks`), "
             "trimmed at 27 °C with its own code. The dots are the tc bench's locks above.", "",
             f"![Frequency against temperature]({PLOTS}/temperature.png)", ""]
    return text


def line_section(run, name, corners, plots):
    text = ["## Frequency against supply", ""]
    lines, points = [], {}
    for corner in corners:
        line = run.figures("line", corner)
        if "pct_per_v" not in line:
            lines.append([corner, "", "", NOT_IN_RUN])
            continue
        points[corner] = line["f162_khz"], line["f198_khz"]
        lines.append([corner, f"{line['f162_khz']:.3f}", f"{line['f198_khz']:.3f}", number(line["pct_per_v"])])
    text += [f"The line bench locks at code {DEFAULT_CODE} at 1.62 and 1.98 V only, at the corner's process and "
             f"temperature, so it gives the two ends and no curve between them ({name}). Its figure is the "
             "change between them over 0.36 V.", ""]
    text += table(["Corner", "1.62 V (kHz)", "1.98 V (kHz)", "Line (%/V)"], lines) + [""]
    if points:
        plot_supply(plots / "supply.png", points)
        text += ["The plot joins the two ends of each corner by a straight line.", "",
                 f"![Frequency against supply]({PLOTS}/supply.png)", ""]
    return text


def transient_section(run, name, limits, plots):
    vdd = next(corner["vdd"] for corner in limits["corner"] if corner["name"] == "tt")
    text = ["## Start-up", ""]
    folder = run.bench_folder("startup", "tt")
    figures = run.figures("startup", "tt")
    if folder and (folder / "startup.data").exists() and "lock_ms" in figures:
        plot_startup(plots / "startup.png", folder, figures, vdd)
        release = deck_params(folder / "startup_startup.sp").get("t_release")
        release = f", and RST_N goes high at {release * 1e3:.2f} ms" if release else ""
        text += [f"The supply ramps from 0 to {vdd:g} V in {T_RAMP * 1e6:g} µs at tt{release}. CLK stays within 1 % of its final {figures.get('final_khz', float('nan')):.2f} kHz "
                 f"from {figures['lock_ms']:.3f} ms on ({name}).", "",
                 f"![Start-up at tt]({PLOTS}/startup.png)", ""]
    else:
        text += ["The startup bench's run at tt is not in this run, so its plot is left out.", ""]

    text += ["## Step response", ""]
    folder = run.bench_folder("step", "tt")
    figures = run.figures("step", "tt")
    if folder and (folder / "step.data").exists() and "overshoot_pct" in figures:
        plot_step(plots / "step.png", folder, figures, vdd)
        text += [f"From lock at code {DEFAULT_CODE}, the trim code steps by four at tt. The cycle-by-cycle "
                 f"frequency overshoots its new lock by {figures['overshoot_pct']:.3g} % of the step ({name}).", "",
                 f"![Step response at tt]({PLOTS}/step.png)", ""]
    else:
        text += ["The step bench's run at tt is not in this run, so its plot is left out.", ""]
    return text


def intro():
    text = ["Eldtick is the always-on 100 kHz sleep clock of a SKY130 radio SoC. It is a resistive "
            "frequency-locked loop. A mirror copies the 100 nA pin current into R_REF, which sets V_REF near "
            "0.4 V, and into C_SW, which is charged for half a period and shared onto a hold capacitor. An OTA "
            "integrates the difference onto C_OUT and steers a current-starved VCO at 400 kHz, which a sequencer "
            "divides by four. In lock F = 1/(2·R_REF·C_SW), and the pin current cancels.", "", "## Pins", ""]
    return text + load_pins() + [""]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/eldtick", help="signoff run folder of signoff/eldtick.toml")
    parser.add_argument("--core-run", default="build/signoff/core", help="signoff run folder of signoff/core.toml")
    parser.add_argument("--name", required=True, help='the run as the datasheet names it, e.g. "the .ci/run of commit abc1234"')
    parser.add_argument("--model-checks", default=str(MODEL_CHECKS), help="the model's checks, for the temperature sweep")
    parser.add_argument("--out", default=str(OUT), help="folder for datasheet.md and its plots")
    args = parser.parse_args(argv[1:])

    run = Run(args.run)
    if (missing := run.missing()) is not None:
        sys.exit(f"datasheet: {missing} is missing; give the folder of a finished signoff run with --run")
    core = Run(args.core_run)
    out = Path(args.out)
    plots = out / PLOTS
    plots.mkdir(parents=True, exist_ok=True)

    # Remove the plots of an earlier run, so none outlives its data.
    for plot in PLOT_NAMES:
        (plots / plot).unlink(missing_ok=True)

    limits, corners = load_limits()
    schematic, source = load_schematic()
    command = "python3 doc/datasheet.py " + " ".join(
        f"{flag} {shlex.quote(str(value))}" for flag, value in
        (("--run", args.run), ("--core-run", args.core_run), ("--name", args.name)))

    text = ["# Eldtick", "",
            f"*Generated by `{command}` from {args.name} ({args.run}). Edit the script, not this file.*", ""]
    text += intro()
    text += spec_section(run, args.name, limits, corners, schematic, source)
    text += power_section(run, args.name, limits)
    text += trim_section(run, args.name, corners)
    text += temperature_section(run, args.name, corners, Path(args.model_checks).resolve(), plots)
    text += transient_section(run, args.name, limits, plots)
    text += line_section(run, args.name, corners, plots)
    text += core_section(core, args.name)
    (out / "datasheet.md").write_text("\n".join(text).rstrip() + "\n")
    print(f"datasheet: wrote {out / 'datasheet.md'}")


if __name__ == "__main__":
    main(sys.argv)
