"""Counter bench: the transistor sequencer on the VCO's own CKV."""

import sys

import numpy as np

from eldtick.bench import Run, show
from eldtick.checks import check
from eldtick.measure import read_wrdata, rising_edges

# VCTL in V for a CKV near 400 kHz, from the vco bench's vctl_400k_v
VCTL = {"tt": 0.828,
        "ss_cold": 1.044,
        "ff_hot": 0.714}
# A CKV further than this from 400 kHz means VCTL above is stale.
CKV_TOLERANCE = 0.15
# The deck's fine step is 50 ps, but ngspice takes a point within 1 ps of a
# breakpoint as on it, so a step can be 1 ps longer.
FINE_STEP = 51e-12
# span around each CKV edge that must have the fine step
FINE_BEFORE, FINE_AFTER = 0.5e-9, 10e-9

EDGES_PER_CYCLE = 4
RESET_STATE = 0b10
NEXT_STATE = {0b10: 0b00, 0b00: 0b01, 0b01: 0b11, 0b11: 0b10}
# CLK may take this long to fall after RST_N falls through VDD/2.
RESET_SETTLE = 20e-9
# phase order: (falling, rising, figure)
PHASE_GAPS = [("ph_chg", "ph_shr", "gap_chg_shr_ns"),
              ("ph_shr", "ph_dis", "gap_shr_dis_ns"),
              ("ph_dis", "ph_chg", "gap_dis_chg_ns")]


def falling_edges(time, volts, threshold):
    return rising_edges(time, -volts, -threshold)


def within(times, start, end):
    return times[(times > start) & (times < end)]


def transition_times(time, volts, vdd, falling):
    """10 to 90 % times of every rising (or falling) edge."""
    low, high = 0.1 * vdd, 0.9 * vdd
    if falling:
        starts, ends = falling_edges(time, volts, high), falling_edges(time, volts, low)
    else:
        starts, ends = rising_edges(time, volts, low), rising_edges(time, volts, high)
    spans = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    return np.array(spans)


