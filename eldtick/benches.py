"""Eldtick command benches. Usage: python3 -m eldtick.benches BENCH (run by signoff)."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from eldtick import netlist, sequencer
from eldtick.netlist import ROOT
from eldtick.bench import Run, need, show
from eldtick.checks import check
from eldtick.measure import box_tc_ppm, cycle_frequencies, lock_time, read_wrdata, rising_edges

V_TOP = 0.4
IR_A = 100e-9
TARGET_TAU = 5e-6          # R_REF*C_SW for 100 kHz
CODES = 64
TC_TEMPS = [-20.0, 27.0, 85.0]
TARGET_HZ = 100e3
DEFAULT_CODE = 38

# whole-loop runs
# A 100 ns step moved the lock by 0.04 %, so loop runs keep a 20 ns maximum step.
T_STEP = 20e-9
T_RAMP = 10e-6
T_POR = 300e-6             # pin table minimum, used where the start-up is judged
T_RELEASE = 50e-9          # runs that start from the operating point in reset
# Release to a drift within 0.01 %, extracted: at most 0.52 ms from reset (tc at ss_cold,
# -20 C), 0.63 ms from the ramp at tt (lock) and 0.79 ms at ss_cold (startup).
T_SETTLE = 500e-6          # from the precharge in reset, every corner
T_SETTLE_RAMP = 600e-6     # from the supply ramp, the lock bench at tt
VCTL_HEADROOM = 0.3        # highest VCTL asked of the OTA, below VDD; it tops out 0.2 V below
RUNAWAY_SPAN = 0.12        # VCTL this far from the precharge ends a lock run, about 2.1 in F;
                           # pull-in needs at most 0.06 V (45 % fast, ff_hot)
RUNAWAY_ARM = 20e-6        # after release, before the stops count
WINDOW = 5                 # cycles averaged for a locked frequency
LOCK_DRIFT_PCT = 0.01      # lock test: last window against the one before
VREF_ERROR_PCT = 1.0       # V_REF after release against I_REF*R(code)
EDGES_PER_CYCLE = 4
# Settled stop: a run from reset ends at the first check where the lock test holds at
# each of the last five CLK edges. Over the 43 such runs of a CI run that ran the full
# window, this gave each locked frequency within 0.0031 % of the window's end, at 55 %
# of the simulated time.
SETTLED_EDGES = 5
SETTLE_FIRST = 200e-6      # first check after release
SETTLE_EVERY = 25e-6       # then every 2.5 cycles at 100 kHz
SETTLED_AT = T_RELEASE + SETTLE_FIRST
DISTURB_DELAY = 100e-9     # a square or code step starts this long after the settled check
V_SQUARE = 0.05            # supply square, peak to peak
PARALLEL = 3
T_STARTUP = 1.4e-3         # startup run, from the start of the ramp
STALL_HEADROOM = 0.5       # V_H at the IC branch's compliance, about VDD - 0.5 V
STALL_SETTLE = 1e-3        # settling and lock test on top of the slew
STALL_MARGIN = 0.2e-3      # run past the bound, before the lock test's cycles
T_RESET = 5e-3             # RST_N low again after the first lock in the reset bench
V_CENTRE = 1.8             # mid-level of the centred square at every corner
TOP_SETTLE = 30e-6         # the forced VCTL and the ring's rail settle
TOP_WINDOW = 30e-6         # CKV counted, 18 edges at 600 kHz
TOP_RATIO = 1.5            # VCO top against the CKV of a 100 kHz lock


def lock_stop(settle):
    """End of a run from reset: release, settle, then the lock test's cycles."""
    return T_RELEASE + settle + (2 * WINDOW + 2) / 60e3


LOCK_STOP = lock_stop(T_SETTLE)
RAMP_STOP = T_RAMP + T_POR + lock_stop(T_SETTLE_RAMP)
VECTORS = ["v(clk)", "v(xdut.xcore.vctl)", "v(xdut.xcore.vh)", "v(xdut.xcore.vref)", "i(vip)",
           "v(xdut.ckv)", "i(vpin)"]


def mim_lines(block, node):
    """The MIM units of a block file on one node, as device lines on node plate."""
    text = (ROOT / "spice" / f"{block}.spice").read_text()
    lines = [" ".join([f"xcap{index}", "plate", "0"] + words[3:])
             for index, words in enumerate(netlist.subcircuits(text).get(block, []))
             if "cap_mim_m3_1" in " ".join(words).lower() and words[1].lower() == node.lower()]
    if not lines:
        raise RuntimeError(f"no cap_mim_m3_1 on node {node} in spice/{block}.spice")
    return "\n".join(lines)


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
    values = run.simulate(run.deck("benches/rref.sp", core=False), "dc")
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

    # the specification's trim: steps of the mid-code value, and the half-span
    middle = (ohms[0] + ohms[-1]) / 2
    show("step_of_mid_pct", (-np.diff(ohms)).max() / middle * 100)
    show("half_span_pct", (ohms[0] - ohms[-1]) / (ohms[0] + ohms[-1]) * 100)
    show("tc_ppm", box_tc_ppm(TC_TEMPS, over_temp))

    # Spare range: how far each end of the ladder lies beyond the R that gives
    # 100 kHz with this corner's C_SW, by the ideal F = 1/(2 R C_SW).
    c_sw = capacitance(run, mim_lines("csw", "SW"))
    needed = TARGET_TAU / c_sw
    show("c_sw_pf", c_sw * 1e12)
    show("code_needed", float(np.interp(-needed, -ohms, np.arange(CODES))))
    show("spare_top_pct", (needed - ohms[-1]) / needed * 100)
    show("spare_bottom_pct", (ohms[0] - needed) / needed * 100)
    show("cpu_s", run.cpu_seconds, 3)




