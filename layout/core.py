#!/usr/bin/env python3
"""Eldtick core layout: make gds."""

import json
import math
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
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
NWELL, TAP, LICON = (64, 20), (65, 44), (66, 44)
NSDM, PSDM = (93, 44), (94, 20)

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
        return (model, params["w"], params["l"]) + ((bias,) if bias else ())
    if kind(model) == "res":
        return (model, params["l"], bias, params.get("w", "0.35"))
    if kind(model) == "mim":
        return (model, params["w"], params["l"])
    return (model,)


# kit devices through Magic's generators

def generator_call(key):
    """Magic's generator and its arguments for one device size."""
    model = key[0]
    if kind(model) == "mos" and key[3:] == ("bare",):
        # A minimum gate contact instead of one along the whole gate takes about
        # 0.25 fF off each ring node per long gate.
        return model, f"w {key[1]} l {key[2]} nf 1 guard 0 topc 0 botc 1 polycov 10 viagate 10"
    if kind(model) == "mos":
        return model, f"w {key[1]} l {key[2]} nf 1 guard 1 topc 0 botc 1 viagt 100"
    if kind(model) == "res":
        if key[3] not in netlist.POLY_RES_WIDTHS:
            raise SystemExit(f"{model} w={key[3]}: the kit draws only w = {', '.join(netlist.POLY_RES_WIDTHS)}")
        return f"{model}_{netlist.POLY_RES_WIDTHS[key[3]]}", f"l {key[1]} nx 1 guard 1 viagt 100" + (" n_guard 1" if key[2] == "nwell" else "")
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
    # The top plate's contact lies over the plate and the bottom plate's strip beside it
    # on the right. On a small cap the two are about as wide, so width can't tell them.
    metal = sorted(layer_boxes(cell, MET4), key=lambda b: b[0] + b[2])
    if len(metal) != 2:
        raise SystemExit(f"{cell.name}: {len(metal)} met4 shapes, expected the plate contact and the strip")
    plate, strip = metal
    return {
        "top": ((plate[0] + plate[2]) / 2, plate[1], "down", MET4),
        "bottom": ((strip[0] + strip[2]) / 2, strip[1], "down", MET4),
    }


# groups drawn tight: li1 and met1 inside, no guard rings of their own

RING_GROUP = "xvco.ring"
RING_COLUMNS = [
    # PMOS and NMOS left to right, and the side they align to
    (["xp2"], ["xn2"], "right"),
    (["xp3"], ["xn3"], "right"),
    (["xp1"], ["xn1"], "left"),
    (["xbp1", "xbp2"], ["xbn1", "xbn2"], "right"),
    (["xip2"], ["xin2"], "right"),
    (["xip3"], ["xin3"], "right"),
    (["xlr1", "xlp1", "xlp2", "xlr2"], ["xln1", "xln2"], "centre"),
]
# The long starving devices get their own rows, above the PMOS and below the NMOS,
# so that the inverters sit close together and the ring nodes stay short.
RING_STARVE = {"q": ["xq2", "xq3", "xq1"], "s": ["xs2", "xs3", "xs1"]}
RING_BUFFER = "xvco.xbuf"

# csw drivers and switches: the driver nets run on li1, SW, VH and IC leave downward
CSW_GROUP = "xcsw.group"
CSW_COLUMNS = [
    (["xix.xp"], ["xix.xn"], "left"),
    (["xic1.xp"], ["xic1.xn"], "left"),
    (["xnd.xpa", "xnd.xpb"], ["xnd.xna", "xnd.xnb"], "left"),
    ([], ["xsd"], "left"),
    (["xis.xp"], ["xis.xn"], "left"),
    (["xic2.xp"], ["xic2.xn"], "left"),
    ([], ["xsc"], "left"),
    (["xns.xpa", "xns.xpb", "xns.xpc"], ["xns.xna", "xns.xnb", "xns.xnc"], "left"),
    ([], ["xss"], "left"),
    (["xisb.xp"], ["xisb.xn"], "left"),
    ([], ["xsda", "xsdb"], "left"),
    (["xnx.xpa", "xnx.xpb"], ["xnx.xna", "xnx.xnb"], "left"),
    ([], ["xsx"], "left"),
]

