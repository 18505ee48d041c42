"""The model's recorded checks, from block parameters that `signoff sim` measured.

Usage: python3 -m eldtick.model_checks report CORNER_RUNS SPREAD_RUNS RUN_NAME

The trimmed frequency from -20 to 85 C in 5 C steps at each corner, with the block
parameters measured at -20, 27 and 85 C and taken between them on a quadratic; the same
box TC for each of the 30 mismatch draws at tt; a part 3 sigma slow or fast at ss_cold
and ff_hot, trimmed at 27 C.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from eldtick.model import MODEL_SOURCES
from eldtick.netlist import ROOT

TARGET_HZ = 100e3
CODES = range(64)
SWEEP = np.arange(-20.0, 86.0, 5.0)
MEASURED_TEMPS = (-20.0, 27.0, 85.0)
CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_LIMIT_PCT = 1.0
SIGMAS = 3
# parameters taken between the measured temperatures
VARYING = ("ic", "c_sw", "delta", "alpha", "r_m", "v_os", "g_m", "c_out", "v_precharge")


def read_parameters(path):
    values, vco = {}, []
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        if name == "vco_vctl":
            vco.append([float(value), None])
        elif name == "vco_hz":
            vco[-1][1] = float(value)
        else:
            values[name] = float(value)
    values["vco"] = [tuple(point) for point in vco]
    return values


def write_parameters(path, values):
    lines = [f"{name} {value:.9g}" for name, value in values.items() if name != "vco"]
    for vctl, hertz in values["vco"]:
        lines += [f"vco_vctl {vctl:.6g}", f"vco_hz {hertz:.9g}"]
    Path(path).write_text("\n".join(lines) + "\n")


class Model:
    """The Icarus model, compiled once, run on one parameter set at a time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.image = self.folder / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(self.image),
                        *[str(ROOT / source) for source in MODEL_SOURCES]], check=True)
        self.count = 0

    def frequency(self, values):
        self.count += 1
        path = self.folder / f"parameters{self.count}.txt"
        write_parameters(path, values)
        result = subprocess.run(["vvp", "-n", str(self.image), f"+params={path}"],
                                capture_output=True, text=True)
        match = re.search(r"^freq_hz = (\S+)$", result.stdout, re.M)
        if result.returncode != 0 or not match:
            raise RuntimeError(f"the model gave no lock for {path}: {result.stdout[-300:]}")
        return float(match.group(1))


def at_temperature(measured, celsius):
    """One parameter set at a temperature, from the sets measured at three."""
    temps = sorted(measured)
    values = dict(measured[27.0])
    for name in VARYING:
        fit = np.polyfit(temps, [measured[temp][name] for temp in temps], 2)
        values[name] = float(np.polyval(fit, celsius))
    values["temp"] = celsius
    # VCO table of the nearest measured temperature
    values["vco"] = measured[min(temps, key=lambda temp: abs(temp - celsius))]["vco"]
    return values


def trim_code(model, values):
    """The code whose lock at 27 C lies nearest 100 kHz."""
    errors = {}
    for code in CODES:
        errors[code] = abs(model.frequency({**values, "code": code}) - TARGET_HZ)
    return min(errors, key=errors.get)


def box_tc(model, measured):
    """Trim at 27 C, then the frequency over the sweep and its box TC in ppm/C."""
    room = at_temperature(measured, 27.0)
    code = trim_code(model, room)
    frequencies = np.array([model.frequency({**at_temperature(measured, celsius), "code": code})
                            for celsius in SWEEP])
    span = (frequencies.max() - frequencies.min()) / frequencies.mean()
    return code, frequencies, span / (SWEEP[-1] - SWEEP[0]) * 1e6


def parameter_sets(folder):
    """Every model_parameters.txt below a signoff sim folder, by its run folder's name."""
    sets = {}
    for path in Path(folder).rglob("model_parameters.txt"):
        sets[path.parent.name] = read_parameters(path)
    if not sets:
        raise RuntimeError(f"no model_parameters.txt below {folder}")
    return sets


