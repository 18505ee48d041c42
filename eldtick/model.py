"""Model benches: block parameters measured on the core at the corner, then the model in Icarus.

Usage: python3 -m eldtick.model model|loop|spread (run by signoff).
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from eldtick import netlist
from eldtick.bench import Run, show
from eldtick.benches import DEFAULT_CODE, IR_A, Loop, capacitance, precharge, ring_node
from eldtick.measure import read_wrdata, rising_edges
from eldtick.netlist import ROOT

MODEL_SOURCES = ["model/eldtick.sv", "model/model_tb.sv"]
T_NOMINAL = 10e-6
T_PRE = 5e-6               # discharge before the first cycle
CYCLES = 6                 # per period; the share settles as (1 - alpha)^n
SETTLE_RATIO = 0.6         # a geometric settling, 1 - alpha, lies below this
SPAN = 0.015               # period either side of the lock, V_H about 6 mV apart
EDGE = 1e-9
# The phase edges are breakpoints, so the held V_H does not need the loop benches' 20 ns.
T_STEP = 100e-9
# A step of VCTL disturbs the mirror's bias for many cycles, so the VCO's second point
# comes from one more cycle after the held V_H has been read.
VCO_STEP = 0.05
VCO_SETTLE = 3e-6
# V_REF of the DC and transient runs of one sample, relative. Another mismatch draw
# moves it by percent (the pin sink's mirror), the switching by under 0.05 %.
VREF_MATCH = 1e-3
LADDER = 1.2505 - 0.007952 * DEFAULT_CODE
FIGURE = re.compile(r"^(\w+) = (\S+)$")
VECTORS = ["v(xdut.vh)", "v(xdut.vref)", "v(ckv)"]
OTA_STEP = 5e-3            # V_H either side of V_REF for the OTA's DC points


def wiring(text, nets):
    """Extracted capacitance from the nets to anything else, in F."""
    nets = {net.lower() for net in nets}
    total = 0.0
    for words in netlist.subcircuits(text).get("core", []):
        if words[0].lower().startswith("c") and len(words) >= 4:
            ends = {words[1].lower(), words[2].lower()}
            if ends & nets and not ends <= nets:
                total += float(words[3])
    return total


def mim_units(text, net):
    """The core's MIM units on one net, as device lines on node plate for `capacitance`."""
    lines = [" ".join([f"xcap{index}", "plate", "0"] + words[3:])
             for index, words in enumerate(netlist.subcircuits(text).get("core", []))
             if words[0].lower().startswith("x") and "cap_mim_m3_1" in " ".join(words).lower()
             and words[1].lower() == net.lower()]
    if not lines:
        raise RuntimeError(f"no cap_mim_m3_1 on net {net} in the core")
    return "\n".join(lines)


def phase_sources(periods, vdd):
    """PWL lines for PH_CHG, PH_SHR and PH_DIS, and the end time of every cycle."""
    windows = {"chg": [], "shr": [], "dis": [(0.0, T_PRE)]}
    start, ends = T_PRE, []
    for period in periods:
        windows["chg"].append((start, start + period / 2))
        windows["shr"].append((start + period / 2, start + 3 * period / 4))
        windows["dis"].append((start + 3 * period / 4, start + period))
        start += period
        ends.append(start)
    lines = []
    for phase, spans in windows.items():
        points = []
        for begin, end in spans:
            if begin > 0:
                points.append((begin, 0.0))
            points += [(begin + EDGE if begin > 0 else 0.0, vdd), (end, vdd), (end + EDGE, 0.0)]
        text = " ".join(f"{time:.10g} {volts:g}" for time, volts in points)
        lines.append(f"vph_{phase} PH_{phase.upper()} 0 pwl({text})")
    return lines, ends