# Mirrored, the ring group puts its shifter and CKV buffer next to the trunks.
GROUPS = {
    RING_GROUP: {"cell": "vco_ring", "prefix": "xvco", "columns": RING_COLUMNS, "starve": RING_STARVE,
                 "buffer": RING_BUFFER, "mirror": True},
    CSW_GROUP: {"cell": "csw_group", "prefix": "xcsw", "columns": CSW_COLUMNS, "starve": {},
                "buffer": None, "mirror": False},
}

# rows top to bottom, and the track zones between them
RING_ROWS = ["q", "p", "n", "s"]
RING_ZONES = [("q", "p"), ("p", "n"), ("n", "s")]
ROW_UP = {"q": True, "p": True, "n": False, "s": False}      # rails above or below
ROW_FLIP = {"q": True, "p": False, "n": True, "s": False}    # gate contacts up when flipped

TAP_WIDTH = 0.17
IMPLANT = 0.125             # select implant around a tap
WELL_EDGE = 0.18            # nwell around an n-tap
WELL_SPACE = 1.3
TAP_CLEAR = 0.3             # device outline to tap strip
DEVICE_GAP = 0.4            # lvtn 0.38 apart
LICON_PITCH = 0.51
LI_PITCH = 0.5
TRACK_CLEAR = 0.3           # li1 track to a device outline
LI_SPAN = 0.6               # li1 segments sharing a track
STUB_WIDTH = 0.14
M1_SPACE = 0.14
LANDING_X, LANDING_Y = 0.23, 0.29
CONFLICT = 0.4


def group_members(name):
    if name not in GROUPS:
        return [name]
    spec = GROUPS[name]
    names = [name for pmos, nmos, align in spec["columns"] for name in pmos + nmos]
    names += [name for row in spec["starve"].values() for name in row]
    members = [f"{spec['prefix']}.{name}" for name in names]
    return members + ([spec["buffer"]] if spec["buffer"] else [])


GROUP_MEMBERS = {member for name in GROUPS for member in group_members(name)}


def bare_boxes(cell):
    """Outline without the well, and the (li, met1) boxes of the left and right diffusion and the gate."""
    shapes = [polygon.bounding_box() for polygon in cell.polygons
              if (polygon.layer, polygon.datatype) not in (NWELL, (235, 4))]
    outline = (min(b[0][0] for b in shapes), min(b[0][1] for b in shapes),
               max(b[1][0] for b in shapes), max(b[1][1] for b in shapes))
    found = {}
    for layer in (LI, MET1):
        boxes = sorted(layer_boxes(cell, layer), key=lambda b: b[1])
        if len(boxes) != 3:
            raise SystemExit(f"{cell.name}: {len(boxes)} boxes on {layer}")
        left, right = sorted(boxes[1:], key=lambda b: b[0])
        for role, found_box in (("gate", boxes[0]), ("left", left), ("right", right)):
            found.setdefault(role, []).append(found_box)
    return outline, {role: tuple(pair) for role, pair in found.items()}


def moved(shape, x, y, flip):
    """Box of a cell placed at (x, y), mirrored in y when flipped."""
    x0, y0, x1, y1 = shape
    if flip:
        return (x + x0, y - y1, x + x1, y - y0)
    return (x + x0, y + y0, x + x1, y + y1)


