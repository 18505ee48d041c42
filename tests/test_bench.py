import shutil

import numpy as np
import pytest

from eldtick import bench
from eldtick.bench import Run
from eldtick.measure import read_wrdata

# an RC low-pass on a square, far from any corner
DECK = """settled stop case
vin a 0 pulse(0 0 1 1n 1n 0.5u 1u)
r1 a b 1k
c1 b 0 10p
.control
set num_threads=1
.endc
.end
"""


@pytest.fixture
def run(tmp_path, monkeypatch):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    for key, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, value)
    (tmp_path / "n.spice").write_text("* empty\n")
    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")
    return Run("case")


def test_run_ends_at_the_first_settled_halt(run):
    halts = []

    def settled(time, values):
        halts.append(time[-1])
        return time[-1] > 12e-6

    checks = np.arange(5e-6, 40e-6, 2.5e-6)
    halted = run.simulate_once(DECK, "rc", "tran 10n 40u", 40e-6, checks, ["v(b)"], settled, ["v(b)"])
    time, _ = read_wrdata(run.data("rc.data"))
    assert halted == pytest.approx(12.5e-6, abs=0.05e-6)
    assert time[-1] == pytest.approx(halted)
    assert len(halts) == 4
    assert run.cpu_seconds > 0


def test_run_without_a_settled_halt_ends_at_its_stop(run):
    checks = np.arange(5e-6, 20e-6, 5e-6)
    halted = run.simulate_once(DECK, "rc", "tran 10n 20u", 20e-6, checks, ["v(b)"],
                                  lambda time, values: False, ["v(b)"])
    time, _ = read_wrdata(run.data("rc.data"))
    assert halted is None
    assert time[-1] == pytest.approx(20e-6)


def test_then_commands_run_at_the_settled_halt(run):
    # the square starts only through the alter sent at the halt
    def square(now):
        return [f"alter @vin[pulse] = [ 0 1 {now + 0.1e-6:.9g} 1n 1n 0.5u 1u ]"]

    checks = np.arange(5e-6, 30e-6, 5e-6)
    halted = run.simulate_once(DECK, "rc", "tran 10n 40u", 40e-6, checks, ["v(b)"],
                                  lambda time, values: time[-1] > 8e-6, ["v(b)"], then=square, tail=10e-6)
    time, values = read_wrdata(run.data("rc.data"))
    before, after = values[1][time <= halted], values[1][time > halted + 1e-6]
    assert halted == pytest.approx(10e-6, abs=0.05e-6)
    assert time[-1] == pytest.approx(halted + 10e-6, abs=0.05e-6)
    assert np.max(np.abs(before)) < 1e-6
    assert np.max(after) > 0.9


def test_ngspice_error_fails_the_run(run):
    deck = DECK.replace("c1 b 0 10p", "c1 b 0 10p\nx1 b 0 nosuchcell")
    with pytest.raises(RuntimeError):
        run.simulate_once(deck, "rc", "tran 10n 20u", 20e-6, [5e-6], ["v(b)"],
                             lambda time, values: False, ["v(b)"])


def test_same_deck_runs_once(run, tmp_path):
    calls = []

    def settled(time, values):
        calls.append(time[-1])
        return time[-1] > 8e-6

    args = ("tran 10n 40u", 40e-6, np.arange(5e-6, 40e-6, 2.5e-6), ["v(b)"], settled, ["v(b)"])
    first = run.simulate_settled(DECK, "one", *args)
    cpu = run.cpu_seconds
    second = run.simulate_settled(DECK, "two", *args)
    assert second == first
    assert run.cpu_seconds == cpu
    assert run.reused == {"two"}
    assert np.array_equal(read_wrdata(run.data("one.data"))[1][1], read_wrdata(run.data("two.data"))[1][1])
    third = run.simulate_settled(DECK.replace("10p", "20p"), "three", *args)
    assert run.reused == {"two"}
    assert third == first
