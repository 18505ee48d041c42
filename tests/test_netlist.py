import pytest

from eldtick.netlist import (add_to_subcircuit, device_paths, flatten, inline_includes, logical_lines, subcircuit_ports,
                             subcircuits, xhigh_restore)

NETLIST = """
* two levels, one xhigh at each
.subckt pair A B VSS
xr1 A m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
xr2 m B VSS sky130_fd_pr__res_high_po w=0.35
+ l=100
.ends pair
.subckt top T VSS
xp T n VSS pair
xq n VSS VSS pair
xr3 T VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5 ; a comment
.ends top
"""


def test_continuations_and_comments():
    lines = logical_lines(NETLIST)
    assert "xr2 m B VSS sky130_fd_pr__res_high_po w=0.35 l=100" in lines
    assert not any(line.startswith("*") for line in lines)
    assert all(";" not in line for line in lines)


def test_paths_through_two_levels():
    paths = device_paths(NETLIST, ["xdut a 0 top"], "sky130_fd_pr__res_xhigh_po")
    assert paths == ["xdut.xp.xr1", "xdut.xq.xr1", "xdut.xr3"]


def test_paths_skip_kit_devices_at_the_top():
    top = ["xdut a 0 top", "xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1"]
    assert len(device_paths(NETLIST, top, "sky130_fd_pr__res_xhigh_po")) == 3


def test_unknown_subcircuit_fails():
    with pytest.raises(ValueError):
        device_paths(NETLIST, ["xdut a 0 nosuchcell"], "sky130_fd_pr__res_xhigh_po")


def test_twice_defined_subcircuit_fails():
    with pytest.raises(ValueError):
        subcircuits(NETLIST + ".subckt pair A B VSS\n.ends\n")


def test_restore_alters_every_body():
    circuit, control, count = xhigh_restore(NETLIST, ["xdut a 0 top"])
    assert count == 3
    assert "alter @b.xdut.xq.xr1.brbody[tc1] = $&xhigh_tc1" in control
    assert sum("[tc2] = 2.7e-06" in line for line in control) == 3
    assert any("sw_sky130_fd_pr__res_xhigh_po_rs" in line for line in circuit)


def test_restore_with_no_xhigh_fails():
    with pytest.raises(ValueError):
        xhigh_restore(NETLIST, ["xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1"])


def test_missing_include_fails(tmp_path):
    with pytest.raises(ValueError):
        inline_includes(".include nosuchfile.spice\n", base=tmp_path)


EXTRACTED = """
.subckt core VDD VSS TOP
X0 TOP m VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 m VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
C0 TOP VSS 1f
.ends core
"""


def test_restore_reaches_the_extracted_xhigh_body():
    circuit, control, count = xhigh_restore(EXTRACTED, ["xdut vdd 0 top core"])
    assert count == 1
    assert any("@b.xdut.x0.x0.brbody[tc1]" in line for line in control)


def test_flatten_names_nets_by_path():
    devices = flatten(NETLIST, "top")
    assert [path for path, *_ in devices] == ["xp.xr1", "xp.xr2", "xq.xr1", "xq.xr2", "xr3"]
    path, model, nets, params = devices[2]
    assert nets == ["n", "xq.m", "VSS"]
    assert params == {"w": "0.35", "l": "10"}


def test_flatten_refuses_a_wrong_port_count():
    with pytest.raises(ValueError):
        flatten(NETLIST + ".subckt bad A\nxp A pair\n.ends bad\n", "bad")


def test_ports_in_order():
    assert subcircuit_ports(NETLIST)["top"] == ["T", "VSS"]


def test_line_added_inside_its_subcircuit():
    text = add_to_subcircuit(NETLIST, "pair", "vforce m VSS 0.5")
    assert subcircuits(text)["pair"][-1] == ["vforce", "m", "VSS", "0.5"]
    assert ["vforce", "m", "VSS", "0.5"] not in subcircuits(text)["top"]


def test_line_added_to_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        add_to_subcircuit(NETLIST, "nokit_cell", "vforce m VSS 0.5")


EXTRACTED_WIDTHS = """
.subckt core TOP VSS
X0 TOP a VSS sky130_fd_pr__res_xhigh_po_1p41 l=73.47
X1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 b VSS VSS sky130_fd_pr__res_high_po_0p35 l=84.8
.ends
"""


def test_restore_finds_extracted_cells_of_every_width():
    circuit, control, count = xhigh_restore(EXTRACTED_WIDTHS, ["xdut top 0 core"])
    assert count == 2
    assert "alter @b.xdut.x0.x0.brbody[tc1] = $&xhigh_tc1" in control
    assert "alter @b.xdut.x1.x0.brbody[tc1] = $&xhigh_tc1" in control