class Group:
    """Devices drawn in their own frame, as the ring group: ring, buffers, level shifter and CKV buffer.

    From the top: starving PMOS with their gates up, the other PMOS with their
    gates down, the NMOS mirrored with their gates up and the starving NMOS with
    their gates down. Local nets run on li1 tracks in the zones between rows.
    """

    def __init__(self, layout, name):
        self.layout = layout
        self.spec = GROUPS[name]
        self.members = group_members(name)
        self.cell = gdstk.Cell(self.spec["cell"])
        self.pins = []
        self.labels = {}
        self.outside = self.outside_nets()
        self.place_columns()
        if self.spec["starve"]:
            self.place_starve()
        for row in RING_ROWS:
            self.orient(self.rows[row])
        self.zone = self.zone_pins()
        self.assign_tracks()
        self.stack()
        self.draw()
        if self.spec["mirror"]:
            self.mirror()

    def outside_nets(self):
        nets = set(PORTS)
        for name, (model, device_nets, params) in self.layout.devices.items():
            if name not in self.members:
                nets.update(device_nets)
        return nets

    def device(self, name):
        model, nets, params = self.layout.devices[name]
        outline, boxes = bare_boxes(self.layout.cells[name])
        return {"name": name, "model": model, "drain": nets[0], "gate": nets[1], "source": nets[2],
                "body": nets[3], "outline": outline, "boxes": boxes, "cell": self.layout.cells[name]}

    # x placement

    def place_columns(self):
        self.rows = {row: [] for row in RING_ROWS}
        self.regions = []
        x = WELL_EDGE
        well = None
        prefix = self.spec["prefix"]
        for pmos, nmos, align in self.spec["columns"]:
            pmos = [self.device(f"{prefix}.{name}") for name in pmos]
            nmos = [self.device(f"{prefix}.{name}") for name in nmos]
            body = pmos[0]["body"] if pmos else well
            if body != well:
                if well is not None:
                    self.regions[-1][2] = x - DEVICE_GAP + TAP_CLEAR + TAP_WIDTH
                    x = self.regions[-1][2] + 2 * WELL_EDGE + WELL_SPACE
                self.regions.append([body, x, None])
                x += TAP_WIDTH + TAP_CLEAR
                well = body
            widths = {side: self.width(devices) for side, devices in (("p", pmos), ("n", nmos))}
            width = max(widths.values())
            for side, devices in (("p", pmos), ("n", nmos)):
                shift = {"left": 0, "right": width - widths[side], "centre": (width - widths[side]) / 2}[align]
                self.line_up(devices, x + shift, side)
            x += width + DEVICE_GAP
        self.regions[-1][2] = x - DEVICE_GAP + TAP_CLEAR + TAP_WIDTH
        self.right = self.regions[-1][2]

    def width(self, devices):
        return sum(d["outline"][2] - d["outline"][0] for d in devices) + DEVICE_GAP * (len(devices) - 1)

    def line_up(self, devices, x, row):
        for device in devices:
            device["x"] = snap(x - device["outline"][0])
            x += device["outline"][2] - device["outline"][0] + DEVICE_GAP
            self.rows[row].append(device)

    def place_starve(self):
        """Starving rows end where the inverters they feed end, and the group widens to the left if needed."""
        starve = {row: [self.device(f"{self.spec['prefix']}.{name}") for name in names]
                  for row, names in self.spec["starve"].items()}
        nets = {device[role] for devices in starve.values() for device in devices for role in ("drain", "source")}
        fed = [device for row in ("p", "n") for device in self.rows[row]
               if {device["drain"], device["source"]} & (nets - self.outside)]
        start = min(device["x"] + device["outline"][0] for device in fed)
        end = max(device["x"] + device["outline"][2] for device in fed)
        shift = snap(max(0.0, max(self.width(devices) for devices in starve.values()) - (end - start)))
        for row in ("p", "n"):
            for device in self.rows[row]:
                device["x"] = snap(device["x"] + shift)
        for region in self.regions:
            region[2] = snap(region[2] + shift)
            if region is not self.regions[0]:
                region[1] = snap(region[1] + shift)
        self.right = self.regions[-1][2]
        for row, devices in starve.items():
            self.line_up(devices, end + shift - self.width(devices), row)

    def orient(self, row):
        """Diffusion nets left and right: shared with a neighbour where they can be, else toward their other devices."""
        centres = defaultdict(list)
        for devices in self.rows.values():
            for device in devices:
                for role in ("drain", "gate", "source"):
                    centres[device[role]].append((device["name"], device["x"]))
        previous = None
        for index, device in enumerate(row):
            following = set()
            if index + 1 < len(row):
                following = {row[index + 1]["drain"], row[index + 1]["source"]}
            options = [(device["source"], device["drain"]), (device["drain"], device["source"])]

            def pull(net):
                others = [x for name, x in centres[net] if name != device["name"]]
                return sum(others) / len(others) - device["x"] if others and net not in self.outside else 0.0

            device["left"], device["right"] = max(
                options, key=lambda option: (2 * (option[0] == previous) + (option[1] in following),
                                             pull(option[1]) - pull(option[0])))
            previous = device["right"]

    # local tracks

    def zone_of(self, row, net):
        """Index in RING_ZONES of the zone where a local net of a row is picked up."""
        for index, (upper, lower) in enumerate(RING_ZONES):
            if row in (upper, lower):
                other = lower if row == upper else upper
                if any(net in (d["drain"], d["gate"], d["source"]) for d in self.rows[other]):
                    return index
        raise SystemExit(f"{self.spec['cell']}: {net} in row {row} has no partner row")

    def zone_pins(self):
        """(net, x, row, device, role, zone) of every local terminal that reaches a track."""
        pins = []
        uses = defaultdict(int)
        gate_rows = defaultdict(set)
        for row, devices in self.rows.items():
            for device in devices:
                gate_rows[device["gate"]].add(row)
                for role in ("drain", "gate", "source"):
                    uses[device[role]] += 1
        # An outside net on gates of both middle rows joins them on li1 and leaves once, upward.
        self.joined = {net for net, rows in gate_rows.items()
                       if net in self.outside and net not in ("VDD", "VSS") and {"p", "n"} <= rows}
        for row in RING_ROWS:
            devices = self.rows[row]
            for index, device in enumerate(devices):
                device["bar"] = set()
                gate = device["boxes"]["gate"][1]
                if device["gate"] not in self.outside or device["gate"] in self.joined:
                    pins.append((device["gate"], device["x"] + (gate[0] + gate[2]) / 2, row, device, "gate",
                                 self.zone_of(row, device["gate"])))
                for role in ("left", "right"):
                    net = device[role]
                    neighbour = devices[index - 1] if role == "left" and index else \
                        devices[index + 1] if role == "right" and index + 1 < len(devices) else None
                    if net in self.outside:
                        continue
                    if neighbour and neighbour["right" if role == "left" else "left"] == net:
                        device["bar"].add(role)
                        # a shared diffusion with other terminals too takes one stub, on the left device
                        if role == "left" or uses[net] <= 2:
                            continue
                    pins.append((net, self.stub_x(device, role)[2], row, device, role, self.zone_of(row, net)))
        return pins

    def stub_x(self, device, role):
        """Left, right and centre of a diffusion's met1 stub, clear of the gate's met1."""
        pad = device["boxes"][role][1]
        gate = device["boxes"]["gate"][1]
        if role == "right":
            left = max(pad[2] - STUB_WIDTH, gate[2] + M1_SPACE)
            right = left + STUB_WIDTH
        else:
            right = min(pad[0] + STUB_WIDTH, gate[0] - M1_SPACE)
            left = right - STUB_WIDTH
        return device["x"] + left, device["x"] + right, device["x"] + (left + right) / 2

    def assign_tracks(self):
        """Tracks of each zone, numbered from the top; a net on the upper row's side of a crossing goes higher."""
        spans = {}
        zone_of_net = {}
        for net, x, row, device, role, zone in self.zone:
            if zone_of_net.setdefault(net, zone) != zone:
                raise SystemExit(f"{self.spec['cell']}: {net} in two zones")
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        above = defaultdict(set)
        for net, x, row, device, role, zone in self.zone:
            for other, other_x, other_row, other_device, other_role, other_zone in self.zone:
                if zone == other_zone and row == RING_ZONES[zone][0] and other_row == RING_ZONES[zone][1] \
                        and other != net and abs(x - other_x) < CONFLICT:
                    above[other].add(net)
        self.track_of = {}
        self.track_count = [0] * len(RING_ZONES)
        for zone in range(len(RING_ZONES)):
            left = {net for net in spans if zone_of_net[net] == zone}
            while left:
                ready = sorted((net for net in left if above[net] <= set(self.track_of)), key=lambda net: spans[net])
                if not ready:
                    raise SystemExit(f"{self.spec['cell']}: crossing stubs on {sorted(left)}")
                end = None
                for net in ready:
                    if end is None or spans[net][0] - end >= LI_SPAN:
                        self.track_of[net] = self.track_count[zone]
                        end = spans[net][1]
                left -= set(self.track_of)
                self.track_count[zone] += 1
        self.spans = spans
        self.zone_of_net = zone_of_net

    # y placement

    def stack(self):
        """Rows and zones from the bottom up. The NMOS line up their tops, the other rows their bottoms."""
        y = IMPLANT
        self.bottom = y
        y += TAP_WIDTH + TAP_CLEAR
        self.track_y = {}
        self.row_edges = {}
        for row in reversed(RING_ROWS):
            devices = self.rows[row]
            flip = ROW_FLIP[row]
            # a flipped device spans y - outline[3] to y - outline[1]
            heights = [d["outline"][3] - d["outline"][1] for d in devices]
            tallest = max(heights, default=0.0)
            for device in devices:
                device["flip"] = flip
                if row == "n":
                    device["y"] = snap(y + tallest + device["outline"][1])     # tops in line
                elif flip:
                    device["y"] = snap(y + device["outline"][3])
                else:
                    device["y"] = snap(y - device["outline"][1])
            self.row_edges[row] = (y, y + tallest)
            y += tallest
            zone = [index for index, (upper, lower) in enumerate(RING_ZONES) if lower == row]
            if not zone:
                continue
            count = self.track_count[zone[0]]
            if not count:
                y += DEVICE_GAP
                continue
            lowest = y + TRACK_CLEAR
            for net, track in self.track_of.items():
                if self.zone_of_net[net] == zone[0]:
                    self.track_y[net] = snap(lowest + (count - 1 - track) * LI_PITCH)
            y = lowest + (count - 1) * LI_PITCH + TRACK_CLEAR
        self.top = snap(y + TAP_CLEAR)

    # drawing

    def box(self, device, role, layer):
        found = device["boxes"][role][0 if layer == LI else 1]
        return moved(found, device["x"], device["y"], device["flip"])

    def draw(self):
        cell = self.cell
        for row in RING_ROWS:
            for device in self.rows[row]:
                cell.add(gdstk.Reference(device["cell"], (device["x"], device["y"]), x_reflection=device["flip"]))

        # tap rings, open toward the middle zone
        well_bottom = self.row_edges["p"][0]
        well_top = self.row_edges["n"][1]
        self.ring(WELL_EDGE, self.right, self.bottom, well_top, PSDM, None)
        for net, x0, x1 in self.regions:
            self.ring(x0, x1, well_bottom, self.top + TAP_WIDTH, NSDM, net)
            self.pins.append((net, x0 + TAP_WIDTH / 2, self.top + TAP_WIDTH / 2, "up", LI, "tap"))
            self.pins.append((net, x1 - TAP_WIDTH / 2, self.top + TAP_WIDTH / 2, "up", LI, "tap"))
        for x in (WELL_EDGE + TAP_WIDTH / 2, self.right - TAP_WIDTH / 2):
            self.pins.append(("VSS", x, self.bottom + TAP_WIDTH / 2, "down", LI, "tap"))

        straps = []
        exits = set()
        for row in RING_ROWS:
            devices = self.rows[row]
            for index, device in enumerate(devices):
                # straps to the rail strip, bars to the neighbour
                for role in ("left", "right"):
                    local = self.box(device, role, LI)
                    if device[role] in (device["body"], "VSS") and device[role] in self.outside:
                        if ROW_UP[row]:
                            rect(cell, LI, local[0], local[1], local[2], self.top + TAP_WIDTH / 2)
                            straps.append((local[0], local[2], local[1], self.top))
                        else:
                            rect(cell, LI, local[0], self.bottom + TAP_WIDTH / 2, local[2], local[3])
                            straps.append((local[0], local[2], self.bottom, local[3]))
                    elif device[role] in self.outside:
                        # a diffusion on an outside net leaves on met2 from its pad's outer end
                        pad = self.box(device, role, MET1)
                        x = (pad[0] + pad[2]) / 2
                        if ROW_UP[row]:
                            self.pins.append((device[role], x, pad[3] - VIA1_PAD / 2, "up", MET1, role))
                        else:
                            self.pins.append((device[role], x, pad[1] + VIA1_PAD / 2, "down", MET1, role))
                if "right" in device["bar"]:
                    mine, theirs = self.box(device, "right", LI), self.box(devices[index + 1], "left", LI)
                    low, high = max(mine[1], theirs[1]), min(mine[3], theirs[3])
                    if high - low < 0.17:
                        raise SystemExit(f"{device['name']}: no room for a bar")
                    rect(cell, LI, mine[0], low, theirs[2], high)

                # outside gates go straight to the channels, a joined net from its first PMOS
                net = device["gate"]
                if net in self.joined and (row != "p" or net in exits):
                    continue
                exits.add(net)
                if net in self.outside:
                    gate = self.box(device, "gate", MET1)
                    if ROW_UP[row]:
                        self.pins.append((device["gate"], (gate[0] + gate[2]) / 2, gate[3] - VIA1_PAD / 2,
                                          "up", MET1, "g"))
                    else:
                        self.pins.append((device["gate"], (gate[0] + gate[2]) / 2, gate[1] + VIA1_PAD / 2,
                                          "down", MET1, "g"))

        # stubs to the tracks
        landings = defaultdict(list)
        for net, x, row, device, role, zone in self.zone:
            y = self.track_y[net]
            pad = self.box(device, role, MET1)
            if role == "gate":
                left, right = x - STUB_WIDTH / 2, x + STUB_WIDTH / 2
            else:
                left, right, x = self.stub_x(device, role)
                rect(cell, MET1, min(pad[0], left), pad[1], max(pad[2], right), pad[3])
            rect(cell, MET1, left, min(y, pad[1]), right, max(y, pad[3]))
            landings[net].append(x)
            self.labels.setdefault(net, (x, y, MET1))

        # landings of one net that nearly touch share a contact
        for net, xs in landings.items():
            y = self.track_y[net]
            xs = sorted(xs)
            groups = [[xs[0]]]
            for x in xs[1:]:
                if x - groups[-1][-1] < LANDING_X + M1_SPACE + 0.05:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                rect(cell, MET1, group[0] - LANDING_X / 2, y - LANDING_Y / 2, group[-1] + LANDING_X / 2, y + LANDING_Y / 2)
                box(cell, MCON, (group[0] + group[-1]) / 2, y, 0.17, 0.17)
            low, high = self.spans[net]
            rect(cell, LI, low - 0.2, y - 0.085, high + 0.2, y + 0.085)
            for x0, x1, y0, y1 in straps:
                if y0 < y < y1 and x1 > low - 0.2 - 0.17 and x0 < high + 0.2 + 0.17:
                    raise SystemExit(f"{self.spec['cell']}: a rail strap crosses the {net} track")

        if self.spec["buffer"]:
            self.draw_buffer()
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.outline = (x0, y0, x1, y1)

    def mirror(self):
        """The drawn group mirrored left to right within its outline."""
        x0, y0, x1, y1 = self.outline
        axis = x0 + x1
        cell = gdstk.Cell(self.cell.name)
        for polygon in self.cell.polygons:
            cell.add(polygon.copy().mirror((axis / 2, 0), (axis / 2, 1)))
        for reference in self.cell.references:
            cell.add(gdstk.Reference(reference.cell, (axis - reference.origin[0], reference.origin[1]),
                                     rotation=math.pi - reference.rotation,
                                     x_reflection=not reference.x_reflection))
        self.cell = cell
        self.pins = [(net, axis - x, y, direction, layer, role) for net, x, y, direction, layer, role in self.pins]
        self.labels = {net: (axis - x, y, layer) for net, (x, y, layer) in self.labels.items()}

    def ring(self, x0, x1, y0, y1, implant, well):
        """Tap strips on three sides of a box with outer edges x0, x1 and y0, y1; open on the middle zone's side."""
        cell = self.cell
        closed = (x0, y0, x1, y0 + TAP_WIDTH) if well is None else (x0, y1 - TAP_WIDTH, x1, y1)
        strips = [closed, (x0, y0, x0 + TAP_WIDTH, y1), (x1 - TAP_WIDTH, y0, x1, y1)]
        for sx0, sy0, sx1, sy1 in strips:
            rect(cell, TAP, sx0, sy0, sx1, sy1)
            rect(cell, LI, sx0, sy0, sx1, sy1)
            rect(cell, implant, sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
        for sx0, sy0, sx1, sy1 in strips:
            along = sx1 - sx0 > sy1 - sy0
            start, stop = (sx0, sx1) if along else (sy0, sy1)
            start, stop = start + TAP_WIDTH + 0.2, stop - TAP_WIDTH - 0.2
            count = max(int((stop - start - 0.17) / LICON_PITCH) + 1, 1)
            first = (start + stop) / 2 - (count - 1) * LICON_PITCH / 2
            for step in range(count):
                at = first + step * LICON_PITCH
                if along:
                    box(cell, LICON, at, (sy0 + sy1) / 2, 0.17, 0.17)
                else:
                    box(cell, LICON, (sx0 + sx1) / 2, at, 0.17, 0.17)
        if well:
            rect(cell, NWELL, x0 - WELL_EDGE, y0 - WELL_EDGE, x1 + WELL_EDGE, y1 + WELL_EDGE)

    def draw_buffer(self):
        """buf_1 to the right, its input on the o2 track through met1."""
        cells = self.layout.cells
        net = self.layout.devices[self.spec["buffer"]][1][0]
        y = self.track_y[net]
        last = max(pin[1] for pin in self.zone if pin[0] == net)
        if any(pin[1] > last for pin in self.zone if pin[0] != net):
            raise SystemExit(f"{self.spec['cell']}: {net} can't reach the CKV buffer")
        bx = snap(self.right + WELL_EDGE + WELL_SPACE + 0.46 + 0.19)
        by = snap(y - 1.17)
        self.cell.add(gdstk.Reference(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], (bx - 0.46, by)))
        self.cell.add(gdstk.Reference(cells["sky130_fd_sc_hd__buf_1"], (bx, by)))
        rect(self.cell, MET1, last, y - STUB_WIDTH / 2, bx + 0.275, y + STUB_WIDTH / 2)
        box(self.cell, MET1, bx + 0.275, y, VIA1_PAD_X, VIA1_PAD)
        box(self.cell, MCON, bx + 0.275, y, 0.17, 0.17)
        model, nets, params = self.layout.devices[self.spec["buffer"]]
        self.pins.append((nets[1], bx + 0.69, by, "down", MET1, "vgnd"))
        self.pins.append((nets[4], bx + 0.69, by + 2.72, "up", MET1, "vpwr"))
        self.pins.append((nets[5], bx + 1.14, by + 1.87, "up", LI, "x"))


