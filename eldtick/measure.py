"""Measurements on ngspice wrdata output for the Eldtick benches."""

import argparse
import math
import sys

import numpy as np


def _parse_cell(text, where):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{where}: non-numeric cell {text!r}") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file into (time, values).

    Values are keyed by the 0-based file column of each saved vector (1, 3, 5, ...)
    and, when the file has a `wr_vecnames` header, by the vector name as well. A
    header with a single time column (`wr_singlescale`) gives columns 1, 2, 3, ...
    """
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        text = handle.read()

    if not text.strip():
        raise ValueError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the writer
    # was cut off and the last number may be short by some digits.
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last row has no newline, file looks truncated")

    # rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, cells) for number, cells in lines if cells]

    names = None
    if not any(_is_number(cell) for cell in lines[0][1]):
        names = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: header but no data")

    width = len(lines[0][1])
    rows = []
    for number, cells in lines:
        if len(cells) != width:
            raise ValueError(f"{path}: line {number} has {len(cells)} columns, expected {width}")
        rows.append([_parse_cell(cell, f"{path}: line {number}") for cell in cells])
    data = np.array(rows, dtype=float)

    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise ValueError(f"{path}: non-finite value in data row {row + 1}, column {column}")

    # layout
    if names is not None and len(names) != width:
        raise ValueError(f"{path}: header has {len(names)} names for {width} columns")
    single_scale = names is not None and width > 2 and names[0] not in names[1:]
    if single_scale:
        value_columns = range(1, width)
    else:
        if width < 2 or width % 2:
            raise ValueError(f"{path}: {width} columns, expected time/value pairs")
        if names is not None and any(name != names[0] for name in names[0::2]):
            raise ValueError(f"{path}: header {names} is not time/value pairs")
        value_columns = range(1, width, 2)

    time = data[:, 0]
    if not single_scale:
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], time):
                raise ValueError(f"{path}: time column {column} differs from column 0")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards")

    values = {}
    for column in value_columns:
        values[column] = data[:, column]
        if names is not None:
            values[names[column]] = data[:, column]
    return time, values


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    return t, v


def rising_edges(t, v, threshold):
    t, v = _check_trace(t, v)
    below = v[:-1] < threshold
    above = v[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, threshold, cycles=None, start=None):
    """Frequency in Hz over whole cycles between rising edges."""
    edges = rising_edges(t, v, threshold)
    if start is not None:
        edges = edges[edges >= start]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising edges, need at least 2")

    if cycles is not None:
        if cycles < 1:
            raise ValueError(f"cycles must be at least 1, got {cycles}")
        if len(edges) - 1 < cycles:
            raise ValueError(f"{len(edges) - 1} whole cycles, asked for {cycles}")
        edges = edges[-(cycles + 1):]

    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_frequencies(t, v, threshold):
    """Per-cycle frequency in Hz; cycle k ends at rising_edges(...)[k + 1]."""
    edges = rising_edges(t, v, threshold)
    return 1.0 / np.diff(edges)


def box_tc_ppm(temps, freqs):
    """Box temperature coefficient in ppm/C, referred to the point nearest 27 C."""
    temps = np.asarray(temps, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if temps.ndim != 1 or temps.shape != freqs.shape:
        raise ValueError("temps and freqs must be 1-D arrays of equal length")
    if len(temps) < 2:
        raise ValueError("need at least 2 temperatures")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(freqs))):
        raise ValueError("temps or freqs hold NaN or inf")
    if len(np.unique(temps)) != len(temps):
        raise ValueError("repeated temperature")

    # Sort first so a tie for nearest 27 C (say 17 and 37) always picks the colder
    # point, whatever order the caller used.
    order = np.argsort(temps, kind="stable")
    temps = temps[order]
    freqs = freqs[order]
    reference = freqs[np.argmin(np.abs(temps - 27.0))]
    if reference <= 0:
        raise ValueError(f"reference frequency {reference} is not positive")

    span = temps[-1] - temps[0]
    return (freqs.max() - freqs.min()) / (reference * span) * 1e6


def lock_time(times, freqs, final, tolerance, hold=1):
    """Time of the first cycle from which every cycle stays within tolerance of final.

    Pass cycle end times (rising_edges(...)[1:]) so the answer is when the first
    settled cycle was complete. At least `hold` trailing cycles must be inside.
    """
    times = np.asarray(times, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if times.ndim != 1 or times.shape != freqs.shape:
        raise ValueError("times and freqs must be 1-D arrays of equal length")
    if len(times) == 0:
        raise ValueError("no cycles")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(freqs))):
        raise ValueError("times or freqs hold NaN or inf")
    if not (final > 0 and tolerance > 0 and hold >= 1):
        raise ValueError("final and tolerance must be positive, hold at least 1")

    outside = np.nonzero(np.abs(freqs - final) > tolerance * final)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if len(times) - first < hold:
        raise ValueError(
            f"only {len(times) - first} trailing cycles within {tolerance:g} of {final:g}, need {hold}"
        )
    return times[first]


def _column_key(text):
    try:
        return int(text)
    except ValueError:
        return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eldtick.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    freq = commands.add_parser("freq", help="frequency from rising edges")
    freq.add_argument("file")
    freq.add_argument("--column", required=True, type=_column_key,
                      help="0-based file column of the vector (1 is the first), or its header name")
    freq.add_argument("--threshold", required=True, type=float)
    freq.add_argument("--cycles", type=int)
    freq.add_argument("--start", type=float)
    arguments = parser.parse_args(argv)

    try:
        time, values = read_wrdata(arguments.file)
        if arguments.column not in values:
            known = ", ".join(str(key) for key in values)
            raise ValueError(f"no value column {arguments.column!r}; have {known}")
        result = frequency(time, values[arguments.column], arguments.threshold,
                           cycles=arguments.cycles, start=arguments.start)
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    if not math.isfinite(result):
        print("measure: frequency is not finite", file=sys.stderr)
        return 1
    print(f"freq_khz = {result / 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
