from pathlib import Path

import pytest

from eldtick import sequencer

LIBERTY = """
library ("nokit") {
    cell ("nokit__dff_1") {
        pin ("CLK") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.011");
                    values("0.30, 0.40", \\
                        "0.50, 0.60");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.011");
                    values("0.20, 0.80", \\
                        "0.40, 1.00");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.011");
                    values("0.05, 0.15", "0.05, 0.15");
                }
                related_pin : "CLK";
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.011");
                    values("0.06, 0.26", "0.06, 0.26");
                }
                timing_type : "rising_edge";
            }
        }
    }
}
"""


def test_arc_interpolates_in_load_and_slew():
    cell = sequencer.Cell("nokit__dff_1", LIBERTY)
    assert cell.capacitance["CLK"] == pytest.approx(0.002)
    rise, rise_transition = cell.delay("CLK", "Q", "rise", 0.006)
    fall, _ = cell.delay("CLK", "Q", "fall", 0.006)
    slew = (sequencer.SLEW_NS - 0.01) / 0.99
    assert rise == pytest.approx(0.5 + 0.2 * slew)
    assert fall == pytest.approx(0.35 + 0.2 * slew)
    assert rise_transition == pytest.approx(0.16)


def test_missing_cell_and_arc_fail():
    with pytest.raises(RuntimeError, match="not in the Liberty"):
        sequencer.Cell("nokit__inv_1", LIBERTY)
    cell = sequencer.Cell("nokit__dff_1", LIBERTY)
    with pytest.raises(RuntimeError, match="no rise arc from D"):
        cell.delay("D", "Q", "rise", 0.005)


@pytest.mark.parametrize("process, temp, vdd, name", [
    ("tt", 27, 1.8, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ss", -20, 1.62, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    ("ff", 85, 1.98, "sky130_fd_sc_hd__ff_100C_1v95.lib"),
    ("ff", 85, 1.62, "sky130_fd_sc_hd__ff_100C_1v65.lib"),
    ("sf", 27, 1.8, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("fs", 27, 1.8, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
])
def test_liberty_nearest_the_corner(process, temp, vdd, name):
    assert sequencer.liberty_for(process, temp, vdd).name == name


def test_unknown_process_fails():
    with pytest.raises(RuntimeError, match="no hd Liberty"):
        sequencer.liberty_for("nokit", 27, 1.8)


def test_every_gate_of_the_synthesised_netlist_has_its_delays():
    text = sequencer.subcircuit("tt", 27, 1.8)
    models = [line for line in text.splitlines() if line.startswith(".model")]
    gates = [line for line in models if " d_" in line and "d_pulldown" not in line]
    assert len(gates) >= 5
    for line in gates:
        assert "rise_delay=" in line and "fall_delay=" in line, line
    for line in models:
        if "d_dff" in line:
            assert "clk_delay=" in line and ("set_delay=" in line or "reset_delay=" in line), line
        if "dac_bridge" in line:
            assert "t_rise=" in line and "t_fall=" in line, line
    assert text.count("dac_bridge") == 4


def test_assign_in_the_gate_netlist_fails():
    case = Path(__file__).parent / "cases" / "seq_with_assign.v"
    with pytest.raises(RuntimeError, match="assign statements have no XSPICE form"):
        sequencer.read_netlist(case)
