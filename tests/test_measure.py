import pathlib
import subprocess
import sys

import numpy as np
import pytest

from eldtick.measure import (
    box_tc_ppm,
    cycle_frequencies,
    frequency,
    lock_time,
    read_wrdata,
    rising_edges,
)

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent

PERIOD = 10e-6
EDGE = 100e-9
HIGH = 1.8


def square(rise_times, fall_times, stop, points=20001):
    """Trapezoid wave starting low, with linear edges of EDGE seconds."""
    corners_t = [0.0]
    corners_v = [0.0]
    for rise, fall in zip(rise_times, fall_times):
        corners_t += [rise, rise + EDGE, fall, fall + EDGE]
        corners_v += [0.0, HIGH, HIGH, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)

    # Uneven sampling so no edge lands on a sample and interpolation is exercised.
    t = np.sort(np.concatenate([np.linspace(0, stop, points), np.random.default_rng(1).uniform(0, stop, 997)]))
    return t, np.interp(t, corners_t, corners_v)


def write_wrdata(path, t, columns, names=None):
    with open(path, "w") as handle:
        if names is not None:
            handle.write(" ".join(names) + "\n")
        for i in range(len(t)):
            cells = []
            for column in columns:
                cells += [f"{t[i]:.8e}", f"{column[i]:.8e}"]
            handle.write(" " + "  ".join(cells) + " \n")


# 100 kHz at 30 % duty, first rise at 2 us
@pytest.fixture
def duty30():
    rises = 2e-6 + PERIOD * np.arange(10)
    falls = rises + 0.3 * PERIOD
    t, v = square(rises, falls, stop=rises[-1] + PERIOD)
    return t, v, rises + EDGE / 2


# rising edges

def test_rising_edges_at_mid_rise(duty30):
    t, v, expected = duty30
    edges = rising_edges(t, v, HIGH / 2)
    np.testing.assert_allclose(edges, expected, rtol=0, atol=1e-12)


def test_no_edge_from_flat_or_falling():
    t = np.linspace(0, 1, 11)
    assert len(rising_edges(t, np.full(11, 1.0), 0.5)) == 0
    assert len(rising_edges(t, 1 - t, 0.5)) == 0


def test_edge_on_a_sample_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_allclose(rising_edges(t, v, 0.5), [1.0])


# frequency

def test_frequency_of_30_percent_duty(duty30):
    t, v, _ = duty30
    assert frequency(t, v, HIGH / 2) == pytest.approx(100e3, rel=1e-7)
    assert frequency(t, v, HIGH / 2, cycles=3) == pytest.approx(100e3, rel=1e-7)
    assert frequency(t, v, HIGH / 2, start=50e-6) == pytest.approx(100e3, rel=1e-7)


def test_frequency_uses_rising_edges_only():
    # Duty alternates 30 % and 70 % with rising edges exactly every 10 us, so falling
    # edges or half periods give cycles of 60 and 140 kHz rather than 100 kHz.
    rises = 1e-6 + PERIOD * np.arange(12)
    duty = np.where(np.arange(12) % 2, 0.7, 0.3)
    falls = rises + duty * PERIOD
    t, v = square(rises, falls, stop=rises[-1] + PERIOD)

    per_cycle = cycle_frequencies(t, v, HIGH / 2)
    assert len(per_cycle) == 11
    np.testing.assert_allclose(per_cycle, 100e3, rtol=1e-7)
    assert frequency(t, v, HIGH / 2, cycles=1) == pytest.approx(100e3, rel=1e-7)


def test_frequency_window_picks_last_cycles():
    # 50 kHz for 5 cycles, then 100 kHz
    slow = 1e-6 + 20e-6 * np.arange(5)
    fast = slow[-1] + 20e-6 + PERIOD * np.arange(6)
    rises = np.concatenate([slow, fast])
    falls = rises + 3e-6
    t, v = square(rises, falls, stop=rises[-1] + PERIOD, points=40001)

    assert frequency(t, v, HIGH / 2, cycles=5) == pytest.approx(100e3, rel=1e-7)
    assert frequency(t, v, HIGH / 2, start=fast[0] - 1e-6) == pytest.approx(100e3, rel=1e-7)
    assert frequency(t, v, HIGH / 2, cycles=4, start=0) == pytest.approx(100e3, rel=1e-7)
    assert frequency(t, v, HIGH / 2, start=0) == pytest.approx(10 / (fast[-1] - slow[0]), rel=1e-7)

    np.testing.assert_allclose(cycle_frequencies(t, v, HIGH / 2), [50e3] * 5 + [100e3] * 5, rtol=1e-7)


