"""Tests of the gradient netlist writer"""

import pytest

import gradient

TABLE = """# column x_um active_bottom active_top lower_bottom lower_top
0 10.0 vss vss vss vss
1 20.0 d0a outp vss vss
2 30.0 tp_n0 tp_t0 tp_l0 tp_n0
3 40.0 tp_rn tp_t0 vss vss
4 50.0 d0b outn tp_l0 tp_d0
"""

NETLIST = """.subckt core outp outn
X1 outp__w1 d0a vss sky130_fd_pr__res_high_po_2p85 l=20
X2 d0b outn__w2 vss sky130_fd_pr__res_high_po_2p85 l=20
X3 xtp_n0 xtp_t0 vss sky130_fd_pr__res_high_po_2p85 l=20
X4 vrefn xtp_t0 vss sky130_fd_pr__res_high_po_2p85 l=20
X5 xtp_n0 net_30_1 vss sky130_fd_pr__res_high_po_2p85 l=20
X6 net_30_1 xtp_d0 vss sky130_fd_pr__res_high_po_2p85 l=20
X7 d0a g0a vrefp vrefp sky130_fd_pr__pfet_01v8 w=14 l=0.15
.ends core
"""


def lengths(lines):
    return {line.split()[0]: float(line.split()[-1][2:]) for line in lines if "res_high_po" in line}


def test_units_scale_with_their_column(tmp_path):
    table = tmp_path / "units"
    table.write_text(TABLE)
    found = lengths(gradient.apply(NETLIST.splitlines(), gradient.read_units(table), 10.0))
    # columns 1 to 4 hold units, so the array runs from x = 20 to 50 um
    assert found["X1"] == pytest.approx(20 * 0.9)
    assert found["X2"] == pytest.approx(20 * 1.1)
    assert found["X3"] == pytest.approx(20 * (1 + 0.1 * (30 - 35) / 15))
    assert found["X4"] == pytest.approx(20 * (1 + 0.1 * (40 - 35) / 15))
    assert found["X5"] == pytest.approx(20 * (1 + 0.1 * (30 - 35) / 15))
    assert found["X6"] == pytest.approx(20 * 1.1)


def test_transistors_are_left_alone(tmp_path):
    table = tmp_path / "units"
    table.write_text(TABLE)
    lines = gradient.apply(NETLIST.splitlines(), gradient.read_units(table), 10.0)
    assert "X7 d0a g0a vrefp vrefp sky130_fd_pr__pfet_01v8 w=14 l=0.15" in lines


def test_a_unit_missing_from_either_side_fails(tmp_path):
    table = tmp_path / "units"
    table.write_text(TABLE)
    places = gradient.read_units(table)
    with pytest.raises(gradient.GradientError, match="1 units in the table, 0 in the netlist"):
        gradient.apply([line for line in NETLIST.splitlines() if not line.startswith("X2")], places, 1.0)
    extra = NETLIST.replace(".ends", "X8 d5a outp vss sky130_fd_pr__res_high_po_2p85 l=20\n.ends")
    with pytest.raises(gradient.GradientError, match="d5a"):
        gradient.apply(extra.splitlines(), places, 1.0)


def test_missing_or_garbled_table_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    assert gradient.main([str(netlist), str(tmp_path / "absent"), str(tmp_path / "out.spice")]) == 1
    table = tmp_path / "units"
    table.write_text(TABLE.replace("20.0 d0a", "x d0a"))
    assert gradient.main([str(netlist), str(table), str(tmp_path / "out.spice")]) == 1