def r_at(ohms, over_temp, corner_temp, code, temp):
    """R_REF of a code at another temperature, scaled by the default code's curve."""
    if temp is None or temp == corner_temp:
        return ohms[code]
    fit = np.polyfit(TC_TEMPS, over_temp, 2)
    return ohms[code] * np.polyval(fit, temp) / np.polyval(fit, corner_temp)


def ring_node(text):
    """The VCO's first ring node: a flat name on the extracted core, a path on the schematic."""
    return "xvco_a1" if re.search(r"\bxvco_a1\b", text, re.I) else "xvco.a1"


class Loop:
    """Runs of the whole oscillator, one ngspice run each, every one checked for lock."""

    def __init__(self, run, ladder_values=None, sequencer="event", probes=(), edit=None):
        self.run = run
        self.ohms, self.over_temp = ladder_values if ladder_values is not None else ladder(run)
        self.sequencer = sequencer
        self.probes = list(probes)
        self.edit = edit
        self.traces = []

    def r_ref(self, code, temp=None):
        return r_at(self.ohms, self.over_temp, self.run.temp, code, temp)

    def template(self, text):
        if self.edit:
            text = self.edit(text)
        if self.sequencer == "event":
            process = os.environ.get("SIGNOFF_PROCESS", "tt")
            start = text.index(".subckt seq ")
            end = text.index(".ends seq", start) + len(".ends seq")
            event = sequencer.subcircuit(process, self.run.temp, self.run.vdd)
            text = text[:start] + event + text[end:]
        else:
            # The kit's flops keep their state only under a tight truncation check.
            if ".option method=gear\n" not in text:
                raise ValueError("benches/loop.sp: no '.option method=gear' line for the flops' trtol")
            text = text.replace(".option method=gear\n", ".option method=gear trtol=0.2\n")
        return text

    def simulate(self, label, t_stop, code=DEFAULT_CODE, temp=None, start="reset", vdd=None,
                 v_high=None, runaway=None, settled=None, then=None, tail=0.0, **params):
        """A run from reset (the operating point with RST_N low, released after 50 ns), from
        the 10 us supply ramp with the pin table's reset ("ramp"), or from the worst state
        with RST_N high, VCTL at VSS and V_H at v_high ("stall").

        With `settled`, the time of the first check, the run ends once settled (SETTLED_EDGES),
        or at t_stop; with `then` as well, it sends then(halt)'s commands there, or at the
        last check, t_stop less `tail`, and ends `tail` later."""
        if settled is not None and runaway is not None:
            raise ValueError("a run ends either settled or at a runaway stop, not both")
        params = {"code": code, "code_after": params.pop("code_after", code), **params}
        if vdd is not None:
            params["vdd"] = vdd
        supply = float(params.get("vdd", self.run.vdd))
        i_ref = float(params.get("iref", IR_A))
        v_ref = i_ref * self.r_ref(code, temp)
        extra = []
        # V_REF is pinned, because res_xhigh_po's body has a false solution far above VDD.
        if start == "ramp":
            params.update(v_start=0, t_release=T_RAMP + T_POR)
            extra.append(".ic v(xdut.xcore.vref)=0")
            release = T_RAMP + T_POR
        elif start in ("reset", "stall"):
            params.update(v_start=supply, t_release=T_RELEASE)
            extra.append(f".ic v(xdut.xcore.vref)={v_ref:.4f}")
            release = T_RELEASE
            if start == "stall":
                params["rst_high"] = 1
                extra.append(".ic v(xdut.xcore.vctl)=0")
                extra.append(f".ic v(xdut.xcore.vh)={v_high:.4f}")
                release = 0.0
            else:
                extra.append(f".ic v(xdut.xcore.vh)={v_ref:.4f}")
            # The ring's symmetric operating point does not start by itself.
            extra.append(f".ic v(xdut.xcore.{ring_node(self.run.netlist)})=0")
        else:
            raise ValueError(f"unknown start {start}")
        control = ["set num_threads=1"]
        if temp is not None and temp != self.run.temp:
            control.append(f"option temp = {temp:g}")
        vectors = VECTORS + self.probes
        control.append(f"save {' '.join(vectors)}")
        if runaway is not None:
            # A loop whose VCTL leaves the precharge by far more than the pull-in needs
            # has run away, and the rest of the window at the VCO's top costs more than
            # the bench may run, so the run ends there.
            armed = release + RUNAWAY_ARM
            control.append(f"stop when v(xdut.xcore.vctl) > {runaway + RUNAWAY_SPAN:.4f} when time > {armed:.6g}")
            control.append(f"stop when v(xdut.xcore.vctl) < {runaway - RUNAWAY_SPAN:.4f} when time > {armed:.6g}")
        tran = f"tran {T_STEP:g} {t_stop:g}"
        if settled is None:
            control += [tran, f"wrdata {label}.data {' '.join(vectors)}"]
        deck = self.run.deck("benches/loop.sp", params, control=control, extra=extra, edit=self.template)
        halted = None
        if settled is None:
            self.run.simulate(deck, label, stops=runaway is not None)
        else:
            last = t_stop - tail
            checks = list(np.arange(settled, last, SETTLE_EVERY)) + ([last] if then else [])
            probes = ["v(clk)", "v(xdut.ckv)"]
            done = lambda time, values: lock_holds(
                rising_edges(time, values["v(clk)"], supply / 2),
                rising_edges(time, values["v(xdut.ckv)"], supply / 2), release)
            halted = self.run.simulate_settled(deck, label, tran, t_stop, checks, probes, done, vectors,
                                               then=then, tail=tail)
        time, values = read_wrdata(self.run.data(f"{label}.data"))
        trace = Trace(label, time, {name: values[1 + 2 * k] for k, name in enumerate(vectors)},
                      supply, release, self.r_ref(code, temp), self.r_ref(params["code_after"], temp),
                      float(params.get("t_step", 1)))
        trace.ran_away = runaway is not None and time[-1] < t_stop * 0.999
        trace.halted = halted
        self.traces.append(trace)
        return trace

    def many(self, jobs):
        """Run (label, t_stop, kwargs) jobs side by side."""
        with ThreadPoolExecutor(PARALLEL) as pool:
            futures = [pool.submit(self.simulate, label, t_stop, **kwargs) for label, t_stop, kwargs in jobs]
            return [future.result() for future in futures]

    def locked(self, label, **kwargs):
        trace = self.simulate(label, LOCK_STOP, settled=SETTLED_AT, **kwargs)
        trace.lock_test()
        return trace

    def report(self):
        """Pull-in, drift and V_REF of every run, then the cost."""
        for trace in self.traces:
            trace.show()
        show("vref_error_pct", max(abs(trace.vref_error_pct(trace.checked)) for trace in self.traces))
        show("cpu_s", self.run.cpu_seconds, 3)
        show("runs_reused", len(self.run.reused))
        simulated = sum(trace.time[-1] for trace in self.traces if trace.label not in self.run.reused)
        if simulated > 0:
            show("cpu_s_per_ms", self.run.cpu_seconds / (simulated * 1e3), 3)