# placement plan, bottom row first

def plan(devices):
    """Rows of [path or dummy] in drawing order."""
    rows = []
    names = list(devices)

    def block(prefix):
        return [name for name in names if name.startswith(prefix + ".")]

    # vco: ring, buffers, level shifter and CKV buffer in one group, bias above
    rows.append([RING_GROUP])
    rows.append([name for name in block("xvco") if name not in GROUP_MEMBERS and kind(devices[name][0]) != "mim"])

    # C_OUT, C_L and the bypass caps
    rows.append([f"xamp.xco_{unit}" for unit in range(1, 10)]
                + [name for name in block("xvco") if kind(devices[name][0]) == "mim"])

    # amp
    amp = [name for name in block("xamp") if kind(devices[name][0]) != "mim"]
    big = ["xamp.xmr", "xamp.xmd"]
    # The sink and fold bias stacks are l=20 series units, too wide for one row with the rest.
    stacks = [[name for name in amp if name.startswith(f"xamp.{unit}")]
              for unit in ("xm3a", "xm4a", "xm3b", "xm4b", "xm3c", "xm4c", "xmb1a", "xmb1b")]
    stacked = [name for stack in stacks for name in stack]
    rows.append([name for name in amp if name not in big + stacked and not name.startswith(("xamp.xm1", "xamp.xm2"))])
    rows.append([name for stack in stacks[:4] for name in stack])
    rows.append([name for stack in stacks[4:] for name in stack])
    rows.append(big + ["xamp.xm1", "xamp.xm2"])

    # rref: each trim switch beside its series copy, then the stripes in chain order
    rref = block("xrref")
    chain = [name for name in rref if kind(devices[name][0]) == "res"]
    rows.append([name for name in rref if name not in chain][::-1])
    rows.append(["dummy_res_high"] * 2 + chain + ["dummy_res_high"] * 2)

    # csw: drivers and switches in one group, then C_SW and C_H, under the mirror's IC leg
    rows.append([CSW_GROUP])
    rows.append(["xcsw.xcsw", "xcsw.xch"])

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

    placed = [member for row in rows for name in row for member in group_members(name)
              if not member.startswith("dummy")]
    missing = sorted(set(names) - set(placed))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if missing or doubled:
        raise SystemExit(f"placement plan: missing {missing}, doubled {doubled}")
    return rows


