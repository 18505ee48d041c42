"""Flow bench: the sequencer and its CLK buffer through OpenROAD-flow-scripts on sky130hd."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from eldtick import netlist
from eldtick.bench import show
from eldtick.netlist import ROOT

CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = Path("sky130hd", "eldtick_seq", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LINE = re.compile(r"^eldtick (.+) (\S+)$", re.M)
VIOLATION = re.compile(r"^\s*violation type:", re.M)
PORT = re.compile(r"^\s*(?:input|output)\s+(\w+);", re.M)
# block ports that meet core pins in spice/eldtick.spice
CORE_PINS = {"clk_vco": "CKV", "rst_n": "RST_N", "ph_chg": "PH_CHG", "ph_shr": "PH_SHR",
             "ph_dis": "PH_DIS"}


def make(flow_home, work, log, *arguments):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", *arguments]
    # Yosys's abc can hang on a long TMPDIR when TERM is unset, as under CI.
    env = dict(os.environ, TMPDIR="/tmp")
    # Under `make -j` the flow's make would join the outer jobserver and run its steps
    # in parallel, which the flow's rules do not allow for.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    with open(log, "w") as log_file:
        result = subprocess.run(command, cwd=work, env=env, stdin=subprocess.DEVNULL,
                                stdout=log_file, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"make {' '.join(arguments)} exited {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def interface_faults(routed, circuit):
    """Ports of the routed block that find no pin on the core of the run's netlist."""
    ports = set(PORT.findall(routed.read_text()))
    core = {pin.upper() for pin in netlist.subcircuit_ports(circuit.read_text()).get("core", [])}
    if not core:
        raise RuntimeError(f"{circuit}: no core subcircuit")
    return [f"{port} -> {pin}" for port, pin in CORE_PINS.items()
            if port not in ports or pin not in core]


def main():
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    if not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"

    # fresh run
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make(flow_home, work, folder / "flow.log", "finish")
    text = make(flow_home, work, folder / "report.log", "run", f"RUN_SCRIPT={REPORT}",
                "RUN_LOG_NAME_STEM=eldtick_report")
    found = {key: float(value) for key, value in LINE.findall(text)}

    # slack
    keys = [f"slack {corner} {check}" for corner in CORNERS for check in CHECKS]
    missing = [key for key in keys + ["antenna_nets", "die_area", "cell_area"] if key not in found]
    if missing:
        raise RuntimeError(f"the report gave no {', '.join(missing)}, see {folder / 'report.log'}")
    worst = min(found[key] for key in keys)

    # router and antenna violations
    drc_report = work / "reports" / DESIGN / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise RuntimeError(f"the detailed router wrote no {drc_report}")
    routing = len(VIOLATION.findall(drc_report.read_text(errors="replace")))
    antennas = int(found["antenna_nets"])

    # Signoff runs this bench on cell core, so the block's ports must meet that core's pins.
    if os.environ.get("SIGNOFF_NETLIST"):
        faults = interface_faults(work / "results" / DESIGN / "6_final.v",
                                  Path(os.environ["SIGNOFF_NETLIST"]))
        if faults:
            raise RuntimeError(f"the block and the core disagree on {', '.join(faults)}")

    for key in keys:
        show(key.replace(" ", "_") + "_ns", found[key])
    show("worst_slack_ns", worst)
    show("routing_violations", routing)
    show("antenna_violations", antennas)
    show("violations", routing + antennas)
    # area_um2 is the die, cell_area_um2 the placed cells without fill
    show("area_um2", found["die_area"])
    show("cell_area_um2", found["cell_area"])


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
