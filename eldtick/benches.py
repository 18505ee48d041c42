"""Eldtick command benches. Usage: python3 -m eldtick.benches BENCH (run by signoff)."""

import sys

import numpy as np

from eldtick import netlist
from eldtick.bench import Run, need, show
from eldtick.measure import box_tc_ppm

V_TOP = 0.4
TARGET_TAU = 5e-6          # R_REF*C_SW for 100 kHz
CODES = 64
TC_TEMPS = [-20.0, 27.0, 85.0]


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


def rref():
    run = Run("rref")
    values = run.simulate(run.deck("benches/rref.sp"), "dc")
    amps = np.array(need(values, *[f"itop_code{c}" for c in range(CODES)]))
    ohms = -V_TOP / amps
    over_temp = -V_TOP / np.array(need(values, "itop_cold", "itop_room", "itop_hot"))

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


BENCHES = {"rref": rref}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m eldtick.benches {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"{argv[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
