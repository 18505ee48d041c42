#!/usr/bin/env python3
"""Turn a flat Yosys gate netlist of sky130_fd_sc_hd cells into a SPICE subcircuit.

The input is the output of Yosys `write_verilog -noattr -noexpr` after
technology mapping: one module, scalar ports, cell instances with named
connections, and possibly `assign` statements and constants. Each instance
becomes an X line whose pin order is read from the .subckt lines of the kit's
cell SPICE file. Power pins go to the subcircuit's VDD and VSS. The cell file
itself is not included; the tool that reads the result adds the kit cells.

Usage:
  verilog2spice.py IN.v OUT.spice --cells sky130_fd_sc_hd.spice \
      --port clk_vco=CLKV --port rst_n=RST_N ...
Ports keep their Verilog name unless --port renames them; the subcircuit
pins follow the order of the --port options, then VDD VSS.
"""

import argparse
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
TIE_CELL = CELL_PREFIX + "conb_1"
BUF_CELL = CELL_PREFIX + "buf_1"

# Bulk and supply pins of the kit cells and the subcircuit net each one joins.
POWER_PINS = {
    "VGND": "VSS",
    "VNB": "VSS",
    "VPB": "VDD",
    "VPWR": "VDD",
}


def fail(message):
    sys.exit("verilog2spice: " + message)


def read_cell_pins(path):
    """Return {cell name: [pin, ...]} from the .subckt lines of a SPICE file."""
    pins = {}
    current = None
    with open(path) as cell_file:
        for line in cell_file:
            words = line.split()
            if not words:
                current = None
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = words[2:]
            elif words[0] == "+" and current is not None:
                pins[current].extend(words[1:])
            elif words[0].startswith("+") and current is not None:
                pins[current].extend([words[0][1:]] + words[1:])
            else:
                current = None
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


# An identifier is either plain or escaped (backslash up to white space),
# optionally followed by a bit select.
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = IDENT + r"(?:\s*\[\s*\d+\s*\])?"
CONST = r"\d*'[bhdo][0-9a-fA-FxXzZ_]+"


def net_name(text):
    """Verilog net reference -> SPICE-safe net name."""
    text = text.strip()
    match = re.fullmatch(r"(" + IDENT + r")\s*(?:\[\s*(\d+)\s*\])?", text)
    if not match:
        fail("cannot read net '%s'" % text)
    base, bit = match.group(1), match.group(2)
    if base.startswith("\\"):
        base = base[1:]
    if bit is not None:
        base = "%s_%s" % (base, bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", base)


def const_value(text):
    """Value of a one-bit Verilog constant, or None if text is not one."""
    match = re.fullmatch(r"(\d*)'([bhdo])([0-9a-fA-FxXzZ_]+)", text.strip())
    if not match:
        return None
    digits = match.group(3).replace("_", "").lower()
    if any(ch in "xz" for ch in digits):
        return 0
    return int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[match.group(2)]) & 1


