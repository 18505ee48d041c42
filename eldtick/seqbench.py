"""Sequencer logic bench: benches/seq_tb.sv on the RTL and on the synthesised gates, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from eldtick import netlist

BENCH = "benches/seq_tb.sv"
RTL = "rtl/seq.sv"
GATES = "build/seq/seq.v"
FIGURES = ("failures", "reset_unknowns")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
# core pins that meet the sequencer in spice/eldtick.spice
CORE_PINS = ("RST_N", "PH_CHG", "PH_SHR", "PH_DIS", "CKV")


def hd_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def simulate(view, sources, folder, defines=()):
    """Compile and run one view; its figures by name."""
    image = folder / f"{view}.vvp"
    compile_line = ["iverilog", "-g2012", *[f"-D{define}" for define in defines],
                    "-o", str(image), *[str(Path(netlist.ROOT, source)) for source in sources]]
    subprocess.run(compile_line, check=True, cwd=folder)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{view}.log").write_text(result.stdout + result.stderr)

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        else:
            print(f"{view}: {line}")
    missing = [name for name in FIGURES if name not in figures]
    if missing or "$finish called" not in result.stdout + result.stderr:
        raise RuntimeError(f"{view}: bench ended without {', '.join(missing) or '$finish'}")
    return figures


def missing_core_pins(path):
    """Sequencer pins absent from the core subcircuit of the run's netlist."""
    for line in netlist.logical_lines(Path(path).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "core":
            pins = {word.upper() for word in words[2:] if "=" not in word}
            return [pin for pin in CORE_PINS if pin not in pins]
    raise RuntimeError(f"{path}: no core subcircuit")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path(netlist.ROOT, "build/seqbench"))
    folder.mkdir(parents=True, exist_ok=True)
    gates = Path(netlist.ROOT, GATES)
    if not gates.exists():
        raise RuntimeError(f"{GATES} is missing: run make seq")

    # The logic needs no analog corner, but its pins must still meet the core's.
    interface = []
    if os.environ.get("SIGNOFF_NETLIST"):
        interface = missing_core_pins(os.environ["SIGNOFF_NETLIST"])
        for pin in interface:
            print(f"FAIL core has no pin {pin} for the sequencer")
    print(f"interface_failures = {len(interface)}")

    views = {
        "rtl": simulate("rtl", [BENCH, RTL], folder),
        "gates": simulate("gates", [BENCH, GATES, *hd_models()], folder,
                          defines=("FUNCTIONAL", "UNIT_DELAY=#1")),
    }
    for view, figures in views.items():
        for name in FIGURES:
            print(f"{view}_{name} = {figures[name]}")
    print(f"failures = {len(interface) + sum(figures['failures'] for figures in views.values())}")
    print(f"reset_unknowns = {sum(figures['reset_unknowns'] for figures in views.values())}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