def lock_window(edges, ckv_edges):
    """At the last CLK edge: the mean frequency of the last five cycles, its drift (%)
    against the five before, and the CKV edges in each of those ten cycles."""
    now = WINDOW / (edges[-1] - edges[-1 - WINDOW])
    before = WINDOW / (edges[-1 - WINDOW] - edges[-1 - 2 * WINDOW])
    cycles = edges[-1 - 2 * WINDOW:]
    counts = [int(np.count_nonzero((ckv_edges > a) & (ckv_edges <= b))) for a, b in zip(cycles[:-1], cycles[1:])]
    return now, (now - before) / now * 100, counts


def window_locked(drift, counts):
    return abs(drift) <= LOCK_DRIFT_PCT and all(count == EDGES_PER_CYCLE for count in counts)


def lock_holds(edges, ckv_edges, release):
    """The lock test at each of the last SETTLED_EDGES CLK edges after release."""
    edges = edges[edges > release]
    if len(edges) < 2 * WINDOW + SETTLED_EDGES:
        return False
    return all(window_locked(*lock_window(edges[:end], ckv_edges)[1:])
               for end in range(len(edges) - SETTLED_EDGES + 1, len(edges) + 1))


class Trace:
    def __init__(self, label, time, vectors, vdd, release, r_ref, r_ref_after, t_step):
        self.label = label
        self.time = time
        self.vectors = vectors
        self.clk = vectors["v(clk)"]
        self.vctl = vectors["v(xdut.xcore.vctl)"]
        self.vh = vectors["v(xdut.xcore.vh)"]
        self.vref = vectors["v(xdut.xcore.vref)"]
        self.current = vectors["i(vip)"]
        self.vdd = vdd
        self.release = release
        self.r_ref, self.r_ref_after, self.t_step = r_ref, r_ref_after, t_step
        self.pin = vectors["i(vpin)"]
        self.edges = rising_edges(time, self.clk, vdd / 2)
        self.freqs = cycle_frequencies(time, self.clk, vdd / 2)
        self.ckv_edges = rising_edges(time, vectors["v(xdut.ckv)"], vdd / 2)
        self.checked = None

    def frequency(self, cycles=WINDOW, end=None):
        """Mean frequency of the last whole cycles before `end`."""
        edges = self.edges if end is None else self.edges[self.edges <= end]
        if len(edges) < cycles + 1:
            raise RuntimeError(f"{self.label}: {len(edges) - 1} CLK cycles, need {cycles}")
        return cycles / (edges[-1] - edges[-1 - cycles])

    def drift_pct(self, end=None):
        edges = self.edges if end is None else self.edges[self.edges <= end]
        now = self.frequency(end=edges[-1])
        before = self.frequency(end=edges[-1 - WINDOW])
        return (now - before) / now * 100

    def ckv_counts(self, start, stop):
        """CKV rising edges in each CLK cycle between two CLK edges."""
        edges = self.edges[(self.edges >= start) & (self.edges <= stop)]
        return [int(np.count_nonzero((self.ckv_edges > a) & (self.ckv_edges <= b)))
                for a, b in zip(edges[:-1], edges[1:])]

    def lock_test(self, end=None):
        """The last five cycles before `end` within 0.01 % of the five before, with four VCO
        edges in each of the ten; otherwise the run gives no figure."""
        edges = self.edges if end is None else self.edges[self.edges <= end]
        edges = edges[edges > self.release]
        if len(edges) < 2 * WINDOW + 1:
            raise RuntimeError(f"{self.label}: not locked, {max(len(edges) - 1, 0)} CLK cycles after release")
        last, drift, counts = lock_window(edges, self.ckv_edges)
        if not window_locked(drift, counts):
            raise RuntimeError(f"{self.label}: not locked, last {last / 1e3:.4f} kHz, drift "
                               f"{drift:.4f} %, CKV edges per CLK cycle {counts}")
        error = self.vref_error_pct(edges[-1])
        if abs(error) > VREF_ERROR_PCT:
            raise RuntimeError(f"{self.label}: V_REF {self.at(self.vref, edges[-1]):.4f} V against "
                               f"I_REF*R(code) {self.expected_vref(edges[-1]):.4f} V ({error:.2f} %), "
                               "a false solution")
        self.checked = edges[-1]
        return last

    def vref_error_pct(self, when=None):
        when = self.time[-1] if when is None else when
        expected = self.expected_vref(when)
        return (self.at(self.vref, when) - expected) / expected * 100

    def expected_vref(self, when):
        """I_REF as the pin carries it times R(code) from the rref bench at the corner."""
        return self.at(self.pin, when) * (self.r_ref if when < self.t_step else self.r_ref_after)

    def pull_in_pct(self):
        """First whole CLK cycle after release against the locked frequency."""
        first = self.freqs[self.edges[:-1] >= self.release][0]
        final = self.frequency(end=self.checked)
        return (first - final) / final * 100

    def show(self):
        if self.checked is None:
            raise RuntimeError(f"{self.label}: figures asked of a run without a lock test")
        show(f"{self.label}_pull_in_pct", self.pull_in_pct(), 4)
        show(f"{self.label}_drift_pct", self.drift_pct(end=self.checked), 3)
        show(f"{self.label}_vref_error_pct", self.vref_error_pct(self.checked), 3)

    def at(self, trace, when):
        return float(np.interp(when, self.time, trace))

    def mean(self, values, cycles=WINDOW, end=None):
        """Mean over the last whole CLK cycles before `end`."""
        edges = self.edges if end is None else self.edges[self.edges <= end]
        start, stop = edges[-1 - cycles], edges[-1]
        inside = (self.time >= start) & (self.time <= stop)
        return np.trapezoid(values[inside], self.time[inside]) / (self.time[inside][-1] - self.time[inside][0])


