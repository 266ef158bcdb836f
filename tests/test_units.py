# ----------------------------------------------------------------------------
# test_units.py  tests of the resistor-unit bench
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from pelwideband import units
from pelwideband.meas import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

Unit = units.Unit
KNOWN = {
    Unit("sky130_fd_pr__res_generic_po", 8.0, 1.0, 2): {"units_block": 1},
    Unit("sky130_fd_pr__res_high_po", 0.69, 20.7, 3): {"units_block": 1},
    Unit("sky130_fd_pr__res_high_po_2p85", 2.85, 7.0, 3): {"units_block": 2},
    Unit("sky130_fd_pr__res_high_po_5p73", 5.73, 5.0, 3): {"units_block": 1},
}


# ---- unit finder -------------------------------------------------------------

def test_known_units_and_a_duplicate_counted_once():
    found = units.find_units([CASES / "units_block.spice"])
    assert found == KNOWN


def test_a_resistor_with_no_l_fails():
    with pytest.raises(MeasurementError, match=r"units_no_l.spice:6: XR2: .*with no l"):
        units.find_units([CASES / "units_no_l.spice"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing netlist"):
        units.find_units([tmp_path / "absent.spice"])


def test_a_model_with_two_terminal_counts_fails(tmp_path):
    netlist = tmp_path / "pins.spice"
    netlist.write_text("XR1 a b 0 sky130_fd_pr__res_high_po_2p85 l=5\nXR2 a b sky130_fd_pr__res_high_po_2p85 l=5\n")
    with pytest.raises(MeasurementError, match="2 terminals, elsewhere 3"):
        units.find_units([netlist])


def test_a_width_model_with_another_w_fails(tmp_path):
    netlist = tmp_path / "wide.spice"
    netlist.write_text("XR1 a b 0 sky130_fd_pr__res_high_po_2p85 w=5.73 l=5\n")
    with pytest.raises(MeasurementError, match="width model"):
        units.find_units([netlist])


def test_deck_writes_each_unit_once(tmp_path):
    found = units.find_units([CASES / "units_block.spice"])
    text = units.deck(list(found), tmp_path / "kit dir" / "sky130.lib.spice", "hh")
    assert f'.lib "{tmp_path / "kit dir" / "sky130.lib.spice"}" hh' in text
    assert "XR0 n0 0 sky130_fd_pr__res_generic_po w=8 l=1\n" in text
    assert "XR1 n1 0 0 sky130_fd_pr__res_high_po w=0.69 l=20.7\n" in text
    assert "XR2 n2 0 0 sky130_fd_pr__res_high_po_2p85 l=7\n" in text
    assert text.count("sky130_fd_pr__res_") == 4
    assert "echo r3 = $&r3" in text


# ---- ngspice output ------------------------------------------------------------

def test_resistances_read_in_order():
    log = "Doing analysis\nr1 = 3.559678e+02\nr0 = 9.405296e+02\n"
    assert units.resistances(log, 2) == [940.5296, 355.9678]


def test_a_garbled_value_fails():
    with pytest.raises(MeasurementError, match="r1: unreadable"):
        units.resistances((CASES / "units_garbled.log").read_text(), 3)


def test_a_missing_value_fails():
    with pytest.raises(MeasurementError, match="no value for unit r2"):
        units.resistances("r0 = 940.5\nr1 = 355.9\n", 3)


def test_an_empty_log_fails():
    with pytest.raises(MeasurementError, match="r0, r1"):
        units.resistances("", 2)


def test_an_unphysical_value_fails():
    with pytest.raises(MeasurementError, match="r0 = -940"):
        units.resistances("r0 = -940.5\n", 1)


# ---- swing arithmetic -----------------------------------------------------------

def test_swing_both_orders():
    assert units.swing_pct(1140.0, 1000.0) == pytest.approx(14.0)
    assert units.swing_pct(1000.0, 1140.0) == pytest.approx(-12.2807, abs=1e-4)
    assert units.swing_pct(860.0, 1000.0) == pytest.approx(-14.0)


def test_swing_of_an_unphysical_value_fails():
    with pytest.raises(MeasurementError):
        units.swing_pct(940.0, 0.0)


def test_table_keeps_each_sign():
    found = {Unit("sky130_fd_pr__res_high_po_2p85", 2.85, 7.0, 3): {"bias_gen": 9},
             Unit("sky130_fd_pr__res_high_po", 0.69, 20.7, 3): {"ref_divider": 1}}
    results = {"combined": {"tt": [1000.0, 200.0], "high": [1140.0, 180.0], "low": [860.0, 250.0]},
               "ngspice": {"tt": [800.0, 400.0], "high": [1000.0, 300.0], "low": [700.0, 500.0]}}
    text = units.table(found, results)
    lines = text.splitlines()
    assert lines[0].split()[:4] == ["unit", "used", "in", "combined"]
    assert lines[2].split() == ["res_high_po_2p85", "l=7", "bias_gen", "9",
                                "1000.0", "+14.0", "-14.0", "800.0", "+25.0", "-12.5"]
    assert lines[3].split() == ["res_high_po", "w=0.69", "l=20.7", "ref_divider", "1",
                                "200.0", "-10.0", "+25.0", "400.0", "-25.0", "+25.0"]