def parse_module(text):
    """Return (name, ports, instances, assigns) of the single module in text."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;(.*?)\bendmodule",
                         text, flags=re.S)
    if len(modules) != 1:
        fail("expected one module, found %d" % len(modules))
    name, port_list, body = modules[0]
    ports = [net_name(p) for p in port_list.split(",") if p.strip()]

    statements = [s.strip() for s in body.split(";") if s.strip()]
    instances = []
    assigns = []
    for statement in statements:
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            if re.match(r"\w+\s*\[", statement):
                fail("vector declaration left in netlist (run splitnets -ports): "
                     + statement)
            continue
        if words[0] == "assign":
            match = re.fullmatch(r"assign\s+(" + NET + r")\s*=\s*(" + NET + "|" + CONST
                                 + r")", statement, flags=re.S)
            if not match:
                fail("cannot read '%s'" % statement)
            assigns.append((match.group(1), match.group(2)))
            continue
        match = re.fullmatch(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)",
                             statement, flags=re.S)
        if not match:
            fail("cannot read '%s'" % statement)
        cell, inst, conn_text = match.groups()
        conns = {}
        for pin, net in re.findall(r"\.(" + IDENT + r")\s*\(([^()]*)\)", conn_text):
            conns[pin.lstrip("\\")] = net.strip()
        instances.append((cell.lstrip("\\"), net_name(inst), conns))
    return net_name(name), ports, instances, assigns


def convert(verilog_text, cell_pins, port_map, subckt_name=None, source="?"):
    name, ports, instances, assigns = parse_module(verilog_text)
    subckt_name = subckt_name or name
    unknown = set(port_map) - set(ports)
    if unknown:
        fail("--port names no port of module %s: %s" % (name, ", ".join(sorted(unknown))))

    # Net names: ports take their SPICE name, internal nets keep theirs.
    rename = {p: port_map.get(p, p) for p in ports}
    tie = {}          # constant value -> tie net

    def tie_net(value):
        if value not in tie:
            tie[value] = "tie_hi" if value else "tie_lo"
        return tie[value]

    def spice_net(text):
        value = const_value(text)
        if value is not None:
            return tie_net(value)
        if not text.strip():
            return None
        net = net_name(text)
        return rename.get(net, net)

    # assign lhs = rhs joins two nets. An internal net merges into the other
    # side; a port driven by an internal net takes that net over. A port
    # driven by another port (or by a constant already tied elsewhere) needs a
    # driver of its own, so a buffer copies rhs onto it.
    alias = {}
    buffers = []
    for lhs, rhs in assigns:
        lhs_net = net_name(lhs)
        value = const_value(rhs)
        if lhs_net not in ports:
            alias[lhs_net] = spice_net(rhs)
        elif value is not None:
            if value in tie:
                buffers.append((tie[value], rename[lhs_net]))
            else:
                tie[value] = rename[lhs_net]
        elif net_name(rhs) in ports or net_name(rhs) in alias:
            buffers.append((spice_net(rhs), rename[lhs_net]))
        else:
            alias[net_name(rhs)] = rename[lhs_net]

    def resolve(net):
        seen = set()
        while net in alias and net not in seen:
            seen.add(net)
            net = alias[net]
        return net

    lines = []
    for cell, inst, conns in instances:
        if cell not in cell_pins:
            fail("cell %s of instance %s is not in the kit cell file" % (cell, inst))
        nodes = []
        for pin in cell_pins[cell]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            net = spice_net(conns[pin]) if pin in conns else None
            if net is None:
                net = "nc_%s_%s" % (inst, pin)
                print("verilog2spice: note: %s pin %s left open" % (inst, pin),
                      file=sys.stderr)
            nodes.append(resolve(net))
        extra = set(conns) - set(cell_pins[cell])
        if extra:
            fail("instance %s uses pins that %s lacks: %s"
                 % (inst, cell, ", ".join(sorted(extra))))
        lines.append("X%s %s %s" % (inst, " ".join(nodes), cell))

    for index, (src, dst) in enumerate(buffers):
        pins = cell_pins.get(BUF_CELL)
        if pins is None:
            fail("%s missing from the kit cell file" % BUF_CELL)
        nodes = [POWER_PINS.get(p) or {"A": resolve(src), "X": dst}[p] for p in pins]
        lines.append("Xassign_%d %s %s" % (index, " ".join(nodes), BUF_CELL))

    if tie:
        pins = cell_pins.get(TIE_CELL)
        if pins is None:
            fail("%s missing from the kit cell file" % TIE_CELL)
        hi = tie.get(1, "nc_tie_hi")
        lo = tie.get(0, "nc_tie_lo")
        nodes = [POWER_PINS.get(p) or {"HI": hi, "LO": lo}[p] for p in pins]
        lines.append("Xtie %s %s" % (" ".join(nodes), TIE_CELL))

    order = [port_map[p] for p in port_map] + [rename[p] for p in ports if p not in port_map]
    out = []
    out.append("* Generated by tools/verilog2spice.py from %s; do not edit." % source)
    out.append("* %d cell instances of sky130_fd_sc_hd; kit cells are not included here."
               % len(lines))
    out.append(".subckt %s %s VDD VSS" % (subckt_name, " ".join(order)))
    out.extend(lines)
    out.append(".ends %s" % subckt_name)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="Yosys gate netlist (write_verilog -noattr -noexpr)")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cells", required=True, help="kit cell SPICE file (.subckt lines)")
    parser.add_argument("--port", action="append", default=[], metavar="VERILOG=SPICE",
                        help="rename a port; the order of these sets the pin order")
    parser.add_argument("--name", help="subcircuit name (default: module name)")
    args = parser.parse_args()

    port_map = {}
    for item in args.port:
        if "=" not in item:
            fail("--port wants VERILOG=SPICE, got '%s'" % item)
        verilog_name, spice_name = item.split("=", 1)
        port_map[verilog_name] = spice_name

    with open(args.verilog) as verilog_file:
        text = verilog_file.read()
    result = convert(text, read_cell_pins(args.cells), port_map, args.name, args.verilog)
    with open(args.spice, "w") as spice_file:
        spice_file.write(result)


if __name__ == "__main__":
    main()