def lock():
    run = Run("lock")
    loop = Loop(run)
    v_precharge = precharge(loop)
    show("precharge_v", v_precharge)
    trace = loop.simulate("lock", RAMP_STOP, start="ramp", runaway=v_precharge)
    if trace.ran_away:
        # A runaway is a result: the frequency where the loop left its range.
        cycles = min(WINDOW, int(np.count_nonzero(trace.edges > trace.release)) - 1)
        if cycles < 1:
            raise RuntimeError(f"lock: runaway at {trace.time[-1] * 1e3:.4f} ms before a whole CLK cycle")
        show("freq_khz", trace.frequency(cycles=cycles) / 1e3)
        show("runaway", 1)
        show("runaway_ms", trace.time[-1] * 1e3)
        show("vctl_v", trace.vctl[-1])
        show("vh_v", trace.vh[-1])
        show("vref_v", trace.vref[-1])
        show("cpu_s", run.cpu_seconds, 3)
        return
    show("freq_khz", trace.lock_test() / 1e3)
    show("runaway", 0)
    show("vctl_v", trace.at(trace.vctl, trace.checked))
    show("vh_v", trace.at(trace.vh, trace.checked))
    show("vctl_release_v", trace.at(trace.vctl, trace.release))
    loop.report()


def flat_core(text):
    """True for an extracted core, whose devices sit in the core with no block instances."""
    return all(netlist.instance_target(words).startswith("sky130_")
               for words in netlist.subcircuits(text).get("core", []) if words[0].lower().startswith("x"))


