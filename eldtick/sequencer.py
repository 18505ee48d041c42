"""Event-driven sequencer for whole-loop runs: the synthesised gates as XSPICE primitives.

The kit's flops change state with no clock edge when ngspice steps long, so loop runs
simulate the synthesised netlist (build/seq/seq.v) gate for gate in XSPICE, behind
bridges at VDD/2, with every delay taken from the hd Liberty nearest the corner. The
IP's own netlist, spice/eldtick.spice, keeps the transistor cells.
"""

import importlib.util
import re
from pathlib import Path

import numpy as np

from eldtick.netlist import PDK_ROOT, ROOT

LIBERTY_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
SEQ_VERILOG = ROOT / "build" / "seq" / "seq.v"

# Input slew of every gate (ns) and wire load of every net (pF) for the table look-up.
SLEW_NS = 0.1
WIRE_PF = 0.002
# Loads outside the sequencer: the csw drivers' gates on each phase, the CLK buffer on q0.
PORT_LOAD_PF = {"ph_chg": 0.003, "ph_shr": 0.002, "ph_dis": 0.002, "clk_out": 0.0}
# Smallest delay handed to XSPICE, which refuses zero.
EPSILON_NS = 0.001

# RTL port: SPICE pin of subcircuit seq
PORTS = {"clk_vco": "CLKV", "rst_n": "RST_N", "ph_chg": "PH_CHG", "ph_shr": "PH_SHR",
         "ph_dis": "PH_DIS", "clk_out": "CLKQ"}


# The hd library is characterised at tt, ss and ff only, so the skewed processes of the
# crossings take the typical tables.
LIBERTY_PROCESS = {"sf": "tt", "fs": "tt"}


def liberty_for(process, temp, vdd):
    """The hd Liberty of the process nearest in temperature, then in supply."""
    process = LIBERTY_PROCESS.get(process, process)
    best = None
    for path in LIBERTY_DIR.glob(f"sky130_fd_sc_hd__{process}_*.lib"):
        match = re.fullmatch(rf"sky130_fd_sc_hd__{process}_(n?)(\d+)C_(\d)v(\d\d)\.lib", path.name)
        if not match:
            continue
        lib_temp = -float(match.group(2)) if match.group(1) else float(match.group(2))
        lib_vdd = float(f"{match.group(3)}.{match.group(4)}")
        key = (abs(lib_temp - temp), abs(lib_vdd - vdd))
        if best is None or key < best[0]:
            best = (key, path)
    if best is None:
        raise RuntimeError(f"no hd Liberty for process {process} in {LIBERTY_DIR}")
    return best[1]


def _block(text, start):
    """Text inside the braces that open at or after `start`."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise ValueError("unbalanced braces in Liberty")


def _groups(text, keyword):
    """(argument, body) of each top-level group `keyword (argument) { ... }` in text."""
    found = []
    position = 0
    pattern = re.compile(rf"\b{keyword}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*{{")
    while True:
        match = pattern.search(text, position)
        if not match:
            return found
        body = _block(text, match.start())
        found.append((match.group(1), body))
        position = match.end() + len(body)


def _numbers(text, name):
    match = re.search(rf"\b{name}\s*\(([^)]*)\)", text)
    if not match:
        raise ValueError(f"Liberty table without {name}")
    return np.array([float(value) for value in re.findall(r"-?[\d.]+(?:e-?\d+)?", match.group(1))])


class Table:
    def __init__(self, body):
        self.slews = _numbers(body, "index_1")
        self.loads = _numbers(body, "index_2")
        self.values = _numbers(body, "values").reshape(len(self.slews), len(self.loads))

    def at(self, slew, load):
        by_load = [np.interp(load, self.loads, row) for row in self.values]
        return float(np.interp(slew, self.slews, by_load))


class Cell:
    """Pin capacitances and timing arcs of one Liberty cell."""

    def __init__(self, name, text):
        marker = re.search(rf'cell\s*\(\s*"{name}"\s*\)', text)
        if not marker:
            raise RuntimeError(f"cell {name} not in the Liberty")
        body = _block(text, marker.start())
        self.name = name
        self.capacitance = {}
        self.arcs = {}
        for pin, pin_body in _groups(body, "pin"):
            cap = re.search(r"^\s*capacitance\s*:\s*([\d.eE-]+)", pin_body, re.M)
            if cap:
                self.capacitance[pin] = float(cap.group(1))
            for _, timing in _groups(pin_body, "timing"):
                related = re.search(r'related_pin\s*:\s*"([^"]+)"', timing).group(1)
                kind = re.search(r'timing_type\s*:\s*"?([a-z_]+)', timing)
                if kind and kind.group(1) not in ("combinational", "rising_edge", "falling_edge",
                                                  "preset", "clear"):
                    continue
                tables = {table: Table(table_body) for table in ("cell_rise", "cell_fall",
                                                                 "rise_transition", "fall_transition")
                          for _, table_body in _groups(timing, table)}
                if (related, pin) in self.arcs:
                    raise RuntimeError(f"{name}: two timing groups from {related} to {pin}")
                self.arcs[(related, pin)] = tables

    def delay(self, related, pin, edge, load):
        """Delay (ns) to the output's 50 % point and its transition, for edge 'rise' or 'fall'."""
        tables = self.arcs.get((related, pin))
        if tables is None or f"cell_{edge}" not in tables:
            raise RuntimeError(f"{self.name}: no {edge} arc from {related} to {pin}")
        return (tables[f"cell_{edge}"].at(SLEW_NS, load),
                tables[f"{edge}_transition"].at(SLEW_NS, load))