DUMMIES = {
    "dummy_unit": ("sky130_fd_pr__pfet_01v8_lvt", ["VDD"] * 4, {"w": "5.8", "l": "20"}),
    "dummy_res_high": ("sky130_fd_pr__res_high_po", ["VSS"] * 3, {"l": "84.69"}),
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
                for member in group_members(name):
                    model, nets, params = self.device(member)
                    if kind(model) == "cell":
                        continue
                    bias = "nwell" if kind(model) == "res" and nets[2] == "VDD" else ""
                    keys[member] = device_key(model, params, "bare" if name in GROUPS else bias)
        files = generate(sorted(set(keys.values())))
        for name, key in keys.items():
            self.cells[name] = device_cell(self.library, files[key])
        hd = gdstk.read_gds(str(HD_GDS))
        for cell in hd.cells:
            if cell.name in ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
                self.library.add(cell)
                self.cells[cell.name] = cell
        self.groups = {name: Group(self, name) for row in self.rows for name in row if name in GROUPS}
        self.group_origin = {}

    def device(self, name):
        if name.startswith("dummy"):
            return DUMMIES[name]
        if name in GROUPS:
            return ("group", [], {})
        return self.devices[name]

    def footprint(self, name):
        model, nets, params = self.device(name)
        if name in GROUPS:
            return self.groups[name].outline
        if kind(model) == "cell":
            return (-0.46 - 0.19, -0.19, 1.38 + 0.19, 2.91)
        return outline(self.cells[name])

    def terminals(self, name):
        """(net, x, y, direction, layer, role) in the device cell's frame."""
        model, nets, params = self.device(name)
        cell = self.cells.get(name)
        if name in GROUPS:
            return list(self.groups[name].pins)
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
                self.counts[name.split(".")[0] if "." in name else "dummies"] += len(group_members(name))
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
                if name in GROUPS:
                    self.copy_group(name, origin_x, base + origin_y)
                elif kind(model) == "cell":
                    tap = self.cells["sky130_fd_sc_hd__tapvpwrvgnd_1"]
                    self.top.add(gdstk.Reference(tap, (origin_x - 0.46, base + origin_y)))
                    self.top.add(gdstk.Reference(self.cells[model], (origin_x, base + origin_y)))
                else:
                    self.top.add(gdstk.Reference(self.cells[name], (origin_x, base + origin_y), x_reflection=flip))

    def copy_group(self, name, x, y):
        group = self.groups[name]
        for polygon in group.cell.polygons:
            self.top.add(polygon.copy().translate(x, y))
        for reference in group.cell.references:
            self.top.add(gdstk.Reference(reference.cell, (reference.origin[0] + x, reference.origin[1] + y),
                                         rotation=reference.rotation, x_reflection=reference.x_reflection))
        self.group_origin[name] = (x, y)

        # no risers across a group's local nets
        x0, y0, x1, y1 = group.outline
        self.met2.append((x + x0, y + y0, x + x1, y + y1, None))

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
            track = next((track for track in self.tracks if track[0] == net), None)
            if track is None:
                name = next(name for name, group in self.groups.items() if net in group.labels)
                x, y, layer = self.groups[name].labels[net]
                origin = self.group_origin[name]
                self.label(net.replace(".", "_"), x + origin[0], y + origin[1], layer)
                continue
            x = min(self.track_points[(net, round(track[1], 3))])
            self.label(net.replace(".", "_"), x, track[1], MET3)

    def label(self, text, x, y, layer):
        size = {MET1: STUB_WIDTH, MET2: TRUNK}.get(layer, TRACK)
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