def test_frequency_needs_two_edges():
    t, v = square([2e-6], [5e-6], stop=20e-6)
    with pytest.raises(ValueError):
        frequency(t, v, HIGH / 2)
    with pytest.raises(ValueError):
        frequency(t, np.zeros_like(t), HIGH / 2)


def test_frequency_needs_the_cycles_asked_for(duty30):
    t, v, _ = duty30
    assert frequency(t, v, HIGH / 2, cycles=9) == pytest.approx(100e3, rel=1e-7)
    with pytest.raises(ValueError):
        frequency(t, v, HIGH / 2, cycles=10)
    with pytest.raises(ValueError):
        frequency(t, v, HIGH / 2, cycles=2, start=80e-6)


# box temperature coefficient

def test_box_tc_falling_with_temperature():
    temps = [-20, 27, 85]
    freqs = [101000.0, 100000.0, 99500.0]
    expected = 1500 / (100000 * 105) * 1e6
    assert box_tc_ppm(temps, freqs) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm(temps[::-1], freqs[::-1]) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm([27, 85, -20], [100000.0, 99500.0, 101000.0]) == pytest.approx(expected, rel=1e-12)


def test_box_tc_rising_with_temperature():
    # The reference is the 27 C point, not the first or coldest one.
    temps = [-20, 27, 85]
    freqs = [99800.0, 100000.0, 100700.0]
    expected = 900 / (100000 * 105) * 1e6
    assert box_tc_ppm(temps, freqs) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm([85, -20, 27], [100700.0, 99800.0, 100000.0]) == pytest.approx(expected, rel=1e-12)


def test_box_tc_extreme_inside_the_range():
    # Worst case is the middle points, not the end points.
    temps = [-20, 0, 27, 60, 85]
    freqs = [100000.0, 100300.0, 100100.0, 99600.0, 100000.0]
    expected = 700 / (100100 * 105) * 1e6
    assert box_tc_ppm(temps, freqs) == pytest.approx(expected, rel=1e-12)


def test_box_tc_reference_nearest_27():
    temps = [0, 25, 60]
    freqs = [100200.0, 100000.0, 99900.0]
    expected = 300 / (100000 * 60) * 1e6
    assert box_tc_ppm(temps, freqs) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm(temps[::-1], freqs[::-1]) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "temps, freqs",
    [
        ([27], [100e3]),
        ([], []),
        ([-20, 27, 85], [100e3, 100e3]),
        ([-20, 27, 27], [100e3, 100e3, 101e3]),
        ([-20, 85], [100e3, float("nan")]),
    ],
)
def test_box_tc_rejects(temps, freqs):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, freqs)


# wrdata reader

def test_read_wrdata_plain_and_named(tmp_path, duty30):
    t, v, _ = duty30
    plain = tmp_path / "plain.data"
    named = tmp_path / "named.data"
    write_wrdata(plain, t, [v, v / 2])
    write_wrdata(named, t, [v, v / 2], names=["time", "v(out)", "time", "v(half)"])

    time, values = read_wrdata(plain)
    np.testing.assert_allclose(time, t, rtol=1e-8)
    assert sorted(values) == [1, 3]
    np.testing.assert_allclose(values[3], v / 2, rtol=1e-8, atol=1e-12)

    time, values = read_wrdata(named)
    np.testing.assert_allclose(time, t, rtol=1e-8)
    np.testing.assert_array_equal(values["v(out)"], values[1])
    np.testing.assert_array_equal(values["v(half)"], values[3])
    assert frequency(time, values["v(out)"], HIGH / 2) == pytest.approx(100e3, rel=1e-6)


def test_read_wrdata_single_scale(tmp_path):
    path = tmp_path / "single.data"
    path.write_text(" time  v(a)  v(b) \n 0 1 2 \n 1e-9 3 4 \n")
    time, values = read_wrdata(path)
    np.testing.assert_array_equal(time, [0, 1e-9])
    np.testing.assert_array_equal(values["v(b)"], [2, 4])
    np.testing.assert_array_equal(values[2], [2, 4])