def read_netlist(path=SEQ_VERILOG):
    """[(cell, instance, {pin: net})] of the gate-level sequencer, read as tools/verilog2spice.py
    reads it for the SPICE netlist."""
    spec = importlib.util.spec_from_file_location("verilog2spice", ROOT / "tools" / "verilog2spice.py")
    reader = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(reader)
    _, ports, instances, assigns = reader.parse_module(Path(path).read_text())
    if sorted(ports) != sorted(PORTS):
        raise RuntimeError(f"{path}: ports {ports}, expected {PORTS}")
    # An alias or a tie would need a gate of its own here; Yosys writes none for seq.
    if assigns:
        raise RuntimeError(f"{path}: assign statements have no XSPICE form: {assigns}")
    instances = [(cell, instance, {pin: reader.net_name(net) for pin, net in pins.items()})
                 for cell, instance, pins in instances]
    if not instances:
        raise RuntimeError(f"{path}: no sky130_fd_sc_hd instances")
    return instances


OUTPUTS = {"Q", "Y", "X"}


def subcircuit(process, temp, vdd, netlist_path=SEQ_VERILOG):
    """SPICE text of subcircuit `seq` (CLKV RST_N PH_CHG PH_SHR PH_DIS CLKQ VDD VSS) in XSPICE."""
    liberty_path = liberty_for(process, temp, vdd)
    text = liberty_path.read_text()
    instances = read_netlist(netlist_path)
    cells = {name: Cell(name, text) for name in {cell for cell, _, _ in instances}}

    # loads
    load = {net: WIRE_PF + PORT_LOAD_PF.get(net, 0.0)
            for _, _, pins in instances for net in pins.values()}
    for cell, _, pins in instances:
        for pin, net in pins.items():
            if pin not in OUTPUTS:
                load[net] += cells[cell].capacitance[pin]

    def timing(cell, related, pin, edge, net):
        # Events stand for 50 % points, so the dac bridges lag by half a ramp (under 0.15 ns).
        delay, transition = cells[cell].delay(related, pin, edge, load[net])
        return max(delay, EPSILON_NS), transition

    lines = [f".subckt seq CLKV RST_N PH_CHG PH_SHR PH_DIS CLKQ VDD VSS",
             f"* XSPICE copy of {Path(netlist_path).name}, delays from {liberty_path.name}",
             "* at {:g} ns input slew and each net's pin and wire load".format(SLEW_NS)]
    ports = PORTS

    # input bridges and the pin load they stand for
    for net in ("clk_vco", "rst_n"):
        pin_load = sum(cells[cell].capacitance[pin] for cell, _, pins in instances
                       for pin, name in pins.items() if name == net and pin not in OUTPUTS)
        lines.append(f"cload_{net} {ports[net]} VSS {pin_load * 1e-12:.4g}")
    lines.append("aadc [CLKV RST_N] [d_clk_vco d_rst_n] seq_adc")
    lines.append(".model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} "
                 f"rise_delay={EPSILON_NS}n fall_delay={EPSILON_NS}n)")

    ns = lambda value: f"{value:.4g}n"
    transitions = {}
    for cell, instance, pins in instances:
        name = instance.strip("_\\") or "gate"
        out_pin = next(pin for pin in pins if pin in OUTPUTS)
        out = pins[out_pin]
        node = lambda pin: f"d_{pins[pin]}"
        if cell.startswith(("sky130_fd_sc_hd__dfrtp", "sky130_fd_sc_hd__dfstp")):
            asynchronous = "RESET_B" if "RESET_B" in pins else "SET_B"
            rise, rise_t = timing(cell, "CLK", out_pin, "rise", out)
            fall, fall_t = timing(cell, "CLK", out_pin, "fall", out)
            async_edge = "fall" if asynchronous == "RESET_B" else "rise"
            forced, _ = timing(cell, asynchronous, out_pin, async_edge, out)
            # XSPICE adds the output's rise or fall delay to the clock, set and reset delays.
            base = min(rise, fall, forced) / 2
            clk_delay = min(rise, fall) - base
            out_delay = {"rise": rise - clk_delay, "fall": fall - clk_delay}
            forced_delay = max(forced - out_delay[async_edge], EPSILON_NS)
            lines.append(f"a{name}_inv {node(asynchronous)} d_{name}_async seq_{name}_async")
            lines.append(f".model seq_{name}_async d_inverter(rise_delay={EPSILON_NS}n fall_delay={EPSILON_NS}n)")
            set_node, reset_node = ("d_zero", f"d_{name}_async") if asynchronous == "RESET_B" else (f"d_{name}_async", "d_zero")
            lines.append(f"a{name} {node('D')} {node('CLK')} {set_node} {reset_node} d_{out} d_{name}_qbar seq_{name}")
            lines.append(f".model seq_{name} d_dff(clk_delay={ns(clk_delay)} "
                         f"{'reset' if asynchronous == 'RESET_B' else 'set'}_delay={ns(forced_delay)} "
                         f"rise_delay={ns(out_delay['rise'])} fall_delay={ns(out_delay['fall'])} "
                         f"ic={0 if asynchronous == 'RESET_B' else 1})")
        else:
            inputs = [pin for pin in pins if pin not in OUTPUTS]
            rise = max(timing(cell, pin, out_pin, "rise", out)[0] for pin in inputs)
            fall = max(timing(cell, pin, out_pin, "fall", out)[0] for pin in inputs)
            rise_t = max(timing(cell, pin, out_pin, "rise", out)[1] for pin in inputs)
            fall_t = max(timing(cell, pin, out_pin, "fall", out)[1] for pin in inputs)
            model = f".model seq_{name} {{}}(rise_delay={ns(rise)} fall_delay={ns(fall)})"
            if cell.startswith(("sky130_fd_sc_hd__clkinv", "sky130_fd_sc_hd__inv")):
                lines.append(f"a{name} {node('A')} d_{out} seq_{name}")
                lines.append(model.format("d_inverter"))
            elif cell.startswith("sky130_fd_sc_hd__and2"):
                lines.append(f"a{name} [{node('A')} {node('B')}] d_{out} seq_{name}")
                lines.append(model.format("d_and"))
            elif cell.startswith("sky130_fd_sc_hd__nor2b"):
                # Y = !(A | !B_N)
                lines.append(f"a{name}_inv {node('B_N')} d_{name}_b seq_{name}_b")
                lines.append(f".model seq_{name}_b d_inverter(rise_delay={EPSILON_NS}n fall_delay={EPSILON_NS}n)")
                lines.append(f"a{name} [{node('A')} d_{name}_b] d_{out} seq_{name}")
                lines.append(model.format("d_nor"))
            else:
                raise RuntimeError(f"no XSPICE form for {cell}")
        transitions[out] = (rise_t, fall_t)

    lines.append("azero d_zero seq_zero")
    lines.append(".model seq_zero d_pulldown")

    # output bridges, full ramps from the 20 to 80 % transitions
    for net in ("ph_chg", "ph_shr", "ph_dis", "clk_out"):
        rise_t, fall_t = transitions[net]
        lines.append(f"adac_{net} [d_{net}] [{ports[net]}] seq_dac_{net}")
        lines.append(f".model seq_dac_{net} dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
                     f"t_rise={ns(rise_t / 0.6)} t_fall={ns(fall_t / 0.6)})")
    lines.append(".ends seq")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys
    print(subcircuit(sys.argv[1], float(sys.argv[2]), float(sys.argv[3])), end="")