def power():
    """Supply power while locked, with the transistor sequencer, and each block's share.

    On an extracted core the blocks have no supply pins of their own, so the split comes
    from a run of the schematic beside it, with the event-driven sequencer.
    """
    run = Run("power")
    ladder_values = ladder(run)
    _, top_sources = netlist.split_supply((netlist.ROOT / "spice" / "eldtick.spice").read_text(), "eldtick")
    top_probes = [f"i(v.xdut.{name})" for name in top_sources if name != "vsplit_xcore"]
    split_top = lambda text: netlist.split_supply(text, "eldtick")[0]

    blocks_run = run
    if flat_core(run.netlist):
        blocks_run = Run("power_blocks")
        blocks_run.use_netlist((netlist.ROOT / "build" / "spice" / "core.spice").read_text(), "schematic.spice")
    split, core_sources = netlist.split_supply(blocks_run.netlist, "core")
    blocks_run.use_netlist(split, "power_split.spice")
    core_probes = [f"i(v.xdut.xcore.{name})" for name in core_sources]

    if blocks_run is run:
        loop = Loop(run, ladder_values, sequencer="transistor", probes=core_probes + top_probes, edit=split_top)
        trace = block_trace = loop.locked("power")
    else:
        loop = Loop(run, ladder_values, sequencer="transistor", probes=top_probes, edit=split_top)
        block_loop = Loop(blocks_run, ladder_values, probes=core_probes, edit=split_top)
        with ThreadPoolExecutor(2) as pool:
            total = pool.submit(loop.locked, "power")
            split_run = pool.submit(block_loop.locked, "power_blocks")
            trace, block_trace = total.result(), split_run.result()

    current = trace.mean(trace.current)
    show("uw", current * trace.vdd * 1e6)
    show("i_na", current * 1e9)
    for probe in core_probes:
        show(f"i_{block_name(probe)}_na", block_trace.mean(block_trace.vectors[probe]) * 1e9)
    for probe in top_probes:
        show(f"i_{block_name(probe)}_na", trace.mean(trace.vectors[probe]) * 1e9)
    show("freq_khz", trace.frequency() / 1e3)
    show("ckv_per_clk_min", min(trace.ckv_counts(trace.edges[-1 - 2 * WINDOW], trace.edges[-1])))
    loop.report()
    if blocks_run is not run:
        block_trace.show()
        show("blocks_cpu_s", blocks_run.cpu_seconds, 3)


def block_name(probe):
    return probe.split(".")[-1].removesuffix(")").removeprefix("vsplit_x")


def iref():
    run = Run("iref")
    loop = Loop(run)
    # the template's own 100 nA at the middle, so the run is the same deck as other benches' code-38 lock
    traces = loop.many([(f"iref{na}", LOCK_STOP, {**({"iref": na * 1e-9} if na != 100 else {}),
                                                   "settled": SETTLED_AT})
                        for na in (90, 100, 110)])
    low, mid, high = (trace.lock_test() for trace in traces)
    show("f90_khz", low / 1e3)
    show("f100_khz", mid / 1e3)
    show("f110_khz", high / 1e3)
    show("pull_pct", max(abs(low - mid), abs(high - mid)) / mid * 100)
    loop.report()


def predict(ohms, frequency, code=DEFAULT_CODE):
    """The code whose R_REF brings a lock at `code` to 100 kHz, since F goes as 1/R_REF."""
    return int(np.argmin(np.abs(ohms - ohms[code] * frequency / TARGET_HZ)))


def search(loop, temp=None):
    """Trim search: the default code, the code R(code) predicts, and its neighbours."""
    first = loop.locked("code38", temp=temp).frequency()
    predicted = predict(loop.ohms, first)
    codes = sorted({min(max(c, 0), CODES - 1) for c in (predicted - 1, predicted, predicted + 1)} - {DEFAULT_CODE})
    traces = loop.many([(f"code{c}", LOCK_STOP, {"code": c, "temp": temp, "settled": SETTLED_AT})
                        for c in codes])
    tried = {DEFAULT_CODE: first}
    tried.update({c: trace.lock_test() for c, trace in zip(codes, traces)})
    best = min(tried, key=lambda c: abs(tried[c] - TARGET_HZ))

    # A loop that does nothing sits at the precharge whatever the code, so the
    # outer codes must move F as R_REF says.
    low, high = min(tried), max(tried)
    response = np.log(tried[high] / tried[low]) / np.log(loop.ohms[low] / loop.ohms[high])
    check(f"{loop.run.name}.code_response", 0.75 < response < 1.25,
          f"F moved {response:.3f} times as R_REF from code {low} to {high}")
    return best, tried, predicted, response