class Forced:
    """Runs of the core with its phases from sources and VCTL held by a source inside it."""

    def __init__(self, run, v_ref_guess):
        self.run = run
        self.v_ref_guess = v_ref_guess
        held = netlist.add_to_subcircuit(
            run.netlist, "core",
            "vforce_vctl VCTL VSS pwl(0 {vctl_set} {t_switch} {vctl_set} {t_switch+1e-6} {vctl_second})")
        run.use_netlist(held, "forced.spice")
        # The OTA's points hold V_H as well, in a netlist of their own.
        self.ota_netlist = run.folder / "forced_ota.spice"
        ota = netlist.add_to_subcircuit(held, "core", "vforce_vh VH VSS {vh_set}")
        self.ota_netlist.write_text(netlist.add_to_subcircuit(ota, "core", "vforce_sw SW VSS {sw_set}"))

    def params(self, vctl, vctl_second, t_switch):
        return {"code": DEFAULT_CODE, "vctl_set": f"{vctl:.4f}", "vctl_second": f"{vctl_second:.4f}",
                "t_switch": f"{t_switch:.6g}"}

    def ota(self, label, vctl):
        """By DC: the OTA's output current into the held VCTL at V_H = V_REF - 5 mV and + 5 mV
        (Gm, the offset and V_REF), then IC into SW held at mid-ramp."""
        control = ["set num_threads=1", "op",
                   f"let low = v(xdut.vref) - {OTA_STEP:g}", f"let high = v(xdut.vref) + {OTA_STEP:g}",
                   'set low = "$&low"', 'set high = "$&high"']
        for index, level in enumerate(("low", "high")):
            control += [f"alter v.xdut.vforce_vh dc = ${level}", "op",
                        f"let amps = i(v.xdut.vforce_vctl)", f'echo "ota_amps{index} = $&amps"',
                        "let held = v(xdut.vh)", f'echo "ota_vh{index} = $&held"',
                        "let ref = v(xdut.vref)", f'echo "ota_vref{index} = $&ref"']
        control += [f"alter vph_chg dc = {self.run.vdd}", "alter vph_dis dc = 0", "op",
                    "let charge = i(v.xdut.vforce_sw)", 'echo "ota_ic = $&charge"']
        extra = ["vph_chg PH_CHG 0 0", "vph_shr PH_SHR 0 0", f"vph_dis PH_DIS 0 {self.run.vdd}",
                 f".nodeset v(xdut.vref)={self.v_ref_guess:.5f}"]
        params = {**self.params(vctl, vctl, 1.0), "vh_set": f"{self.v_ref_guess:.6f}",
                  "sw_set": f"{self.v_ref_guess / 2:.6f}"}
        deck = self.run.deck("benches/forced.sp", params, control=control, extra=extra)
        deck = deck.replace(f".include {self.run.netlist_path}", f".include {self.ota_netlist}")
        values = self.run.simulate(deck, label)
        amps, held, refs = ([values[f"ota_{name}{index}"] for index in range(2)]
                            for name in ("amps", "vh", "vref"))
        g_m = (amps[1] - amps[0]) / (held[1] - held[0])
        return g_m, held[0] - amps[0] / g_m - refs[0], refs[0], values["ota_ic"]

    def simulate(self, label, periods, vctl, vctl_second):
        """Cycles of the given periods, VCTL stepped at the start of the last."""
        sources, ends = phase_sources(periods, self.run.vdd)
        t_switch = ends[-2]
        extra = sources + [f".ic v(xdut.vref)={self.v_ref_guess:.5f}",
                           f".ic v(xdut.vh)={self.v_ref_guess:.5f}",
                           f".ic v(xdut.{ring_node(self.run.netlist)})=0"]
        control = ["set num_threads=1", f"save {' '.join(VECTORS)}",
                   f"tran {T_STEP:g} {ends[-1]:.10g}", f"wrdata {label}.data {' '.join(VECTORS)}"]
        deck = self.run.deck("benches/forced.sp", self.params(vctl, vctl_second, t_switch),
                             control=control, extra=extra)
        self.run.simulate(deck, label)
        time, values = read_wrdata(self.run.data(f"{label}.data"))
        traces = {name: values[1 + 2 * k] for k, name in enumerate(VECTORS)}
        return Trace(time, traces, ends, self.run.vdd)


