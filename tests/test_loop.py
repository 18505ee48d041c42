import numpy as np
import pytest

from eldtick.benches import Trace, lock_holds, r_at
from eldtick.checks import check, listed

VDD = 1.8
STEP = 20e-9
R_REF = 4e6


def run(frequency, stop=0.4e-3, release=50e-9, vref=0.4, pin=100e-9, drop=None):
    """A loop run: CLK at frequency(t), CKV at four times it, V_REF and the pin current.

    `drop` removes the CKV pulse nearest that time, as a miscounting sequencer would see it.
    """
    time = np.arange(0, stop, STEP)
    phase = np.cumsum(np.full_like(time, STEP) * frequency(time))
    # clipped sines, so the edges fall between samples; CKV leads CLK as through the flop
    clk = VDD * np.clip(0.5 + 5 * np.sin(2 * np.pi * phase), 0, 1)
    ckv = VDD * np.clip(0.5 + 5 * np.sin(8 * np.pi * (phase + 0.01)), 0, 1)
    if drop is not None:
        near = np.abs(time - drop) < 0.3 / (4 * frequency(np.array([drop]))[0])
        ckv[near] = 0.0
    vectors = {
        "v(clk)": clk,
        "v(xdut.xcore.vctl)": np.full_like(time, 0.9),
        "v(xdut.xcore.vh)": np.full_like(time, vref),
        "v(xdut.xcore.vref)": np.full_like(time, vref),
        "i(vip)": np.full_like(time, 400e-9),
        "v(xdut.ckv)": ckv,
        "i(vpin)": np.full_like(time, pin),
    }
    return Trace("run", time, vectors, VDD, release, R_REF, R_REF, 1.0)


def settling(final, start, cycles_per_tau):
    tau = cycles_per_tau / final
    return lambda t: final + (start - final) * np.exp(-t / tau)


def test_steady_run_locks_at_its_frequency():
    trace = run(lambda t: np.full_like(t, 100e3))
    assert trace.lock_test() == pytest.approx(100e3, rel=1e-4)


def test_settled_run_passes_and_pull_in_is_negative_from_below():
    trace = run(settling(100e3, 83e3, 3))
    trace.lock_test()
    assert -17 < trace.pull_in_pct() < -5


def test_pull_in_is_positive_from_above():
    trace = run(settling(100e3, 120e3, 3))
    trace.lock_test()
    assert trace.pull_in_pct() > 10


def test_still_moving_run_fails():
    trace = run(settling(100e3, 83e3, 30))
    with pytest.raises(RuntimeError, match="not locked"):
        trace.lock_test()


def test_miscount_in_the_last_ten_cycles_fails():
    trace = run(lambda t: np.full_like(t, 100e3), drop=0.35e-3)
    with pytest.raises(RuntimeError, match=r"CKV edges per CLK cycle \[.*3"):
        trace.lock_test()


def test_miscount_before_the_window_is_not_judged():
    trace = run(lambda t: np.full_like(t, 100e3), drop=0.1e-3)
    trace.lock_test()


def test_too_few_cycles_fail():
    trace = run(lambda t: np.full_like(t, 100e3), stop=80e-6)
    with pytest.raises(RuntimeError, match="CLK cycles after release"):
        trace.lock_test()


def test_false_vref_solution_fails():
    trace = run(lambda t: np.full_like(t, 100e3), vref=2.29)
    with pytest.raises(RuntimeError, match="false solution"):
        trace.lock_test()


def test_vref_error_follows_the_pin_current():
    trace = run(lambda t: np.full_like(t, 100e3), vref=0.408, pin=102e-9)
    trace.lock_test()
    assert trace.vref_error_pct() == pytest.approx(0.0, abs=1e-6)
    low = run(lambda t: np.full_like(t, 100e3), vref=0.396)
    assert low.vref_error_pct() == pytest.approx(-1.0, abs=1e-6)


def test_figures_need_a_lock_test_first():
    trace = run(lambda t: np.full_like(t, 100e3))
    with pytest.raises(RuntimeError, match="without a lock test"):
        trace.show()


def settled_stop(trace):
    return lock_holds(trace.edges, trace.ckv_edges, trace.release)


def test_settled_stop_on_a_steady_run():
    assert settled_stop(run(lambda t: np.full_like(t, 100e3)))


def test_settled_stop_waits_while_the_frequency_moves():
    assert not settled_stop(run(settling(100e3, 90e3, 30), stop=0.2e-3))
    assert settled_stop(run(settling(100e3, 90e3, 3), stop=0.4e-3))


def test_settled_stop_needs_the_lock_test_at_five_edges_in_a_row():
    # a frequency that turns at the end passes the lock test at its last edge only
    turning = lambda t: 100e3 * (1 + 2e-3 * ((t - 0.25e-3) / 0.1e-3) ** 2)
    trace = run(turning, stop=0.3e-3)
    trace.lock_test()
    assert not settled_stop(trace)


def test_settled_stop_needs_four_ckv_edges_a_cycle():
    assert not settled_stop(run(lambda t: np.full_like(t, 100e3), drop=0.35e-3))


def test_r_at_scales_by_the_default_code_curve():
    ohms = np.array([5e6, 4e6])
    over_temp = np.array([1.02, 1.0, 1.01]) * 4e6
    assert r_at(ohms, over_temp, 27.0, 0, None) == 5e6
    assert r_at(ohms, over_temp, 27.0, 0, -20.0) == pytest.approx(5.1e6)
    assert r_at(ohms, over_temp, 85.0, 1, 27.0) == pytest.approx(4e6 / 1.01)


def test_own_check_passes_silently_and_fails_unlisted(capsys):
    check("nobench.nocheck", True, "fine")
    with pytest.raises(SystemExit, match="nobench.nocheck: failed: broken"):
        check("nobench.nocheck", False, "broken")
    assert not listed("nobench.nocheck")


def test_flat_core_and_ring_node():
    from eldtick.benches import flat_core, ring_node
    schematic = ".subckt core VDD VSS\nxvco VDD VSS vco\n.ends core\n"
    extracted = ".subckt core VDD VSS\nX0 xvco_a2 xvco_a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends core\n"
    assert not flat_core(schematic) and flat_core(extracted)
    assert ring_node(schematic) == "xvco.a1" and ring_node(extracted) == "xvco_a1"


def test_mim_units_summed_from_the_block_file():
    from eldtick.benches import mim_lines
    assert len(mim_lines("amp", "VCTL").splitlines()) == 9
    assert len(mim_lines("csw", "SW").splitlines()) == 1
