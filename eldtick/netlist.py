"""SPICE netlist reading for the command benches: subcircuits, instance paths, kit cells."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD_SPICE = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

XHIGH = "sky130_fd_pr__res_xhigh_po"
XHIGH_TC2 = 2.7e-6
# the kit's drawn widths of res_high_po and res_xhigh_po, and their cell suffixes
POLY_RES_WIDTHS = {"0.35": "0p35", "0.69": "0p69", "1.41": "1p41", "2.85": "2p85", "5.73": "5p73"}


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_target(words):
    """Subcircuit name of an X line: the last word before the first parameter."""
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes:
        raise ValueError(f"X line with no subcircuit: {' '.join(words)}")
    return nodes[-1].lower()


def subcircuits(text):
    """{name: [instance lines]} for every .subckt in a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            if current in found:
                raise ValueError(f"subcircuit {current} defined twice")
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current].append(words)
    return found


def device_paths(text, top_lines, model):
    """Instance paths of every use of subcircuit `model` below the X lines in top_lines."""
    cells = subcircuits(text)
    model = model.lower()
    paths = []

    def walk(prefix, cell, depth):
        if depth > 20:
            raise ValueError(f"subcircuit nesting deeper than 20 at {prefix}")
        for words in cells[cell]:
            if not words[0].lower().startswith("x"):
                continue
            target = instance_target(words)
            path = f"{prefix}.{words[0].lower()}"
            if target == model:
                paths.append(path)
            elif target in cells:
                walk(path, target, depth + 1)

    for line in top_lines:
        words = line.split()
        target = instance_target(words)
        if target == model:
            paths.append(words[0].lower())
        elif target in cells:
            walk(words[0].lower(), target, 1)
        elif not target.startswith(("sky130_fd_pr__", "sky130_fd_sc_hd__")):
            raise ValueError(f"{words[0]}: subcircuit {target} is not in the netlist")
    return paths


def xhigh_restore(text, top_lines):
    """Circuit and control lines that give every res_xhigh_po body its kit TC back.

    ngspice ignores the TC of the kit card because the body is a voltage-dependent
    B source, so we alter tc1 and tc2 of each body by hand, with tc1 taken at the
    corner's sheet resistance.
    """
    # The kit's combined models draw the cell of each width that Magic extracts
    # (_0p35, _1p41, ...) as a wrapper around the plain resistor, instance x0.
    paths = device_paths(text, top_lines, XHIGH)
    for suffix in POLY_RES_WIDTHS.values():
        paths += [f"{path}.x0" for path in device_paths(text, top_lines, f"{XHIGH}_{suffix}")]
    if not paths:
        raise ValueError("no res_xhigh_po below the bench's instances")
    circuit = [
        "* xhigh sheet probe",
        "rxhigh_rsh xhigh_rsh 0 {sw_sky130_fd_pr__res_xhigh_po_rs}",
        "vxhigh_rsh xhigh_rsh 0 0",
    ]
    control = [
        "* xhigh TC restore",
        "let xhigh_tc1 = -1.47e-3 - 5e-7*@rxhigh_rsh[resistance]",
    ]
    for path in paths:
        control.append(f"alter @b.{path}.brbody[tc1] = $&xhigh_tc1")
        control.append(f"alter @b.{path}.brbody[tc2] = {XHIGH_TC2}")
    return circuit, control, len(paths)


def kit_cells(names, defined=()):
    """Text of the sky130_fd_sc_hd subcircuits named, less those already defined."""
    wanted = {name.lower() for name in names} - {name.lower() for name in defined}
    blocks = {}
    current = None
    with open(HD_SPICE) as handle:
        for raw in handle:
            words = raw.split()
            if words and words[0].lower() == ".subckt":
                name = words[1].lower()
                current = name if name in wanted else None
                if current:
                    blocks[current] = [raw]
            elif current:
                blocks[current].append(raw)
                if words and words[0].lower() == ".ends":
                    current = None
    missing = wanted - set(blocks)
    if missing:
        raise ValueError(f"kit cells not found: {', '.join(sorted(missing))}")
    return "".join("".join(blocks[name]) for name in sorted(blocks))


def inline_includes(text, base=ROOT, depth=0):
    """Replace `.include` lines of project files by their text, relative to the project root."""
    if depth > 5:
        raise ValueError("includes nested deeper than 5")
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            path = Path(match.group(1))
            path = path if path.is_absolute() else base / path
            if not path.exists():
                raise ValueError(f"include not found: {path}")
            out.append(f"* from {match.group(1)}")
            out.append(inline_includes(path.read_text(), base, depth + 1))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def cells_used(text):
    """Names of sky130_fd_sc_hd cells instantiated anywhere in a netlist."""
    used = set()
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower().startswith("x"):
            target = instance_target(words)
            if target.startswith("sky130_fd_sc_hd__"):
                used.add(target)
    return used


def defined_cells(text):
    return set(subcircuits(text))


def split_supply(text, subckt, supply="VDD"):
    """Give each instance in `subckt` its own 0 V source from `supply`, to read its current.

    Returns the new text and the names of the sources, one per instance.
    """
    out, sources, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == subckt.lower():
            inside = True
        elif inside and keyword == ".ends":
            inside = False
            for name in sources:
                out.append(f"v{name} {supply} {supply.lower()}_{name} 0")
        elif inside and keyword.startswith("x") and supply in words[1:]:
            name = f"split_{keyword}"
            sources.append(name)
            line = " ".join([words[0]] + [f"{supply.lower()}_{name}" if word == supply else word
                                           for word in words[1:]])
        out.append(line)
    if not sources:
        raise ValueError(f"no instance on {supply} in subcircuit {subckt}")
    return "\n".join(out) + "\n", [f"v{name}" for name in sources]


def add_to_subcircuit(text, subckt, line):
    """A netlist with one more element line at the end of subcircuit `subckt`."""
    out, inside, added = [], False, 0
    for old in text.splitlines():
        words = old.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == subckt.lower():
            inside = True
        elif inside and keyword == ".ends":
            inside = False
            out.append(line)
            added += 1
        out.append(old)
    if added != 1:
        raise ValueError(f"subcircuit {subckt} found {added} times")
    return "\n".join(out) + "\n"


def subcircuit_ports(text):
    """{name: [ports]} for every .subckt in a netlist."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            found[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return found


def flatten(text, top):
    """Leaf devices below subcircuit `top` as (path, model, nets, params).

    Paths join instance names with '.', nets below the top are 'path/net', and
    kit devices and kit cells are leaves.
    """
    cells = subcircuits(text)
    ports = subcircuit_ports(text)
    devices = []

    def walk(prefix, cell, mapping, depth):
        if depth > 20:
            raise ValueError(f"subcircuit nesting deeper than 20 at {prefix}")
        for words in cells[cell]:
            name = words[0].lower()
            if not name.startswith("x"):
                raise ValueError(f"{prefix}{name}: only X instances can be drawn")
            target = instance_target(words)
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            nets = [mapping.get(node, f"{prefix}{node}") for node in nodes]
            path = f"{prefix}{name}"
            if target in cells:
                if len(nets) != len(ports[target]):
                    raise ValueError(f"{path}: {len(nets)} nodes for {len(ports[target])} ports of {target}")
                walk(f"{path}.", target, dict(zip(ports[target], nets)), depth + 1)
            elif target.startswith(("sky130_fd_pr__", "sky130_fd_sc_hd__")):
                devices.append((path, target, nets, params))
            else:
                raise ValueError(f"{path}: subcircuit {target} is not in the netlist")

    top = top.lower()
    walk("", top, {port: port for port in ports[top]}, 0)
    return devices