class Trace:
    def __init__(self, time, traces, ends, vdd):
        self.time, self.ends = time, np.array(ends)
        self.vh, self.vref = traces["v(xdut.vh)"], traces["v(xdut.vref)"]
        self.ckv = rising_edges(time, traces["v(ckv)"], vdd / 2)

    def at(self, values, when):
        return float(np.interp(when, self.time, values))

    def held(self, cycle):
        """V_H at the end of a cycle, held since its share."""
        return self.at(self.vh, self.ends[cycle] - 2 * T_STEP)

    def settled(self, cycle):
        """V_H that the cycles up to this one tend to, by Aitken's extrapolation of the
        geometric settling of the share."""
        v1, v2, v3 = (self.held(k) for k in (cycle - 2, cycle - 1, cycle))
        if v2 == v1 or not 0 < (v3 - v2) / (v2 - v1) < SETTLE_RATIO:
            return v3
        return v3 - (v3 - v2) ** 2 / ((v3 - v2) - (v2 - v1))

    def ckv_hz(self, start, stop):
        edges = self.ckv[(self.ckv > start) & (self.ckv <= stop)]
        if len(edges) < 4:
            raise RuntimeError(f"{len(edges)} CKV edges between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
        return (len(edges) - 1) / (edges[-1] - edges[0])


def blocks(run):
    """The loop's block parameters at the corner (and sample) of the run."""
    loop = Loop(run)
    r_default = loop.r_ref(DEFAULT_CODE)
    fit = np.polyfit(np.array([-20.0, 27.0, 85.0]) - 27.0, loop.over_temp / loop.over_temp[1], 2)
    v_pre = precharge(loop)
    c_plate = capacitance(run, mim_units(run.netlist, "sw"))
    c_out = capacitance(run, mim_units(run.netlist, "vctl")) + wiring(run.netlist, ["vctl"])
    c_sw = c_plate + wiring(run.netlist, ["sw", "ic"])

    # OTA and V_REF by DC
    forced = Forced(run, IR_A * r_default)
    g_m, v_os, v_ref, i_charge = forced.ota("forced_ota", v_pre)
    if i_charge <= 0:
        raise RuntimeError(f"IC into SW is {i_charge * 1e9:.3f} nA")
    forced.v_ref_guess = v_ref
    t_lock = 2 * c_sw * v_ref / i_charge

    # two periods about the lock: peak slope and offset, share ratio; then a VCO point
    periods = [t_lock * (1 + SPAN)] * CYCLES + [t_lock * (1 - SPAN)] * CYCLES + [2 * T_NOMINAL]
    high = v_pre + VCO_STEP
    pair = forced.simulate("forced_pair", periods, v_pre, high)
    long_end, short_end = CYCLES - 1, 2 * CYCLES - 1
    v_ref_pair = pair.at(pair.vref, pair.ends[short_end])
    # Each run draws the sample's mismatch afresh from the seed.
    if abs(v_ref_pair - v_ref) > VREF_MATCH * v_ref:
        raise RuntimeError(f"V_REF {v_ref:.6f} V by DC and {v_ref_pair:.6f} V in the transient")

    v_long, v_short = pair.settled(long_end), pair.settled(short_end)
    slope = (v_long - v_short) / ((periods[long_end] - periods[short_end]) / 2)      # IC/C_SW'
    delta = v_long - slope * periods[long_end] / 2
    alpha = 1 - (pair.held(CYCLES) - v_short) / (pair.held(CYCLES - 1) - v_short)

    # VCO at three levels
    table = {v_pre: pair.ckv_hz(pair.ends[short_end - 4], pair.ends[short_end]),
             high: pair.ckv_hz(pair.ends[-2] + VCO_SETTLE, pair.ends[-1])}

    i_ref = IR_A
    return {
        "i_ref": i_ref,
        "ic": slope * c_sw,
        "c_sw": c_sw,
        "delta": delta,
        "alpha": alpha,
        "r_m": v_ref_pair / i_ref / LADDER / np.polyval(fit, run.temp - 27.0),
        "tc1": fit[1],
        "tc2": fit[0],
        "v_os": v_os,
        "g_m": g_m,
        "c_out": c_out,
        "temp": run.temp,
        "code": DEFAULT_CODE,
        "v_precharge": v_pre,
        "slope": slope,
        "vco": sorted(table.items()),
        "v_ref": v_ref_pair,
        "c_plate": c_plate,
    }


def write_parameters(path, values):
    lines = []
    for key, value in values.items():
        if key == "vco":
            for vctl, hertz in value:
                lines += [f"vco_vctl {vctl:.6g}", f"vco_hz {hertz:.9g}"]
        elif key not in ("v_ref", "c_plate", "slope"):
            lines.append(f"{key} {value:.9g}")
    path.write_text("\n".join(lines) + "\n")


def run_model(run, values, sweep=False):
    """The model's figures from a parameter set."""
    parameters = run.folder / "model_parameters.txt"
    write_parameters(parameters, values)
    image = run.folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in MODEL_SOURCES]],
                   check=True, cwd=run.folder)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameters}", *(["+sweep"] if sweep else [])],
                            cwd=run.folder, capture_output=True, text=True)
    (run.folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise RuntimeError(f"the model stopped: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    figures, sweep_points = {}, []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("sweep "):
            _, celsius, hertz = line.split()
            sweep_points.append((float(celsius), float(hertz)))
    for name in ("closed_form_hz", "g", "pm_deg", "lock_cycles"):
        if name not in figures:
            raise RuntimeError(f"the model printed no {name}")
    return figures, sweep_points


def locked(figures):
    if figures["lock_cycles"] < 0 or "freq_hz" not in figures:
        raise RuntimeError("the model did not settle")


def show_blocks(values):
    show("v_ref_v", values["v_ref"])
    show("ic_na", values["ic"] * 1e9)
    show("c_sw_pf", values["c_sw"] * 1e12)
    show("c_plate_pf", values["c_plate"] * 1e12)
    show("delta_mv", values["delta"] * 1e3)
    show("alpha", values["alpha"])
    show("v_os_mv", values["v_os"] * 1e3)
    show("g_m_ns", values["g_m"] * 1e9)
    show("c_out_pf", values["c_out"] * 1e12)


def model():
    """The model's lock at the default code against the transistor lock of the same corner."""
    run = Run("model")
    locking = Run("model")
    locking.name = "model_lock"
    with ThreadPoolExecutor(2) as pool:
        transistor = pool.submit(lambda: Loop(locking).locked("lock").lock_test())
        values = blocks(run)
        f_transistor = transistor.result()
    figures, _ = run_model(run, values)
    locked(figures)
    error = (figures["freq_hz"] - f_transistor) / f_transistor * 100
    show_blocks(values)
    show("model_khz", figures["freq_hz"] / 1e3)
    show("closed_form_khz", figures["closed_form_hz"] / 1e3)
    show("transistor_khz", f_transistor / 1e3)
    show("signed_error_pct", error)
    show("error_pct", abs(error))
    show("cpu_s", run.cpu_seconds + locking.cpu_seconds, 3)


def loop():
    """Loop gain per cycle and the sampled loop's phase margin, from the gains at the corner."""
    run = Run("loop")
    values = blocks(run)
    figures, _ = run_model(run, values)
    show_blocks(values)
    show("closed_form_khz", figures["closed_form_hz"] / 1e3)
    show("vctl_v", figures["vctl_v"])
    show("k_f_per_v", figures["k_f_per_v"])
    show("g", figures["g"])
    show("pm_deg", figures["pm_deg"])
    show("lock_cycles", figures["lock_cycles"])
    show("cpu_s", run.cpu_seconds, 3)


def spread():
    """One mismatch sample: its blocks, then the model's untrimmed frequency at the default code."""
    run = Run("spread")
    values = blocks(run)
    figures, _ = run_model(run, values)
    locked(figures)
    show_blocks(values)
    show("freq_khz", figures["freq_hz"] / 1e3)
    show("cpu_s", run.cpu_seconds, 3)


BENCHES = {"model": model, "loop": loop, "spread": spread}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m eldtick.model {'|'.join(BENCHES)}")
    try:
        BENCHES[argv[1]]()
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
