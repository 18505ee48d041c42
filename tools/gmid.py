#!/usr/bin/env python3
"""gm/ID tables for the SKY130 core devices, and a one-line sizing lookup."""

import csv
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gmid"
WORK = OUTPUT / "work"
LIMITS = ROOT / "signoff" / "eldtick.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

WIDTH_UM = 2.0
VGS_STOP = 1.8
VGS_STEP = 0.01
MAX_JOBS = 3

LENGTHS_UM = [0.5, 1, 2, 4, 8, 20]
DEVICES = {
    "nfet_01v8": {"polarity": +1, "lengths": LENGTHS_UM},
    "pfet_01v8": {"polarity": -1, "lengths": LENGTHS_UM},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35] + LENGTHS_UM},
}
CORNERS = ["tt", "ss", "ff"]
CORNER_ALIASES = {"ss_cold": "ss", "ff_hot": "ff"}
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gain", "vth"]


def corner_conditions():
    """Supply and temperature per process corner, taken from the signoff limits."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {entry["process"]: (entry["vdd"], entry["temp"]) for entry in limits["corner"]}


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


def table_path(device, corner):
    return OUTPUT / f"{short_name(device)}_{corner}.csv"


def probe(index, device, quantity):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


# Netlist

def netlist(device, corner, vdd, temp):
    polarity = DEVICES[device]["polarity"]
    lengths = DEVICES[device]["lengths"]
    lines = [
        f"* gm/ID sweep {device} {corner}",
        f".lib {MODEL_LIBRARY} {corner}",
        f".temp {temp}",
        "vgate g 0 0",
        f"vdrain d 0 {polarity * vdd / 2:.4f}",
    ]

    # One instance per length on shared gate and drain; source and body at ground.
    for index, length in enumerate(lengths):
        lines.append(f"x{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM:g} l={length:g}")

    probes = [probe(index, device, quantity)
              for index in range(len(lengths))
              for quantity in ("id", "gm", "gds", "vth")]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"dc vgate 0 {polarity * VGS_STOP:g} {polarity * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WORK / f'{device}_{corner}.dat'} " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Sweep one device at one corner

def sweep(device, corner, vdd, temp):
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / f"{device}_{corner}.spice"
    log = WORK / f"{device}_{corner}.log"
    data = WORK / f"{device}_{corner}.dat"
    deck.write_text(netlist(device, corner, vdd, temp))
    data.unlink(missing_ok=True)

    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=WORK)
    # ngspice can exit 0 after a failed analysis, so we check for the data file too.
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed for {device} {corner}, see {log}")

    raw = np.loadtxt(data, skiprows=1)
    vgs = np.abs(raw[:, 0])
    rows = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        block = raw[:, 1 + 4 * index: 5 + 4 * index]
        drain_current = np.abs(block[:, 0])
        gm = np.abs(block[:, 1])
        gds = np.abs(block[:, 2])
        vth = np.abs(block[:, 3])
        for k in range(len(vgs)):
            rows.append([length, vgs[k], drain_current[k] / WIDTH_UM,
                         gm[k] / drain_current[k], gm[k] / gds[k], vth[k]])

    with open(table_path(device, corner), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.3f}"] + [f"{value:.6e}" for value in row[2:]])
    return device, corner


def build():
    conditions = corner_conditions()
    OUTPUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    jobs = [(device, corner, *conditions[corner]) for corner in CORNERS for device in DEVICES]
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        for device, corner in pool.map(lambda job: sweep(*job), jobs):
            print(f"gmid: {table_path(device, corner).relative_to(ROOT)}")
    print(f"gmid: {len(jobs)} tables in {time.monotonic() - start:.1f} s")


# Lookup

def load(device, corner):
    path = table_path(device, corner)
    if not path.exists():
        sys.exit(f"gmid: no table {path.relative_to(ROOT)}, run make gmid first")
    table = np.genfromtxt(path, delimiter=",", names=True)
    return {length: table[table["l_um"] == length] for length in np.unique(table["l_um"])}


def at_gm_id(curve, gm_id):
    """ID/W, VGS and gain at the lowest VGS above the gm/ID peak that reaches gm_id."""
    # The long pfet_01v8 curves carry a hump near threshold, so gm/ID is not monotonic
    # in VGS. We walk up from the peak and take the first crossing instead of inverting.
    peak = int(np.argmax(curve["gm_id"]))
    below = np.nonzero(curve["gm_id"][peak:] <= gm_id)[0]
    if gm_id > curve["gm_id"][peak] or below.size == 0:
        raise ValueError(f"gm/ID {gm_id:g} outside {curve['gm_id'][peak:].min():.2f} "
                         f"to {curve['gm_id'][peak]:.2f} 1/V")
    k = peak + int(below[0])
    if k == peak:
        vgs = curve["vgs"][k]
    else:
        vgs = np.interp(gm_id, curve["gm_id"][[k, k - 1]], curve["vgs"][[k, k - 1]])
    id_per_w = np.exp(np.interp(vgs, curve["vgs"], np.log(curve["id_per_w"])))
    gain = np.interp(vgs, curve["vgs"], curve["gain"])
    return id_per_w, vgs, gain


def lookup(device, corner, length, gm_id):
    curves = load(device, corner)
    lengths = np.array(sorted(curves))
    if not lengths[0] <= length <= lengths[-1]:
        sys.exit(f"gmid: L = {length:g} um outside {lengths[0]:g} to {lengths[-1]:g} um")

    # Off-grid lengths blend the two neighbours linearly in log L.
    upper = int(np.searchsorted(lengths, length))
    lower = max(upper - 1, 0) if lengths[upper] != length else upper
    weight = 0.0 if lower == upper else np.log(length / lengths[lower]) / np.log(lengths[upper] / lengths[lower])
    try:
        low = np.array(at_gm_id(curves[lengths[lower]], gm_id))
        high = np.array(at_gm_id(curves[lengths[upper]], gm_id))
    except ValueError as error:
        sys.exit(f"gmid: {error}")
    id_per_w = np.exp((1 - weight) * np.log(low[0]) + weight * np.log(high[0]))
    vgs, gain = (1 - weight) * low[1:] + weight * high[1:]
    return id_per_w, vgs, gain


def main(arguments):
    if not arguments:
        build()
        return
    if arguments[0] != "lookup" or len(arguments) != 5:
        sys.exit("usage: gmid.py [lookup DEVICE CORNER L_UM GM_ID]")
    device = short_name(arguments[1])
    corner = CORNER_ALIASES.get(arguments[2], arguments[2])
    if device not in DEVICES or corner not in CORNERS:
        sys.exit(f"gmid: devices {', '.join(DEVICES)}; corners {', '.join(CORNERS)}")
    length, gm_id = float(arguments[3]), float(arguments[4])
    id_per_w, vgs, gain = lookup(device, corner, length, gm_id)
    print(f"{device} {corner} L={length:g} um gm/ID={gm_id:g}: "
          f"ID/W={id_per_w:.4g} A/um |VGS|={vgs:.3f} V gain={gain:.1f} V/V")


if __name__ == "__main__":
    main(sys.argv[1:])