def trim():
    run = Run("trim")
    loop = Loop(run)
    best, tried, predicted, response = search(loop, temp=27.0)
    for k, code in enumerate(sorted(tried)):
        show(f"code_tried{k}", code)
        show(f"f_tried{k}_khz", tried[code] / 1e3)
    show("f_default_khz", tried[DEFAULT_CODE] / 1e3)
    show("code_predicted", predicted)
    show("code_response", response, 4)
    show("code", best)
    show("freq_khz", tried[best] / 1e3)
    show("error_pct", abs(tried[best] - TARGET_HZ) / TARGET_HZ * 100)
    loop.report()


def tc():
    run = Run("tc")
    loop = Loop(run)
    code = predict(loop.ohms, loop.locked("code38", temp=27.0).frequency())
    traces = loop.many([(f"temp{k}", LOCK_STOP, {"code": code, "temp": temp, "settled": SETTLED_AT})
                        for k, temp in enumerate(TC_TEMPS)])
    freqs = [trace.lock_test() for trace in traces]
    for k, (temp, freq) in enumerate(zip(TC_TEMPS, freqs)):
        show(f"temp{k}_c", temp)
        show(f"f{k}_khz", freq / 1e3)
    show("code", code)
    show("box_ppm", box_tc_ppm(TC_TEMPS, freqs))
    loop.report()


def line():
    run = Run("line")
    loop = Loop(run)
    low, high = loop.many([(f"vdd{k}", LOCK_STOP, {"vdd": v, "settled": SETTLED_AT})
                           for k, v in enumerate((1.62, 1.98))])
    f_low, f_high = low.lock_test(), high.lock_test()
    show("f162_khz", f_low / 1e3)
    show("f198_khz", f_high / 1e3)
    show("pct_per_v", abs(f_high - f_low) / ((f_high + f_low) / 2) / 0.36 * 100)
    loop.report()


def under_square(loop, label, vdd=None, centred=False):
    """Lock, then start the supply square once settled: the mean frequency of the 20 cycles
    before it and of the 20 after it starts."""
    # 20 cycles after the square at down to 60 kHz, the slowest code at ss_cold
    tail = 22 / 60e3

    def square(now):
        start = now + DISTURB_DELAY
        commands = [f"alter @vsq[pulse] = [ 0 {V_SQUARE:g} {start:.9g} 1n 1n 499n 1u ]"]
        if centred:
            commands.append(f"alter @vcentre[pwl] = [ 0 0 {start:.9g} 0 {start + 1e-9:.9g} {-V_SQUARE / 2:g} ]")
        return commands

    trace = loop.simulate(label, LOCK_STOP + tail, vdd=vdd, settled=SETTLED_AT, then=square, tail=tail)
    t_square = trace.halted + DISTURB_DELAY
    trace.lock_test(end=t_square)
    start = trace.edges[trace.edges <= t_square][-1]
    after = trace.edges[trace.edges >= start]
    if len(after) < 21:
        raise RuntimeError(f"{len(after) - 1} cycles after the square starts, need 20")
    counts = trace.ckv_counts(after[0], after[20])
    if any(count != EDGES_PER_CYCLE for count in counts):
        raise RuntimeError(f"{label}: CKV edges per CLK cycle under the square {counts}")
    before = trace.frequency(cycles=20, end=start)
    during = 20 / (after[20] - after[0])
    return before, during


def ripple():
    run = Run("ripple")
    loop = Loop(run)
    before, during = under_square(loop, "ripple")
    show("f_before_khz", before / 1e3)
    show("f_after_khz", during / 1e3)
    show("shift_pct", abs(during - before) / before * 100)
    loop.report()


