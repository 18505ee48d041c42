#!/usr/bin/env python3
"""Eldtick core layout: make gds."""

import json
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from eldtick import netlist  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
HD_GDS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
BLOCKS = ["mirror", "rref", "csw", "amp", "vco", "core"]
OUT = ROOT / "build" / "gds"

# layers
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5)}
PIN = {MET2: (69, 16), MET3: (70, 16)}

# rules, rounded up
GRID = 0.005
VIA1_PAD_X, VIA1_PAD = 0.26, 0.32   # via1 0.15, 0.055 across and 0.085 along
VIA2_PAD_X, VIA2_PAD_Y = 0.28, 0.37   # via2 0.2, met2 0.04 across and 0.085 along the stub
STUB = 0.14
TRACK = 0.4
TRACK_PITCH = 0.8
RING_PITCH = 1.4            # less coupling on the VCO's nodes, a few fF each
M4_STUB = 0.4
TRUNK = 0.3
TRUNK_PITCH = 0.9
M2_SPACE = 0.14
CHANNEL_MARGIN = 0.8
MIM_MARGIN = 1.8            # met3 1.34 from a MIM
VIA2_SHARE = 0.8
WELL_GAP = 1.4              # nwells of different nets 1.27 apart
TAP_GAP = 0.4               # guard taps 0.27 apart, p-tap 0.13 from nwell
RES_GAP = 0.9               # rpm and urpm 0.84 apart