def main():
    # A command rather than a plain deck, so that each corner gets its own VCTL,
    # the CPU time is ngspice's own, and the checks can give way to a row in
    # signoff/pending, which a deck can't read.
    run = Run("counter")
    if run.corner not in VCTL:
        raise RuntimeError(f"no VCTL for corner {run.corner}")
    params = {"vctl_set": VCTL[run.corner]}
    deck = run.deck("benches/counter.sp", params, restore=False, core=False)
    run.simulate(deck, "count", stops=True)

    vdd = run.vdd
    middle = vdd / 2
    time, values = read_wrdata(run.data("counter.data"))
    wave = {name[2:-1].split(".")[-1]: values[name] for name in values if isinstance(name, str)}

    # reset segments
    releases = rising_edges(time, wave["rst_n"], middle)
    asserts = falling_edges(time, wave["rst_n"], middle)
    if len(releases) < 2:
        raise RuntimeError(f"{len(releases)} releases of RST_N, the bench makes two")
    segments = []
    for release in releases:
        later = asserts[asserts > release]
        segments.append((release, later[0] if len(later) else time[-1]))

    ckv_rises = rising_edges(time, wave["clkv"], middle)
    period = np.median(np.diff(ckv_rises))
    frequency = 1 / period
    if abs(frequency / 400e3 - 1) > CKV_TOLERANCE:
        raise RuntimeError(f"CKV at {frequency / 1e3:.1f} kHz, VCTL[{run.corner!r}] is stale")

    # The deck places the fine steps around predicted CKV edges, so check that
    # every edge from a period before the first release got them.
    ckv_falls = falling_edges(time, wave["clkv"], middle)
    for edge in within(np.concatenate([ckv_rises, ckv_falls]), releases[0] - period, time[-1]):
        near = time[(time >= edge - FINE_BEFORE) & (time <= edge + FINE_AFTER)]
        if len(near) < 2 or np.max(np.diff(near)) > FINE_STEP:
            raise RuntimeError(f"the CKV edge at {edge * 1e6:.4f} us is outside the fine-step windows")

    clk_rises = rising_edges(time, wave["clk"], middle)
    clk_falls = falling_edges(time, wave["clk"], middle)

    def state(at):
        q1 = np.interp(at, time, wave["q1"]) > middle
        q0 = np.interp(at, time, wave["clkq"]) > middle
        return 2 * int(q1) + int(q0)

    # Miscounts, after each release: the state at the release must be 10 and each
    # state read 3/4 of a CKV period after a CKV rise must follow the one before
    # as 10 -> 00 -> 01 -> 11 -> 10 (one per wrong state), and every CLK cycle from
    # CLK rise to CLK rise must hold exactly four CKV rises (one per wrong cycle).
    miscounts, cycles, duties, pulses, notes = 0, 0, [], [], []
    for release, end in segments:
        previous = state(release)
        if previous != RESET_STATE:
            miscounts += 1
            notes.append(f"state {previous:02b} at the release at {release * 1e6:.3f} us")
        for rise in within(ckv_rises, release, end):
            sample = rise + 0.75 * period
            if sample >= end:
                break
            now = state(sample)
            if now != NEXT_STATE[previous]:
                miscounts += 1
                notes.append(f"{previous:02b} -> {now:02b} at the CKV rise at {rise * 1e6:.3f} us")
            previous = now

        rises = within(clk_rises, release, end)
        for start, stop in zip(rises[:-1], rises[1:]):
            cycles += 1
            count = len(within(ckv_rises, start, stop))
            if count != EDGES_PER_CYCLE:
                miscounts += 1
                notes.append(f"{count} CKV rises in the CLK cycle from {start * 1e6:.3f} us")
            falls = within(clk_falls, start, stop)
            if len(falls):
                duties.append((falls[0] - start) / (stop - start))

        crossings = np.sort(np.concatenate([rises, within(clk_falls, release, end)]))
        pulses.extend(np.diff(crossings))

    # CLK in reset, once the asynchronous reset has had time to act
    low = wave["rst_n"] < middle
    for moment in asserts:
        low &= ~((time >= moment) & (time < moment + RESET_SETTLE))
    reset_max = float(np.max(wave["clk"][low]))
    delays = [within(clk_falls, moment, moment + RESET_SETTLE) - moment for moment in asserts]
    delays = np.concatenate(delays) if delays else np.array([])

    # phase gaps, from one phase falling to the next rising, inside the segments
    gaps = {}
    for falling, rising, figure in PHASE_GAPS:
        ends = falling_edges(time, wave[falling], middle)
        starts = rising_edges(time, wave[rising], middle)
        found = []
        for release, end in segments:
            for moment in within(ends, release, end):
                near = starts[np.abs(starts - moment) < period / 4]
                if len(near):
                    found.append(near[np.argmin(np.abs(near - moment))] - moment)
        if not found:
            raise RuntimeError(f"no {falling} fall followed by a {rising} rise")
        gaps[figure] = min(found)

    # Step proof: the longest time step while any sequencer output moves.
    moving = np.zeros(len(time), dtype=bool)
    for name in ("q1", "clkq", "clk", "ph_chg", "ph_shr", "ph_dis"):
        moving |= np.abs(wave[name] - middle) < 0.45 * vdd
    steps = np.diff(time)[moving[:-1] | moving[1:]]

    show("ckv_khz", frequency / 1e3)
    show("miscounts", miscounts)
    show("clk_cycles", cycles)
    show("clk_duty_pct", 100 * np.mean(duties) if duties else float("nan"))
    show("clk_min_pulse_ns", 1e9 * min(pulses) if pulses else float("nan"))
    show("clk_reset_max_v", reset_max)
    if len(delays):
        show("clk_reset_delay_ns", 1e9 * np.max(delays))
    for figure, gap in gaps.items():
        show(figure, 1e9 * gap)
    show("clkv_rise_ns", 1e9 * np.median(transition_times(time, wave["clkv"], vdd, False)))
    show("clkv_fall_ns", 1e9 * np.median(transition_times(time, wave["clkv"], vdd, True)))
    show("edge_step_ns", 1e9 * np.max(steps))
    show("cpu_s", run.cpu_seconds, 3)

    check("counter.miscounts", miscounts == 0, "; ".join(notes[:5]))
    check("counter.reset_low", reset_max < 0.1 * vdd,
          f"CLK reached {reset_max:.3f} V with RST_N low")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"counter: {error}")
