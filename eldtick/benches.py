"""Eldtick command benches. Usage: python3 -m eldtick.benches BENCH (run by signoff)."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from eldtick import netlist
from eldtick.bench import Run, need, show
from eldtick.measure import box_tc_ppm, cycle_frequencies, lock_time, read_wrdata, rising_edges

V_TOP = 0.4
IR_A = 100e-9
TARGET_TAU = 5e-6          # R_REF*C_SW for 100 kHz
CODES = 64
TC_TEMPS = [-20.0, 27.0, 85.0]
TARGET_HZ = 100e3
DEFAULT_CODE = 38

# whole-loop runs
T_STEP = 20e-9
T_RAMP = 10e-6
T_POR = 300e-6             # pin table minimum, used where the start-up is judged
T_RELEASE_PRESET = 50e-9   # benches that start from the operating point in reset
T_SETTLE = 300e-6          # release to lock from the precharge
# VCTL presets: the vco bench's VCTL for 400 kHz by process, its K_F, and the ratio of the
# tt lock to the ideal 1/(2 R C_SW) (lock bench, tt: 99.99 kHz at R*C_SW = 4.888 us).
VCTL_400K = {"tt": 0.911, "ss": 1.100, "ff": 0.728}
K_F = 7.3
LOCK_TO_IDEAL = 0.977
STILL_V = 5e-3             # most VCTL may move over WINDOW cycles in a lock
WINDOW = 5                 # cycles averaged for a locked frequency
PARALLEL = 3
T_STARTUP = 2.1e-3           # startup run, from the start of the ramp
LOCK_STOP = T_RELEASE_PRESET + T_SETTLE + 1.7 * (WINDOW + 2) / TARGET_HZ
VECTORS = ["v(clk)", "v(xdut.xcore.vctl)", "v(xdut.xcore.vh)", "i(vip)", "v(xdut.ckv)"]


def csw_cap_line(text):
    """The C_SW plate of the csw block, as a device line on node sw."""
    for words in netlist.subcircuits(text).get("csw", []):
        if "cap_mim_m3_1" in " ".join(words) and words[1].lower() == "sw":
            return " ".join(["xcap", "plate", "0"] + words[3:])
    raise RuntimeError("no cap_mim_m3_1 on node SW in subcircuit csw")


def capacitance(run, line):
    deck = "\n".join([
        "C_SW plate at the corner",
        f".include {run.header}",
        line,
        "vac plate 0 dc 0.2 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let c = abs(imag(vac#branch))/(2*pi*1e6)",
        'echo "c_sw = $&c"',
        ".endc",
        ".end",
    ])
    return need(run.simulate(deck, "cap"), "c_sw")[0]


def ladder(run):
    """R_REF of every code at this corner, and over temperature at the default code."""
    values = run.simulate(run.deck("benches/rref.sp"), "dc")
    amps = np.array(need(values, *[f"itop_code{c}" for c in range(CODES)]))
    over_temp = -V_TOP / np.array(need(values, "itop_cold", "itop_room", "itop_hot"))
    return -V_TOP / amps, over_temp


def rref():
    run = Run("rref")
    ohms, over_temp = ladder(run)

    for code in (0, 1, 38, 62, 63):
        show(f"r_code{code}_mohm", ohms[code] / 1e6)
    steps = -np.diff(ohms) / ohms[1:] * 100
    show("step_max_pct", steps.max())
    show("step_min_pct", steps.min())
    show("step_code63_pct", steps[-1])
    show("tc_ppm", box_tc_ppm(TC_TEMPS, over_temp))

    # Spare range: how far each end of the ladder lies beyond the R that gives
    # 100 kHz with this corner's C_SW, by the ideal F = 1/(2 R C_SW).
    c_sw = capacitance(run, csw_cap_line(run.netlist))
    needed = TARGET_TAU / c_sw
    show("c_sw_pf", c_sw * 1e12)
    show("code_needed", float(np.interp(-needed, -ohms, np.arange(CODES))))
    show("spare_top_pct", (needed - ohms[-1]) / needed * 100)
    show("spare_bottom_pct", (ohms[0] - needed) / needed * 100)
    show("cpu_s", run.cpu_seconds, 3)




class Loop:
    """Locked runs of the whole oscillator, one ngspice run each."""

    def __init__(self, run, ohms=None):
        self.run = run
        self.ohms = ohms
        self.edit = None
        self.probes = []
        self.c_sw = None if ohms is None else capacitance(run, csw_cap_line(run.netlist))

    def simulate(self, label, t_stop, code=DEFAULT_CODE, temp=None, preset=True, vdd=None, **params):
        """A run from the 10 us supply ramp with the pin table's reset, or, with a
        preset, from the operating point in reset with V_H at V_REF of the code."""
        params = {"code": code, "code_after": params.pop("code_after", code), **params}
        if vdd is not None:
            params["vdd"] = vdd
        supply = float(params.get("vdd", self.run.vdd))
        extra = []
        if preset:
            if self.ohms is None:
                raise ValueError("a preset needs the ladder")
            params.update(v_start=supply, t_release=T_RELEASE_PRESET)
            v_ref = float(params.get("iref", IR_A)) * self.ohms[code]
            # V_REF too, since the operating point can land on a false solution of
            # the res_xhigh_po body (V_REF at -0.55 V was seen at tt).
            extra.append(f".ic v(xdut.xcore.vref)={v_ref:.4f}")
            extra.append(f".ic v(xdut.xcore.vh)={v_ref:.4f}")
            # VCTL from the VCO's curve at the frequency the code should give. The
            # release comes 50 ns after the operating point, before the replica
            # can pull it away.
            extra.append(f".ic v(xdut.xcore.vctl)={self.vctl_preset(code):.4f}")
            # The ring's symmetric operating point does not start by itself.
            extra.append(".ic v(xdut.xcore.xvco.a1)=0")
        else:
            params.update(v_start=0, t_release=T_RAMP + T_POR)
        control = ["set num_threads=1"]
        if temp is not None:
            control.append(f"option temp = {temp:g}")
        vectors = VECTORS + self.probes
        control += [f"save {' '.join(vectors)}",
                    f"tran {T_STEP:g} {t_stop:g}",
                    f"wrdata {label}.data {' '.join(vectors)}"]
        deck = self.run.deck("benches/loop.sp", params, control=control, extra=extra, edit=self.edit)
        self.run.simulate(deck, label)
        time, values = read_wrdata(self.run.data(f"{label}.data"))
        trace = Trace(time, values[1], values[3], values[5], values[7], supply, params["t_release"])
        trace.ckv_edges = rising_edges(time, values[9], supply / 2)
        trace.probes = {probe: values[11 + 2 * k] for k, probe in enumerate(self.probes)}
        return trace

    def vctl_preset(self, code):
        expected = LOCK_TO_IDEAL / (2 * self.ohms[code] * self.c_sw)
        process = os.environ.get("SIGNOFF_PROCESS", "tt")
        return VCTL_400K[process] + np.log(4 * expected / 400e3) / K_F

    def many(self, jobs):
        """Run (label, t_stop, kwargs) jobs side by side."""
        with ThreadPoolExecutor(PARALLEL) as pool:
            futures = [pool.submit(self.simulate, label, t_stop, **kwargs) for label, t_stop, kwargs in jobs]
            return [future.result() for future in futures]

    def locked(self, label, **kwargs):
        return self.simulate(label, LOCK_STOP, **kwargs)


class Trace:
    def __init__(self, time, clk, vctl, vh, current, vdd, release):
        self.time, self.clk, self.vctl, self.vh, self.current = time, clk, vctl, vh, current
        self.vdd = vdd
        self.release = release
        self.edges = rising_edges(time, clk, vdd / 2)
        self.freqs = cycle_frequencies(time, clk, vdd / 2)

    def frequency(self, cycles=WINDOW, end=None):
        """Mean frequency of the last whole cycles before `end`."""
        edges = self.edges if end is None else self.edges[self.edges <= end]
        if len(edges) < cycles + 1:
            raise RuntimeError(f"{len(edges) - 1} CLK cycles, need {cycles}")
        return cycles / (edges[-1] - edges[-1 - cycles])

    def drift_pct(self):
        now = self.frequency()
        before = self.frequency(end=self.edges[-1 - WINDOW])
        return (now - before) / now * 100

    def check_still(self, cycles=WINDOW, limit=STILL_V):
        """A steady CLK is no lock while VCTL is still moving (a loop that slides to the VCO's floor)."""
        start = self.edges[-1 - cycles]
        moved = abs(self.vctl[-1] - self.at(self.vctl, start))
        if moved > limit:
            raise RuntimeError(f"not locked: VCTL moved {moved * 1e3:.1f} mV over the last {cycles} cycles")

    def ckv_per_clk(self, cycles=WINDOW):
        """VCO edges per CLK cycle over the last cycles; the counter makes it exactly 4."""
        start, stop = self.edges[-1 - cycles], self.edges[-1]
        inside = (self.ckv_edges > start) & (self.ckv_edges <= stop)
        return np.count_nonzero(inside) / cycles

    def at(self, trace, when):
        return float(np.interp(when, self.time, trace))

    def mean_current(self, cycles=WINDOW, values=None):
        """Mean over the last whole CLK cycles, of the IP's supply current by default."""
        values = self.current if values is None else values
        start, stop = self.edges[-1 - cycles], self.edges[-1]
        inside = (self.time >= start) & (self.time <= stop)
        return np.trapezoid(values[inside], self.time[inside]) / (self.time[inside][-1] - self.time[inside][0])


def lock():
    run = Run("lock")
    trace = Loop(run).simulate("lock", T_RAMP + T_POR + T_SETTLE + (2 * WINDOW + 2) / TARGET_HZ, preset=False)
    show("freq_khz", trace.frequency() / 1e3)
    show("drift_pct", trace.drift_pct())
    show("vctl_v", trace.vctl[-1])
    show("vh_v", trace.vh[-1])
    show("vctl_release_v", trace.at(trace.vctl, trace.release))
    show("ckv_per_clk", trace.ckv_per_clk())
    show("cpu_s", run.cpu_seconds, 3)
    show("cpu_s_per_ms", run.cpu_seconds / (trace.time[-1] * 1e3), 3)


def power():
    """Supply power while locked, and the share of each block through 0 V sources."""
    run = Run("power")
    ohms, _ = ladder(run)
    split, core_sources = netlist.split_supply(run.netlist, "core")
    run.use_netlist(split, "power_split.spice")
    _, top_sources = netlist.split_supply((netlist.ROOT / "spice" / "eldtick.spice").read_text(), "eldtick")

    loop = Loop(run, ohms)
    loop.edit = lambda text: netlist.split_supply(text, "eldtick")[0]
    loop.probes = ([f"i(v.xdut.xcore.{name})" for name in core_sources]
                   + [f"i(v.xdut.{name})" for name in top_sources if name != "vsplit_xcore"])
    trace = loop.locked("power")

    current = trace.mean_current()
    show("uw", current * trace.vdd * 1e6)
    show("i_na", current * 1e9)
    for probe, values in trace.probes.items():
        block = probe.split(".")[-1].removesuffix(")").removeprefix("vsplit_x")
        show(f"i_{block}_na", trace.mean_current(values=values) * 1e9)
    show("freq_khz", trace.frequency() / 1e3)
    show("cpu_s", run.cpu_seconds, 3)


def iref():
    run = Run("iref")
    ohms, _ = ladder(run)
    loop = Loop(run, ohms)
    traces = loop.many([(f"iref{na}", LOCK_STOP,
                         {"iref": na * 1e-9}) for na in (90, 100, 110)])
    low, mid, high = (trace.frequency() for trace in traces)
    show("f90_khz", low / 1e3)
    show("f100_khz", mid / 1e3)
    show("f110_khz", high / 1e3)
    show("pull_pct", max(abs(low - mid), abs(high - mid)) / mid * 100)
    show("cpu_s", run.cpu_seconds, 3)


def predict(ohms, frequency, code=DEFAULT_CODE):
    """The code whose R_REF brings a lock at `code` to 100 kHz, since F goes as 1/R_REF."""
    return int(np.argmin(np.abs(ohms - ohms[code] * frequency / TARGET_HZ)))


def search(loop, ohms, temp=None):
    """Trim search: the default code, the code R(code) predicts, and its neighbours."""
    first = loop.locked("code38", temp=temp).frequency()
    predicted = predict(ohms, first)
    codes = sorted({min(max(c, 0), CODES - 1) for c in (predicted - 1, predicted, predicted + 1)} - {DEFAULT_CODE})
    traces = loop.many([(f"code{c}", LOCK_STOP, {"code": c, "temp": temp}) for c in codes])
    tried = {DEFAULT_CODE: first}
    tried.update({c: trace.frequency() for c, trace in zip(codes, traces)})
    best = min(tried, key=lambda c: abs(tried[c] - TARGET_HZ))
    return best, tried, predicted


def trim():
    run = Run("trim")
    ohms, _ = ladder(run)
    best, tried, predicted = search(Loop(run, ohms), ohms, temp=27.0)
    for k, code in enumerate(sorted(tried)):
        show(f"code_tried{k}", code)
        show(f"f_tried{k}_khz", tried[code] / 1e3)
    show("f_default_khz", tried[DEFAULT_CODE] / 1e3)
    show("code_predicted", predicted)
    show("code", best)
    show("freq_khz", tried[best] / 1e3)
    show("error_pct", abs(tried[best] - TARGET_HZ) / TARGET_HZ * 100)
    show("cpu_s", run.cpu_seconds, 3)


def tc():
    run = Run("tc")
    ohms, _ = ladder(run)
    loop = Loop(run, ohms)
    code = predict(ohms, loop.locked("code38", temp=27.0).frequency())
    traces = loop.many([(f"temp{k}", LOCK_STOP, {"code": code, "temp": temp})
                        for k, temp in enumerate(TC_TEMPS)])
    freqs = [trace.frequency() for trace in traces]
    for k, (temp, freq) in enumerate(zip(TC_TEMPS, freqs)):
        show(f"temp{k}_c", temp)
        show(f"f{k}_khz", freq / 1e3)
    show("code", code)
    show("box_ppm", box_tc_ppm(TC_TEMPS, freqs))
    show("cpu_s", run.cpu_seconds, 3)


def line():
    run = Run("line")
    ohms, _ = ladder(run)
    loop = Loop(run, ohms)
    low, high = loop.many([(f"vdd{k}", LOCK_STOP,
                            {"vdd": v}) for k, v in enumerate((1.62, 1.98))])
    f_low, f_high = low.frequency(), high.frequency()
    show("f162_khz", f_low / 1e3)
    show("f198_khz", f_high / 1e3)
    show("pct_per_v", abs(f_high - f_low) / ((f_high + f_low) / 2) / 0.36 * 100)
    show("cpu_s", run.cpu_seconds, 3)


def ripple():
    run = Run("ripple")
    ohms, _ = ladder(run)
    t_square = T_RELEASE_PRESET + T_SETTLE + 22 / TARGET_HZ
    # 20 cycles after the square at down to 60 kHz, the slowest code at ss_cold
    trace = Loop(run, ohms).simulate("ripple", t_square + 36 / TARGET_HZ, vsq=0.05, t_sq=t_square)
    start = trace.edges[trace.edges <= t_square][-1]
    after = trace.edges[trace.edges >= start]
    if len(after) < 21:
        raise RuntimeError(f"{len(after) - 1} cycles after the square starts, need 20")
    before = trace.frequency(cycles=20, end=start)
    during = 20 / (after[20] - after[0])
    show("f_before_khz", before / 1e3)
    show("f_after_khz", during / 1e3)
    show("shift_pct", abs(during - before) / before * 100)
    show("cpu_s", run.cpu_seconds, 3)


def startup():
    run = Run("startup")
    t_stop = T_STARTUP
    trace = Loop(run).simulate("startup", t_stop, preset=False)
    final = trace.frequency()
    trace.check_still()
    when = lock_time(trace.edges[1:], trace.freqs, final, 0.01, hold=WINDOW)
    show("lock_ms", when * 1e3)
    show("final_khz", final / 1e3)
    show("vctl_release_v", trace.at(trace.vctl, trace.release))
    show("vctl_lock_v", trace.at(trace.vctl, when))
    show("cpu_s", run.cpu_seconds, 3)


def step():
    run = Run("step")
    ohms, _ = ladder(run)
    t_step = T_RELEASE_PRESET + T_SETTLE
    after = DEFAULT_CODE + 4
    trace = Loop(run, ohms).simulate("step", t_step + 40 / TARGET_HZ, code_after=after, t_step=t_step)
    before = trace.frequency(end=t_step)
    final = trace.frequency()
    later = trace.freqs[trace.edges[1:] > t_step]
    direction = np.sign(final - before)
    overshoot = max(0.0, float(np.max((later - final) * direction)))
    show("f_before_khz", before / 1e3)
    show("f_after_khz", final / 1e3)
    show("overshoot_pct", overshoot / abs(final - before) * 100)
    show("cpu_s", run.cpu_seconds, 3)


BENCHES = {"rref": rref, "lock": lock, "power": power, "iref": iref, "trim": trim, "tc": tc,
           "line": line, "ripple": ripple, "startup": startup, "step": step}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m eldtick.benches {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"{argv[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