SHIELDED = ("VREF", "VH")
LABELLED = ("VREF", "VH", "VCTL", "SW", "xvco.a1")
PORTS = ["VDD", "VSS", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5",
         "RST_N", "PH_CHG", "PH_SHR", "PH_DIS", "CKV"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# netlist

def read_core():
    text = "".join((ROOT / "spice" / f"{block}.spice").read_text() for block in BLOCKS)
    devices = {}
    for path, model, nets, params in netlist.flatten(text, "core"):
        devices[path] = (model.lower(), nets, params)
    return devices


def kind(model):
    if "fet" in model:
        return "mos"
    if "res_" in model:
        return "res"
    if "cap_mim" in model:
        return "mim"
    return "cell"


def device_key(model, params, bias=""):
    """One generated cell for each model and size."""
    if kind(model) == "mos":
        return (model, params["w"], params["l"])
    if kind(model) == "res":
        return (model, params["l"], bias)
    if kind(model) == "mim":
        return (model, params["w"], params["l"])
    return (model,)


# kit devices through Magic's generators

def generator_call(key):
    """Magic's generator and its arguments for one device size."""
    model = key[0]
    if kind(model) == "mos":
        return model, f"w {key[1]} l {key[2]} nf 1 guard 1 topc 0 botc 1 viagt 100"
    if kind(model) == "res":
        return model + "_0p35", f"l {key[1]} nx 1 guard 1 viagt 100" + (" n_guard 1" if key[2] == "nwell" else "")
    # A top-plate contact over 10 % of the plate keeps its fringe to the bottom plate
    # near 8 fF; a full contact gives 54 fF on C_SW.
    return model, f"w {key[1]} l {key[2]} ccov 10"


def generate(keys):
    """Run Magic once for every size not built yet; return {key: gds path}."""
    folder = OUT / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    files = {}
    for key in keys:
        model, args = generator_call(key)
        stem = model.replace("sky130_fd_pr__", "") + "_" + "_".join(args.split()[1::2])
        files[key] = folder / (stem.replace(".", "p") + ".gds")
    todo = [key for key in keys if not files[key].exists()]
    if todo:
        lines = []
        for key in todo:
            model, args = generator_call(key)
            lines += [f"load {files[key].stem}", "box 0 0 0 0",
                      f"magic::gencell sky130::{model} dev {args}",
                      "select top cell", f"gds write {files[key]}"]
        lines.append("quit -noprompt")
        script = folder / "gen.tcl"
        script.write_text("\n".join(lines) + "\n")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                       cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        missing = [str(files[key]) for key in todo if not files[key].exists()]
        if missing:
            raise SystemExit(f"Magic wrote no GDS for {', '.join(missing)}")
    return files


def device_cell(library, path):
    """The generated device cell of one GDS file, added to the library."""
    read = gdstk.read_gds(str(path))
    cells = [cell for cell in read.cells if cell.name.startswith("sky130_fd_pr__")]
    if len(cells) != 1:
        raise SystemExit(f"{path}: expected one device cell, found {len(cells)}")
    cell = cells[0]
    if cell.name not in [existing.name for existing in library.cells]:
        library.add(cell)
    return cell


def layer_boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


# terminals: (name, x, y, direction, layer) in the device cell's own frame

def mos_terminals(cell):
    metal = sorted(layer_boxes(cell, MET1), key=lambda b: b[3])
    guard = metal[-1]
    gate = metal[0]
    left, right = sorted(metal[1:-1], key=lambda b: b[0])
    centre = lambda b: (b[0] + b[2]) / 2
    return {
        "d": (centre(right), right[3] - VIA1_PAD / 2, "up", MET1),
        "g": (centre(gate), gate[3] - VIA1_PAD / 2, "down", MET1),
        "s": (centre(left), left[3] - VIA1_PAD / 2, "up", MET1),
        "b": (guard[0] + VIA1_PAD_X / 2, (guard[1] + guard[3]) / 2, "up", MET1),
    }


def res_terminals(cell):
    metal = sorted(layer_boxes(cell, MET1), key=lambda b: b[3])
    guard = metal[-1]
    bottom, top = metal[0], metal[1]
    return {
        "top": ((top[0] + top[2]) / 2, top[3] - VIA1_PAD / 2, "up", MET1),
        "bottom": ((bottom[0] + bottom[2]) / 2, bottom[1] + VIA1_PAD / 2, "down", MET1),
        "b": (guard[0] + VIA1_PAD_X / 2, (guard[1] + guard[3]) / 2, "up", MET1),
    }


def mim_terminals(cell):
    metal = sorted(layer_boxes(cell, MET4), key=lambda b: b[2] - b[0])
    strip, plate = metal[0], metal[-1]
    return {
        "top": ((plate[0] + plate[2]) / 2, plate[1], "down", MET4),
        "bottom": ((strip[0] + strip[2]) / 2, strip[1], "down", MET4),
    }


# placement plan, bottom row first

def plan(devices):
    """Rows of [path or dummy] in drawing order."""
    rows = []
    names = list(devices)

    def block(prefix):
        return [name for name in names if name.startswith(prefix + ".")]

    # vco: the a1 buffer, then the ring in order 3, 1, 2, so that only a3 runs the length
    vco = block("xvco")
    ring = [f"xvco.x{kind}{stage}" for stage in (3, 1, 2) for kind in ("q", "p", "n", "s")]
    rest = [name for name in vco if name not in ring and kind(devices[name][0]) != "mim"]
    buffer = ["xvco.xbn1", "xvco.xbn2", "xvco.xbp2", "xvco.xbp1"]
    rows.append(buffer + ring + [name for name in rest if name.startswith(("xvco.xb", "xvco.xi"))
                                 and name not in buffer])
    rows.append([name for name in rest if not name.startswith(("xvco.xb", "xvco.xi"))])

    # C_OUT, C_L and the bypass caps
    rows.append([f"xamp.xco_{unit}" for unit in range(1, 10)] + ["xvco.xcl"])

    # amp
    amp = [name for name in block("xamp") if kind(devices[name][0]) != "mim"]
    big = ["xamp.xmr", "xamp.xmd"]
    rows.append([name for name in amp if name not in big and not name.startswith(("xamp.xm1", "xamp.xm2"))])
    rows.append(big + ["xamp.xm1", "xamp.xm2"])

    # rref: trim switches under the grounded end, then the stripes in chain order
    rref = block("xrref")
    chain = [name for name in rref if kind(devices[name][0]) == "res"]
    rows.append([name for name in rref if name not in chain][::-1])
    rows.append(["dummy_res_high"] * 2 + chain + ["dummy_res_high"] * 2)

    # csw: drivers, then switches beside C_SW and C_H, under the mirror's IC leg
    csw = block("xcsw")
    switches = ["xcsw.xsc", "xcsw.xsd", "xcsw.xsda", "xcsw.xss", "xcsw.xsdb", "xcsw.xsx"]
    rows.append([name for name in csw if name not in switches and kind(devices[name][0]) == "mos"])
    rows.append(switches + ["xcsw.xcsw", "xcsw.xch"])

    # mirror: steering and cascodes next to csw, bias resistor, taps, then the main legs
    mirror = block("xmirror")
    rows.append(["xmirror.xsc", "xmirror.xsr", "xmirror.xsrp", "xmirror.xip", "xmirror.xin",
                 "xmirror.xc3", "xmirror.xc2", "xmirror.xc1"])
    stripes = [name for name in mirror if name.startswith("xmirror.xrb_")]
    rows.append(stripes + ["xmirror.xcg"])
    taps = [name for name in mirror if name.startswith(("xmirror.xtrunk", "xmirror.xtail", "xmirror.xrail",
                                                         "xmirror.xfold", "xmirror.xfloor", "xmirror.xreplica"))]
    for start in range(0, len(taps), 7):
        rows.append(taps[start:start + 7])

    # main legs common-centroid, ABC CBA, inside a ring of dummies
    rows.append(["dummy_unit"] * 8)
    for row in range(5):
        a, b, c = (f"xmirror.xm{leg}_{2 * row + 1}" for leg in (1, 2, 3))
        a2, b2, c2 = (f"xmirror.xm{leg}_{2 * row + 2}" for leg in (1, 2, 3))
        rows.append(["dummy_unit", a, b, c, c2, b2, a2, "dummy_unit"])
    rows.append(["dummy_unit"] * 8)

    placed = [name for row in rows for name in row if not name.startswith("dummy")]
    missing = sorted(set(names) - set(placed))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if missing or doubled:
        raise SystemExit(f"placement plan: missing {missing}, doubled {doubled}")
    return rows


DUMMIES = {
    "dummy_unit": ("sky130_fd_pr__pfet_01v8_lvt", ["VDD"] * 4, {"w": "5.8", "l": "20"}),
    "dummy_res_high": ("sky130_fd_pr__res_high_po", ["VSS"] * 3, {"l": "84.8"}),
}


class Layout:
    def __init__(self, devices, rows):
        self.devices = devices
        self.rows = rows
        self.library = gdstk.Library("eldtick", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("core")
        self.library.add(self.top)
        self.cells = {}
        self.met2 = []          # (x0, y0, x1, y1, net) for the riser search
        self.stubs = defaultdict(list)      # net -> [(channel, x)]
        self.pins = []          # (net, x, y, direction, layer, row)
        self.counts = defaultdict(int)

    # devices

    def load_cells(self):
        keys = {}
        for row in self.rows:
            for name in row:
                model, nets, params = self.device(name)
                if kind(model) != "cell":
                    keys[name] = device_key(model, params, "nwell" if kind(model) == "res" and nets[2] == "VDD" else "")
        files = generate(sorted(set(keys.values())))
        for name, key in keys.items():
            self.cells[name] = device_cell(self.library, files[key])
        hd = gdstk.read_gds(str(HD_GDS))
        for cell in hd.cells:
            if cell.name in ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
                self.library.add(cell)
                self.cells[cell.name] = cell

    def device(self, name):
        if name.startswith("dummy"):
            return DUMMIES[name]
        return self.devices[name]

    def footprint(self, name):
        model, nets, params = self.device(name)
        if kind(model) == "cell":
            return (-0.46 - 0.19, -0.19, 1.38 + 0.19, 2.91)
        return outline(self.cells[name])

    def terminals(self, name):
        """(net, x, y, direction, layer, role) in the device cell's frame."""
        model, nets, params = self.device(name)
        cell = self.cells.get(name)
        if kind(model) == "mos":
            found = mos_terminals(cell)
            roles = ["d", "g", "s", "b"]
        elif kind(model) == "res":
            found = res_terminals(cell)
            roles = ["top", "bottom", "b"]
        elif kind(model) == "mim":
            found = mim_terminals(cell)
            roles = ["top", "bottom"]
        else:
            # buf_1 pins A VGND VNB VPB VPWR X; the tap cell beside it ties the wells
            found = {"a": (0.275, 1.17, "down", LI), "vgnd": (0.69, 0.0, "down", MET1),
                     "vpwr": (0.69, 2.72, "up", MET1), "x": (1.14, 1.87, "up", LI)}
            nets = [nets[0], nets[1], nets[4], nets[5]]
            roles = ["a", "vgnd", "vpwr", "x"]
        if len(found) != len(roles):
            raise SystemExit(f"{name}: terminals {sorted(found)}")
        return [(net,) + found[role] + (role,) for net, role in zip(nets, roles)]

    def place(self, margin):
        """Devices left to right in each row, bottoms aligned; resistor stripes alternate."""
        self.row_pins = []
        self.row_spans = []
        for row in self.rows:
            x = margin
            pins = []
            shapes = []
            flip = False
            for name in row:
                x0, y0, x1, y1 = self.footprint(name)
                model = self.device(name)[0]
                gap = self.gap(name, row[row.index(name) + 1] if row.index(name) + 1 < len(row) else None)
                this_flip = flip and kind(model) == "res"
                if kind(model) == "res":
                    flip = not flip
                origin_x = snap(x - x0)
                origin_y = snap(y1 if this_flip else -y0)
                shapes.append((name, origin_x, origin_y, this_flip, y1 - y0))
                for net, px, py, direction, layer, role in self.terminals(name):
                    if this_flip:
                        py = -py
                        direction = "down" if direction == "up" else "up"
                    pins.append((net, origin_x + px, origin_y + py, direction, layer, name, role))
                x = origin_x + x1 + gap
                self.counts[name.split(".")[0] if "." in name else "dummies"] += 1
            self.row_pins.append(pins)
            self.row_spans.append((shapes, max(shape[4] for shape in shapes), x))

    def well(self, name):
        """Body net of a device drawn in its own nwell, or None."""
        model, nets, params = self.device(name)
        if kind(model) == "mos" and "pfet" in model:
            return nets[3]
        if kind(model) == "res" and nets[2] == "VDD":
            return "VDD"
        return None

    def gap(self, left, right):
        """Space between neighbours in a row."""
        if right is None:
            return WELL_GAP
        kinds = {kind(self.device(left)[0]), kind(self.device(right)[0])}
        if kinds & {"mim", "cell"}:
            return WELL_GAP
        wells = self.well(left), self.well(right)
        if kinds == {"res"} and wells == (None, None):
            return RES_GAP
        if wells[0] and wells[1]:
            return WELL_GAP
        return TAP_GAP

    def channel_nets(self, index, direction):
        nets = []
        for net, x, y, pin_direction, layer, name, role in self.row_pins[index]:
            if pin_direction == direction and net not in nets and net not in self.jumped:
                nets.append(net)
        tracks = []
        for net in nets:
            if net in SHIELDED:
                tracks += [("VSS", net), (net, None), ("VSS", net)]
            else:
                tracks.append((net, None))
        return tracks

    def find_jumpers(self):
        """Resistor stripes joined head to head in metal, not through a channel."""
        self.jumped = set()
        self.jumpers = []
        total = defaultdict(int)
        for pins in self.row_pins:
            for pin in pins:
                total[pin[0]] += 1
        for index, pins in enumerate(self.row_pins):
            by_net = defaultdict(list)
            for pin in pins:
                by_net[pin[0]].append(pin)
            for net, found in by_net.items():
                heads = [pin for pin in found if pin[6] in ("top", "bottom")
                         and kind(self.device(pin[5])[0]) == "res"]
                if len(heads) == 2 and heads[0][3] == heads[1][3] and net not in ("VSS", "VDD"):
                    self.jumpers.append((index, heads[0], heads[1]))
                    if total[net] == 2:
                        self.jumped.add(net)

    def stack(self):
        """y of every row and channel track."""
        y = 0.0
        self.row_y = []
        self.tracks = []        # [net, y, row, direction, shielded net]
        for index in range(len(self.rows)):
            near = MIM_MARGIN if any(kind(self.device(name)[0]) == "mim" for name in self.rows[index]) \
                else CHANNEL_MARGIN
            pitch = RING_PITCH if all(name.startswith("xvco.") for name in self.rows[index]) else TRACK_PITCH
            down = self.channel_nets(index, "down")
            y += CHANNEL_MARGIN
            for slot, (net, shield) in enumerate(reversed(down)):
                self.tracks.append([net, snap(y + slot * pitch), index, "down", shield])
            y += max(len(down) - 1, 0) * pitch + near
            self.row_y.append(snap(y))
            y += self.row_spans[index][1]
            up = self.channel_nets(index, "up")
            y += near
            for slot, (net, shield) in enumerate(up):
                self.tracks.append([net, snap(y + slot * pitch), index, "up", shield])
            y += max(len(up) - 1, 0) * pitch + CHANNEL_MARGIN
        self.height = y

    def track_y(self, net, index, direction):
        for track in self.tracks:
            if track[0] == net and track[2] == index and track[3] == direction:
                return track[1]
        raise KeyError((net, index, direction))

    # drawing

    def draw_devices(self):
        for index, (shapes, height, width) in enumerate(self.row_spans):
            base = self.row_y[index]
            for name, origin_x, origin_y, flip, size in shapes:
                model = self.device(name)[0]
                if kind(model) == "cell":
                    tap = self.cells["sky130_fd_sc_hd__tapvpwrvgnd_1"]
                    self.top.add(gdstk.Reference(tap, (origin_x - 0.46, base + origin_y)))
                    self.top.add(gdstk.Reference(self.cells[model], (origin_x, base + origin_y)))
                else:
                    self.top.add(gdstk.Reference(self.cells[name], (origin_x, base + origin_y), x_reflection=flip))

    def pin_xy(self, pin, index):
        return pin[1], self.row_y[index] + pin[2]

    def via_stack(self, x, y, layer, net):
        """From a device terminal up to met2."""
        if layer == LI:
            box(self.top, MCON, x, y, 0.17, 0.17)
        box(self.top, MET1, x, y, VIA1_PAD_X, VIA1_PAD)
        box(self.top, VIA1, x, y, 0.15, 0.15)
        self.add_met2(x - VIA1_PAD_X / 2, y - VIA1_PAD / 2, x + VIA1_PAD_X / 2, y + VIA1_PAD / 2, net)

    def add_met2(self, x0, y0, x1, y1, net):
        rect(self.top, MET2, x0, y0, x1, y1)
        self.met2.append((x0, y0, x1, y1, net))

    def via2(self, x, y, net):
        """One via2 onto a track; stubs of one net that land close share it through a met2 bar."""
        points = self.track_points[(net, round(y, 3))]
        near = [other for other in points if abs(other - x) < VIA2_SHARE]
        if near:
            self.add_met2(min(near[0], x) - VIA2_PAD_X / 2, y - VIA2_PAD_Y / 2,
                          max(near[0], x) + VIA2_PAD_X / 2, y + VIA2_PAD_Y / 2, net)
            return
        self.add_met2(x - VIA2_PAD_X / 2, y - VIA2_PAD_Y / 2, x + VIA2_PAD_X / 2, y + VIA2_PAD_Y / 2, net)
        box(self.top, VIA2, x, y, 0.2, 0.2)
        points.append(x)

    def draw_stubs(self):
        self.track_points = defaultdict(list)
        for index, pins in enumerate(self.row_pins):
            for pin in pins:
                net, direction, layer = pin[0], pin[3], pin[4]
                if net in self.jumped:
                    continue
                x, y = self.pin_xy(pin, index)
                track = self.track_y(net, index, direction)
                if layer == MET4:
                    self.add_m4_stub(x, y, track, net)
                    continue
                self.via_stack(x, y, layer, net)
                low, high = sorted((y, track))
                self.add_met2(x - STUB / 2, low, x + STUB / 2, high, net)
                self.via2(x, track, net)

    def add_m4_stub(self, x, y, track, net):
        rect(self.top, MET4, x - M4_STUB / 2, track - M4_STUB / 2, x + M4_STUB / 2, y + 0.5)
        box(self.top, VIA3, x, track, 0.2, 0.2)
        self.track_points[(net, round(track, 3))].append(x)

    def draw_jumpers(self):
        for index, first, second in self.jumpers:
            (x0, y0), (x1, y1) = self.pin_xy(first, index), self.pin_xy(second, index)
            net = first[0]
            if net in self.jumped:
                self.via_stack(x0, y0, MET1, net)
                self.via_stack(x1, y1, MET1, net)
            level = min(y0, y1) if first[3] == "up" else max(y0, y1)
            self.add_met2(x0 - STUB / 2, min(y0, level) - STUB / 2, x0 + STUB / 2, max(y0, level) + STUB / 2, net)
            self.add_met2(x1 - STUB / 2, min(y1, level) - STUB / 2, x1 + STUB / 2, max(y1, level) + STUB / 2, net)
            self.add_met2(min(x0, x1), level - STUB / 2, max(x0, x1), level + STUB / 2, net)

    def trunk_nets(self):
        """Ports, supplies and the shielded nets run on trunks at the left edge."""
        order = []
        for net in PORTS:
            if net in SHIELDED:
                continue
            order.append(net)
        for net in SHIELDED:
            order += ["VSS", net, "VSS"]
        return order

    def draw_trunks(self, order):
        self.trunk_x = defaultdict(list)
        for slot, net in enumerate(order):
            self.trunk_x[net].append(TRUNK_PITCH * (slot + 1))
        for net, xs in self.trunk_x.items():
            ys = [track[1] for track in self.tracks if track[0] == net]
            if not ys:
                raise SystemExit(f"trunk {net} has no track")
            for x in xs:
                self.add_met2(x - TRUNK / 2, min(ys) - VIA2_PAD_Y, x + TRUNK / 2, max(ys) + VIA2_PAD_Y, net)
                for y in ys:
                    self.via2(x, y, net)

    def draw_risers(self):
        """Nets on more than one track and no trunk: met2 risers at the nearest free column."""
        by_net = defaultdict(list)
        for track in self.tracks:
            by_net[track[0]].append(track[1])
        self.riser_count = 0
        for net, ys in sorted(by_net.items()):
            if net in self.trunk_x:
                continue
            ys = sorted(set(ys))
            for low, high in zip(ys, ys[1:]):
                points = self.track_points[(net, round(low, 3))] + self.track_points[(net, round(high, 3))]
                target = sum(points) / len(points)
                x = self.free_column(low, high, target, net)
                self.add_met2(x - STUB / 2, low, x + STUB / 2, high, net)
                self.via2(x, low, net)
                self.via2(x, high, net)
                self.riser_count += 1

    def free_column(self, low, high, target, net):
        keep = VIA2_PAD_X / 2 + M2_SPACE
        blocked = sorted((x0 - keep, x1 + keep) for x0, y0, x1, y1, other in self.met2
                         if other != net and y1 > low - VIA2_PAD_Y / 2 - M2_SPACE and y0 < high + VIA2_PAD_Y / 2 + M2_SPACE)
        left = self.device_left
        candidates = []
        edge = left
        for x0, x1 in blocked + [(self.width, self.width)]:
            if x0 > edge:
                candidates.append((edge, x0))
            edge = max(edge, x1)
        best = None
        for x0, x1 in candidates:
            x = min(max(target, x0), x1)
            if x1 - x0 >= 0.02 and (best is None or abs(x - target) < abs(best - target)):
                best = x
        if best is None:
            raise SystemExit(f"no free column for {net}")
        return snap(best)

    def draw_tracks(self):
        spans = {}
        for net, y, index, direction, shield in self.tracks:
            points = self.track_points.get((net, round(y, 3)), [])
            if net in self.trunk_x:
                points = points + self.trunk_x[net]
            spans[(net, index, direction)] = (min(points), max(points)) if points else None
        for net, y, index, direction, shield in self.tracks:
            points = list(self.track_points.get((net, round(y, 3)), []))
            if net in self.trunk_x:
                points += self.trunk_x[net]
            if shield:
                points += list(spans[(shield, index, direction)])
            if not points:
                raise SystemExit(f"track {net} in row {index} has no connection")
            x0, x1 = min(points) - TRACK / 2, max(points) + TRACK / 2
            if x1 - x0 < 2 * TRACK:
                x0, x1 = (x0 + x1) / 2 - TRACK, (x0 + x1) / 2 + TRACK
            rect(self.top, MET3, x0, y - TRACK / 2, x1, y + TRACK / 2)

    def draw_labels(self):
        for net in PORTS:
            x = self.trunk_x[net][0]
            y = max(track[1] for track in self.tracks if track[0] == net)
            self.label(net, x, y, MET2)
        for net in LABELLED:
            if net in self.trunk_x:
                x = self.trunk_x[net][0]
                y = max(track[1] for track in self.tracks if track[0] == net)
                self.label(net, x, y, MET2)
                continue
            track = next(track for track in self.tracks if track[0] == net)
            x = min(self.track_points[(net, round(track[1], 3))])
            self.label(net.replace(".", "_"), x, track[1], MET3)

    def label(self, text, x, y, layer):
        size = TRUNK if layer == MET2 else TRACK
        box(self.top, PIN[layer], x, y, size, size)
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def build(self):
        self.load_cells()
        order = self.trunk_nets()
        self.device_left = TRUNK_PITCH * (len(order) + 1) + 1.0
        self.place(self.device_left)
        self.width = max(span[2] for span in self.row_spans) + 1.0
        self.find_jumpers()
        self.stack()
        self.draw_devices()
        self.draw_jumpers()
        self.draw_stubs()
        self.draw_trunks(order)
        self.draw_risers()
        self.draw_tracks()
        self.draw_labels()


def main():
    devices = read_core()
    layout = Layout(devices, plan(devices))
    layout.build()
    OUT.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(OUT / "core.gds"))
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(layout.rows)} rows, {layout.riser_count} risers")
    for block, count in sorted(layout.counts.items()):
        print(f"  {block:10s} {count:4d} devices")
    blocks = {}
    for index, (shapes, height, width) in enumerate(layout.row_spans):
        for name, origin_x, origin_y, flip, size in shapes:
            block = name.split(".")[0] if "." in name else "dummies"
            x0, y0, x1, y1 = layout.footprint(name)
            bottom = layout.row_y[index]
            entry = blocks.setdefault(block, [1e9, 1e9, -1e9, -1e9])
            entry[:] = [min(entry[0], origin_x + x0), min(entry[1], bottom),
                        max(entry[2], origin_x + x1), max(entry[3], bottom + size)]
    (OUT / "core.blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")


if __name__ == "__main__":
    main()