def centre_square(text):
    """The template's square runs from 0 to vsq above VDD. A step of -vsq/2 at t_sq in
    series centres it on VDD, and the supply before it stays clean."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.lower().startswith("vsq vq vs pulse(0 {vsq} {t_sq}")]
    if len(found) != 1:
        raise ValueError("benches/loop.sp: no single 'vsq vq vs pulse(0 {vsq} {t_sq} ...' line to centre")
    square = lines[found[0]]
    lines[found[0]:found[0] + 1] = [
        "vsq vq vcentre" + square[len("vsq vq vs"):],
        "vcentre vcentre vs pwl(0 0 {t_sq} 0 {t_sq+1n} {-vsq/2})",
    ]
    return "\n".join(lines) + "\n"


def ripple_centred():
    """The 50 mV square centred on 1.80 V at every corner, against the clean 1.80 V before it."""
    run = Run("ripple_centred")
    loop = Loop(run, edit=centre_square)
    before, during = under_square(loop, "centred", vdd=V_CENTRE, centred=True)
    show("f_before_khz", before / 1e3)
    show("f_after_khz", during / 1e3)
    show("shift_pct", (during - before) / before * 100)
    loop.report()


def startup():
    run = Run("startup")
    loop = Loop(run)
    trace = loop.simulate("startup", T_STARTUP, start="ramp", settled=T_RAMP + T_POR + SETTLE_FIRST)
    final = trace.lock_test()
    when = lock_time(trace.edges[1:], trace.freqs, final, 0.01, hold=WINDOW)
    show("lock_ms", when * 1e3)
    show("final_khz", final / 1e3)
    show("vctl_release_v", trace.at(trace.vctl, trace.release))
    show("vctl_lock_v", trace.at(trace.vctl, when))
    loop.report()


def step():
    run = Run("step")
    loop = Loop(run)
    after = DEFAULT_CODE + 4
    tail = 40 / TARGET_HZ

    def code_step(now):
        start = now + DISTURB_DELAY
        return [f"alter @vstep[pwl] = [ 0 0 {start:.9g} 0 {start + 1e-9:.9g} 1 ]"]

    trace = loop.simulate("step", LOCK_STOP + tail, code_after=after, settled=SETTLED_AT, then=code_step,
                          tail=tail)
    t_step = trace.t_step = trace.halted + DISTURB_DELAY
    before = trace.lock_test(end=t_step)
    final = trace.lock_test()
    later = trace.freqs[trace.edges[1:] > t_step]
    direction = np.sign(final - before)
    overshoot = max(0.0, float(np.max((later - final) * direction)))
    show("f_before_khz", before / 1e3)
    show("f_after_khz", final / 1e3)
    show("overshoot_pct", overshoot / abs(final - before) * 100)
    loop.report()

def ota_path(loop, v_high, v_top):
    """The OTA's output current into VCTL, held by a source from VSS to v_top, with V_H at
    v_high and RST_N high, and the precharge VCTL of a run in reset."""
    points = np.linspace(0.0, v_top, 21)
    control = ["set num_threads=1",
               f"dc vhold_vctl 0 {v_top:.4f} {points[1]:.5f}",
               "wrdata ota_path.data i(vhold_vctl)"]
    extra = [f"vhold_vh xdut.xcore.vh 0 {v_high:.4f}", "vhold_vctl xdut.xcore.vctl 0 0",
             f".ic v(xdut.xcore.vref)={IR_A * loop.r_ref(DEFAULT_CODE):.4f}"]
    params = {"code": DEFAULT_CODE, "code_after": DEFAULT_CODE, "v_start": loop.run.vdd,
              "t_release": T_RELEASE, "rst_high": 1}
    loop.run.simulate(loop.run.deck("benches/loop.sp", params, control=control, extra=extra,
                                    edit=loop.template), "ota_path")
    volts, values = read_wrdata(loop.run.data("ota_path.data"))
    current = values[1]
    if not np.allclose(volts, points, atol=1e-4):
        raise RuntimeError("ota_path: the sweep points differ from those asked")

    return volts, current, precharge(loop)


def precharge(loop):
    """VCTL in reset at the default code, from the operating point."""
    params = {"code": DEFAULT_CODE, "code_after": DEFAULT_CODE, "v_start": loop.run.vdd,
              "t_release": T_RELEASE, "rst_high": 0}
    control = ["set num_threads=1", "op", "let precharge = v(xdut.xcore.vctl)",
               'echo "precharge_v = $&precharge"']
    extra = [f".ic v(xdut.xcore.vref)={IR_A * loop.r_ref(DEFAULT_CODE):.4f}"]
    volts, = need(loop.run.simulate(loop.run.deck("benches/loop.sp", params, control=control,
                                                  extra=extra, edit=loop.template), "precharge"),
                  "precharge_v")
    return volts


def slew_seconds(volts, current, c_out, v_lock):
    """C_OUT times the integral of dV/I from VSS to v_lock."""
    inside = volts <= v_lock
    grid = np.append(volts[inside], v_lock)
    amps = np.interp(grid, volts, current)
    if np.any(amps <= 0):
        raise RuntimeError(f"the OTA sinks current at V_H high on the way up: {amps.min() * 1e9:.3f} nA")
    return c_out * np.trapezoid(1 / amps, grid)


def stall():
    """From the worst state, VCTL at VSS, V_H high and RST_N high: the OTA slews C_OUT from
    VSS, so the bound is the slew time V_lock*C_OUT/I_max plus 1 ms."""
    run = Run("stall")
    loop = Loop(run)
    v_high = run.vdd - STALL_HEADROOM
    c_out = capacitance(run, mim_lines("amp", "VCTL"))
    volts, current, v_precharge = ota_path(loop, v_high, run.vdd - VCTL_HEADROOM)
    expected = slew_seconds(volts, current, c_out, v_precharge) + STALL_SETTLE
    # The precharge stands in for the lock VCTL, which can lie a little higher.
    trace = loop.simulate("stall", expected + STALL_MARGIN + (2 * WINDOW + 2) / 60e3, start="stall",
                          v_high=v_high, settled=expected - STALL_SETTLE)
    final = trace.lock_test()
    when = lock_time(trace.edges[1:], trace.freqs, final, 0.01, hold=WINDOW)
    v_lock = trace.at(trace.vctl, trace.checked)
    slew = slew_seconds(volts, current, c_out, v_lock)
    i_max = v_lock * c_out / slew
    bound = slew + STALL_SETTLE
    show("lock_ms", when * 1e3)
    show("final_khz", final / 1e3)
    show("v_lock_v", v_lock)
    show("c_out_pf", c_out * 1e12)
    show("i_max_na", i_max * 1e9)
    show("slew_ms", slew * 1e3)
    show("bound_ms", bound * 1e3)
    show("margin_ms", (bound - when) * 1e3)
    show("precharge_v", v_precharge)
    check("stall.bound", when <= bound, f"locked at {when * 1e3:.3f} ms against {bound * 1e3:.3f} ms")
    loop.report()


def vco_top():
    """The VCO with VCTL held at the highest the OTA gives with margin, by a source inside
    the core on the VCTL net, against the 400 kHz that four VCO periods of 100 kHz need."""
    run = Run("vco_top")
    forced = run.vdd - VCTL_HEADROOM
    run.use_netlist(netlist.add_to_subcircuit(run.netlist, "core", f"vforce_vctl VCTL VSS {forced:.4f}"),
                    "vco_top.spice")
    loop = Loop(run)
    trace = loop.simulate("top", T_RELEASE + TOP_SETTLE + TOP_WINDOW)
    edges = trace.ckv_edges[trace.ckv_edges > T_RELEASE + TOP_SETTLE]
    if len(edges) < 11:
        raise RuntimeError(f"vco_top: {len(edges)} CKV edges in the {TOP_WINDOW * 1e6:g} us window")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    show("vctl_v", forced)
    show("ckv_khz", frequency / 1e3)
    ratio = frequency / (EDGES_PER_CYCLE * TARGET_HZ)
    show("ratio", ratio)
    show("cpu_s", run.cpu_seconds, 3)
    check("vco_top.headroom", ratio >= TOP_RATIO,
          f"CKV {frequency / 1e3:.1f} kHz at VCTL {forced:.3f} V, {ratio:.3f} times the 400 kHz needed")


def hold_reset(t_low, t_high):
    """Template edit that takes RST_N low again from t_low to t_high."""
    def edit(text):
        lines = text.splitlines()
        found = [k for k, line in enumerate(lines)
                 if line.lower().startswith("vpor porq 0 pwl(") and line.rstrip().endswith(")")]
        if len(found) != 1:
            raise ValueError("benches/loop.sp: no single 'vpor porq 0 pwl(...)' line for RST_N")
        line = lines[found[0]].rstrip()
        lines[found[0]] = (f"{line[:-1]} {t_low:.9g} {{vdd}} {t_low + 10e-9:.9g} 0 "
                           f"{t_high:.9g} 0 {t_high + 10e-9:.9g} {{vdd}})")
        return "\n".join(lines) + "\n"
    return edit


def reset():
    """Lock, hold RST_N low for 5 ms, then release: the time until the frequency stays within
    1 % of the lock before the reset."""
    run = Run("reset")
    t_low = LOCK_STOP
    t_high = t_low + T_RESET
    loop = Loop(run, edit=hold_reset(t_low, t_high))
    trace = loop.simulate("reset", t_high + LOCK_STOP)
    before = trace.lock_test(end=t_low)

    # Without this, a CLK that never restarts would pass the lock test on the cycles
    # before the reset.
    restarted = trace.edges[trace.edges > t_high]
    if len(restarted) < 2 * WINDOW + 1:
        raise RuntimeError(f"reset: not locked, {max(len(restarted) - 1, 0)} CLK cycles after "
                           "the second release")
    final = trace.lock_test()

    after = trace.edges[:-1] >= t_high
    when = lock_time(trace.edges[1:][after], trace.freqs[after], before, 0.01, hold=WINDOW)
    held = (trace.time >= t_low) & (trace.time <= t_high)
    show("relock_ms", (when - t_high) * 1e3)
    show("f_before_khz", before / 1e3)
    show("final_khz", final / 1e3)
    show("vctl_lock_v", trace.at(trace.vctl, t_low))
    show("vctl_reset_min_v", float(trace.vctl[held].min()))
    show("vctl_release_v", trace.at(trace.vctl, t_high))
    loop.report()


BENCHES = {"rref": rref, "lock": lock, "power": power, "iref": iref, "trim": trim, "tc": tc,
           "line": line, "ripple": ripple, "startup": startup, "step": step,
           "stall": stall, "reset": reset, "ripple_centred": ripple_centred, "vco_top": vco_top}


def main(argv):
    """BENCH [--settle-us N]: N in place of T_SETTLE, for runs released far from lock."""
    global LOCK_STOP
    if len(argv) == 3 and argv[1] == "--settle-us":
        LOCK_STOP = lock_stop(float(argv[2]) * 1e-6)
        argv = argv[:1]
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m eldtick.benches {{{','.join(BENCHES)}}} [--settle-us N]")
    try:
        BENCHES[argv[0]]()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"{argv[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