def by_temperature(sets, key):
    """The sets of one corner or draw at -20, 27 and 85 C."""
    measured = {values["temp"]: values for name, values in sets.items()
                if re.sub(r"_temp_[-0-9.]+", "", name) == key}
    if sorted(measured) != list(MEASURED_TEMPS):
        raise RuntimeError(f"{key}: measured at {sorted(measured)}, need {list(MEASURED_TEMPS)}")
    return measured


def sweep(model, sets):
    lines = ["## Temperature sweep", "",
             "Trimmed at 27 °C at each corner's process and supply, then swept in 5 °C steps.", "",
             "| °C | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    results = {corner: box_tc(model, by_temperature(sets, corner)) for corner in CORNERS}
    for index, celsius in enumerate(SWEEP):
        lines.append(f"| {celsius:.0f} | " + " | ".join(f"{results[corner][1][index] / 1e3:.3f}"
                                                    for corner in CORNERS) + " |")
    lines.append("| code | " + " | ".join(str(results[corner][0]) for corner in CORNERS) + " |")
    lines.append("| box TC (ppm/°C) | " + " | ".join(f"{results[corner][2]:.1f}" for corner in CORNERS) + " |")
    return lines, results


def tc(model, sets):
    draws = sorted({re.sub(r"_temp_[-0-9.]+", "", name) for name in sets},
                   key=lambda name: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)])
    boxes = np.array([box_tc(model, by_temperature(sets, draw))[2] for draw in draws])
    lines = ["## Box TC of the mismatch draws", "",
             f"{len(draws)} draws at tt, each trimmed at 27 °C: mean {boxes.mean():.1f}, sigma "
             f"{boxes.std(ddof=1):.1f}, largest {boxes.max():.1f} ppm/°C (tc_box allows 150).", "",
             "| Draw | Box TC (ppm/°C) |", "|---|---|"]
    lines += [f"| {draw} | {box:.1f} |" for draw, box in zip(draws, boxes)]
    return lines, boxes


def trim(model, sets, spread):
    room = [values for name, values in spread.items() if values["temp"] == 27.0]
    untrimmed = np.array([model.frequency(values) for values in room])
    sigma = untrimmed.std(ddof=1) / untrimmed.mean()
    lines = ["## Trim of a 3σ part", "",
             f"The {len(room)} draws at tt and 27 °C give an untrimmed σ/mean of {sigma * 100:.3f} %. "
             f"A part {SIGMAS}σ slow or fast scales every code's frequency by the same factor; "
             "it is trimmed at 27 °C at the corner's process and supply.", "",
             "| Corner | Part | Code | Error after trim (%) |", "|---|---|---|---|"]
    worst = 0.0
    for corner in ("ss_cold", "ff_hot"):
        values = by_temperature(sets, corner)[27.0]
        frequencies = {code: model.frequency({**values, "code": code}) for code in CODES}
        for sign, part in ((-1, "slow"), (1, "fast")):
            scale = 1 + sign * SIGMAS * sigma
            errors = {code: hertz * scale / TARGET_HZ - 1 for code, hertz in frequencies.items()}
            code = min(errors, key=lambda key: abs(errors[key]))
            worst = max(worst, abs(errors[code]) * 100)
            lines.append(f"| {corner} | {SIGMAS}σ {part} | {code} | {errors[code] * 100:+.3f} |")
    lines += ["", f"Largest error after trim: {worst:.3f} % against {TRIM_LIMIT_PCT:g} %."]
    return lines, worst


def report(corner_folder, spread_folder, name):
    corners, spread = parameter_sets(corner_folder), parameter_sets(spread_folder)
    with tempfile.TemporaryDirectory() as scratch:
        model = Model(scratch)
        sections = [sweep(model, corners)[0], tc(model, spread)[0], trim(model, corners, spread)[0]]
    text = ["# Model checks", "",
            "Generated by `make model-checks` (eldtick/model_checks.py) from the block parameters that",
            "the `loop` and `spread` benches measured at −20, 27 and 85 °C; do not edit.",
            f"Measured by {name}.", ""]
    for lines in sections:
        text += lines + [""]
    print("\n".join(text).rstrip())


def main(argv):
    if len(argv) != 5 or argv[1] != "report":
        sys.exit(__doc__)
    try:
        report(argv[2], argv[3], argv[4])
    except (RuntimeError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"model_checks: {error}")


if __name__ == "__main__":
    main(sys.argv)
