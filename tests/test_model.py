"""The real-number model in Icarus on a typed-in parameter set."""

import math
import re
import subprocess

import pytest

from eldtick.model import MODEL_SOURCES
from eldtick.netlist import ROOT

CASE = ROOT / "tests" / "cases" / "model_parameters.txt"


def run_model(tmp_path, *plusargs):
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / name) for name in MODEL_SOURCES]],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={CASE}", *plusargs],
                            capture_output=True, text=True, check=True)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}, result.stdout


def test_lock_matches_closed_form(tmp_path):
    figures, _ = run_model(tmp_path)
    # F = IC/(2 C_SW' (V_REF + V_os - delta)) with V_REF = 100 nA * 4.137 Mohm * (1.2505 - 0.007952*38)
    v_ref = 1e-7 * 4.137e6 * (1.2505 - 0.007952 * 38)
    assert figures["closed_form_hz"] == pytest.approx(1e-7 / (2 * 1.245e-12 * v_ref), rel=1e-6)
    assert figures["freq_hz"] == pytest.approx(figures["closed_form_hz"], rel=1e-6)
    assert figures["lock_cycles"] > 0


def test_loop_gain_and_margin(tmp_path):
    figures, _ = run_model(tmp_path)
    # g = (Gm T/C_OUT) V_REF K_F, K_F = ln(600/300)/0.2 V between the two table points
    period = 1 / figures["closed_form_hz"]
    k_f = math.log(2) / 0.2
    assert figures["k_f_per_v"] == pytest.approx(k_f, rel=1e-4)
    assert figures["g"] == pytest.approx(75e-9 * period / 1e-11 * figures["v_ref_v"] * k_f, rel=1e-4)
    # With g small the crossover sits near g rad and the margin near 90 degrees less the share's lag.
    assert figures["crossover_rad"] == pytest.approx(figures["g"], rel=0.05)
    assert 80 < figures["pm_deg"] < 90


def test_sweep_without_tc_is_flat(tmp_path):
    _, text = run_model(tmp_path, "+sweep")
    points = [float(hertz) for hertz in re.findall(r"^sweep -?\d+ (\S+)$", text, re.M)]
    assert len(points) == 22
    assert max(points) - min(points) < 1e-3 * min(points) * 1e-3