@pytest.mark.parametrize("name", ["truncated.data", "garbled.data"])
def test_read_wrdata_rejects_stored_cases(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n \n",
        " time v(a) time v(a) \n",
        " 0 0 0 0 \n 1 1 1 1 \n 2 2 2 \n",
        " 0 0 0 0 \n 1 1 1 1 \n 2 2 2 2",
        " 0 0 0 0 \n 1 nan 1 1 \n",
        " 0 0 0 0 \n 1 -nan 1 1 \n",
        " 0 0 0 0 \n 1 inf 1 1 \n",
        " 0 0 0 0 \n 1 1 1 x \n",
        " 0 0 \n 2 1 \n 1 0 \n",
        " 0 0 0 0 \n 1 1 2 1 \n",
        " 0 0 0 \n 1 1 1 \n",
        " time v(a) v(b) v(c) time \n 0 0 0 0 0 \n",
        " time v(a) \n 0 0 1 \n",
        " garbage line here \n 0 0 1 1 \n",
    ],
)
def test_read_wrdata_rejects(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


# lock time

def test_lock_time_waits_for_last_excursion():
    times = 10e-6 * np.arange(1, 9)
    freqs = 1e3 * np.array([80.0, 90.0, 99.5, 101.5, 100.2, 99.9, 100.1, 100.0])
    # Inside at 99.5 kHz but thrown out again at 101.5, so lock is at the fifth cycle.
    assert lock_time(times, freqs, final=100e3, tolerance=0.01) == pytest.approx(50e-6)
    assert lock_time(times, freqs, final=100e3, tolerance=0.02) == pytest.approx(30e-6)
    assert lock_time(times, freqs, final=100e3, tolerance=0.5) == pytest.approx(10e-6)


def test_lock_time_on_settling_sequence():
    k = np.arange(200)
    times = 10e-6 * (k + 1)
    freqs = 100e3 * (1 - 0.3 * np.exp(-k / 20) * np.cos(k / 3))
    inside = np.abs(freqs / 100e3 - 1) <= 1e-3
    first = next(i for i in range(200) if inside[i:].all())
    assert not inside[first - 1]
    assert lock_time(times, freqs, 100e3, 1e-3) == times[first]


def test_lock_time_never_settles():
    times = 10e-6 * np.arange(1, 6)
    freqs = np.array([80e3, 90e3, 99.9e3, 100e3, 97e3])
    with pytest.raises(ValueError):
        lock_time(times, freqs, 100e3, 0.01)
    with pytest.raises(ValueError):
        lock_time(times[:4], freqs[:4], 100e3, 0.01, hold=3)
    assert lock_time(times[:4], freqs[:4], 100e3, 0.01, hold=2) == pytest.approx(30e-6)


def test_lock_time_rejects_bad_input():
    with pytest.raises(ValueError):
        lock_time([], [], 100e3, 0.01)
    with pytest.raises(ValueError):
        lock_time([1, 2], [100e3], 100e3, 0.01)
    with pytest.raises(ValueError):
        lock_time([1, 2], [100e3, float("nan")], 100e3, 0.01)


def test_lock_time_from_waveform():
    # 50 kHz for 4 cycles, then 100 kHz; the first 100 kHz cycle ends at fast[1].
    slow = 1e-6 + 20e-6 * np.arange(4)
    fast = slow[-1] + 20e-6 + PERIOD * np.arange(8)
    rises = np.concatenate([slow, fast])
    t, v = square(rises, rises + 3e-6, stop=rises[-1] + PERIOD, points=40001)

    edges = rising_edges(t, v, HIGH / 2)
    freqs = cycle_frequencies(t, v, HIGH / 2)
    assert lock_time(edges[1:], freqs, 100e3, 1e-3) == pytest.approx(fast[1] + EDGE / 2, abs=1e-12)


# command line

def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "eldtick.measure", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_cli_freq(tmp_path, duty30):
    t, v, _ = duty30
    path = tmp_path / "out.data"
    write_wrdata(path, t, [v / 2, v], names=["time", "v(half)", "time", "v(out)"])

    result = run_cli("freq", path, "--column", 3, "--threshold", 0.9, "--cycles", 5)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().startswith("freq_khz = ")
    assert float(result.stdout.split("=")[1]) == pytest.approx(100.0, rel=1e-6)

    result = run_cli("freq", path, "--column", "v(out)", "--threshold", 0.9)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize(
    "arguments",
    [
        [CASES / "truncated.data", "--column", 1, "--threshold", 0.9],
        [CASES / "garbled.data", "--column", 1, "--threshold", 0.9],
        [CASES / "missing.data", "--column", 1, "--threshold", 0.9],
    ],
)
def test_cli_fails_without_printing_a_number(arguments):
    result = run_cli("freq", *arguments)
    assert result.returncode != 0
    assert "freq_khz" not in result.stdout


def test_cli_fails_on_time_column_or_too_few_cycles(tmp_path, duty30):
    t, v, _ = duty30
    path = tmp_path / "out.data"
    write_wrdata(path, t, [v])
    for arguments in (["--column", 2], ["--column", 0], ["--column", 1, "--cycles", 50]):
        result = run_cli("freq", path, "--threshold", 0.9, *arguments)
        assert result.returncode != 0
        assert "freq_khz" not in result.stdout
