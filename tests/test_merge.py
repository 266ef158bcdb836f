# ----------------------------------------------------------------------------
# test_merge.py  tests of the finger merge of extracted leaves
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from pelwideband import merge
from pelwideband.meas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

LEAF = """* leaf, extracted by Magic
.subckt leaf D G S VDD VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 S G D VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X4 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.6 ps=4 w=5 l=0.15
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.6 ps=4 w=5 l=0.15
X7 G VDD VSS sky130_fd_pr__res_high_po_2p85 l=1.5
Cw0 D G 1.5e-15
.ends leaf
"""


# the schematic of LEAF: M1 one device of 3 fingers, M2 a 2 um finger of its own
SCHEMATIC = """* leaf  schematic
.subckt leaf D G S VDD VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=3 AD=2.5 AS=2.5 PD=16 PS=16 ; 3 x 5 um
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XM3 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15
+ W=5 nf=1
XR1 G VDD VSS sky130_fd_pr__res_high_po_2p85 l=1.5
.ends leaf
"""

# trim_dac's bit 1: two single fingers, as the kit's pfet W=4 nf=2 bin has no valid model
BIT1_DRAWN = """* dac, extracted by Magic
.subckt dac IREF D1 VDD
X7 VDD IREF d1 VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.61 ps=4.7 w=2 l=4
X9 d1 IREF VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.55 ps=4.4 w=2 l=4
.ends dac
"""
BIT1_SCHEMATIC = """.subckt dac IREF D1 VDD
XMU1A D1 IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; two single fingers
XMU1B D1 IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
.ends dac
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "X"}


def param(words, name):
    return float(next(word.split("=")[1] for word in words[6:] if word.startswith(name + "=")))


def test_parallel_fingers_become_one_device():
    merged = devices(merge.merge_fingers(LEAF))
    m1 = merged["X0"]
    assert m1[1:6] == ["D", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert param(m1, "w") == pytest.approx(15.0)
    assert param(m1, "nf") == 3
    # areas follow the net: X1 is listed from S to D, so its ad counts on S
    assert param(m1, "ad") == pytest.approx(0.825 + 0.825 + 0.825)
    assert param(m1, "as") == pytest.approx(1.55 + 0.825 + 0.825)
    assert param(m1, "pd") == pytest.approx(5.33 * 3)
    assert param(m1, "ps") == pytest.approx(10.62 + 5.33 + 5.33)
    assert "X1" not in merged and "X2" not in merged


def test_other_width_model_and_lines_stay():
    text = merge.merge_fingers(LEAF)
    merged = devices(text)
    assert param(merged["X3"], "w") == pytest.approx(2.0) and param(merged["X3"], "nf") == 1
    assert merged["X4"][5] == "sky130_fd_pr__nfet_01v8" and param(merged["X4"], "nf") == 1
    assert "X7 G VDD VSS sky130_fd_pr__res_high_po_2p85 l=1.5" in text.splitlines()
    assert "Cw0 D G 1.5e-15" in text.splitlines()
    assert text.splitlines()[0] == "* leaf, extracted by Magic" and text.splitlines()[-1] == ".ends leaf"


def test_shorted_dummies_keep_their_junctions():
    dummy = devices(merge.merge_fingers(LEAF))["X5"]
    assert param(dummy, "nf") == 2 and param(dummy, "w") == pytest.approx(10.0)
    assert param(dummy, "ad") + param(dummy, "as") == pytest.approx(2 * (0.4 + 0.6))


@pytest.mark.parametrize("bad", ["ad=0.825 pd=5.33 as=1.55 ps=10.62 l=0.15",
                                 "ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5u l=0.15",
                                 "ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15 m=2"])
def test_unreadable_device_fails(bad):
    text = LEAF.replace("ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15", bad)
    with pytest.raises(MeasurementError):
        merge.merge_fingers(text)


# ---- the schematic's split --------------------------------------------------

def test_bit1_fingers_stay_two_devices():
    merged = devices(merge.merge_fingers(BIT1_DRAWN, merge.schematic_split(BIT1_SCHEMATIC)))
    assert sorted(merged) == ["X7", "X9"]
    for name in ("X7", "X9"):
        assert merged[name][5] == "sky130_fd_pr__pfet_01v8"
        assert param(merged[name], "w") == pytest.approx(2.0) and param(merged[name], "nf") == 1
        assert param(merged[name], "l") == pytest.approx(4.0)
    # each keeps its own finger's junctions and orientation
    assert merged["X7"][1:5] == ["VDD", "IREF", "d1", "VDD"] and param(merged["X7"], "as") == pytest.approx(0.61)
    assert merged["X9"][1:5] == ["d1", "IREF", "VDD", "VDD"] and param(merged["X9"], "as") == pytest.approx(0.55)
    # without the schematic the two fingers are the W=4 nf=2 device
    alone = devices(merge.merge_fingers(BIT1_DRAWN))
    assert list(alone) == ["X7"] and param(alone["X7"], "nf") == 2


def test_group_merges_as_before_with_its_schematic():
    split = merge.schematic_split(SCHEMATIC)
    assert merge.merge_fingers(LEAF, split) == merge.merge_fingers(LEAF)
    merged = devices(merge.merge_fingers(LEAF, split))
    assert param(merged["X0"], "nf") == 3 and param(merged["X0"], "w") == pytest.approx(15.0)
    assert param(merged["X5"], "nf") == 2          # dummies: no schematic device, one device as before


def test_unequal_split_in_schematic_order():
    drawn = BIT1_DRAWN.replace("X9 ", "X8 VDD IREF d1 VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=4\nX9 ")
    schematic = BIT1_SCHEMATIC.replace("XMU1B D1 IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1",
                                       "XMU1B D1 IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=2")
    merged = devices(merge.merge_fingers(drawn, merge.schematic_split(schematic)))
    assert sorted(merged) == ["X7", "X8"]
    assert param(merged["X7"], "nf") == 1 and param(merged["X7"], "w") == pytest.approx(2.0)
    assert param(merged["X8"], "nf") == 2 and param(merged["X8"], "w") == pytest.approx(4.0)
    assert param(merged["X8"], "ad") + param(merged["X8"], "as") == pytest.approx(1 + 0.58 + 1 + 0.55)


@pytest.mark.parametrize("fingers", [1, 3])
def test_count_not_split_as_schematic_fails(fingers):
    extra = "X9 d1 IREF VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.55 ps=4.4 w=2 l=4\n"
    drawn = BIT1_DRAWN.replace(extra, "" if fingers == 1 else extra * 2)
    with pytest.raises(MeasurementError, match=r"^%d fingers .* do not split as the schematic's XMU1A nf=1, XMU1B nf=1" % fingers):
        merge.merge_fingers(drawn, merge.schematic_split(BIT1_SCHEMATIC))


def test_schematic_read_with_continuations_and_comments():
    split = merge.schematic_split(SCHEMATIC)
    lvt = split[("g", "vss", "sky130_fd_pr__nfet_01v8_lvt", 0.15, frozenset(("d", "s")))]
    assert sorted((width, names) for width, names in lvt) == [(2.0, [("XM2", 1)]), (5.0, [("XM1", 3)])]
    assert split[("g", "vss", "sky130_fd_pr__nfet_01v8", 0.15, frozenset(("d", "s")))] == [(5.0, [("XM3", 1)])]


def test_trim_dac_schematic_splits_bit1():
    split = merge.schematic_split((ROOT / "blocks/trim_dac.spice").read_text())
    bit1 = split[("iref", "vdd", "sky130_fd_pr__pfet_01v8", 4.0, frozenset(("d1", "vdd")))]
    assert bit1 == [(2.0, [("XMU1A", 1), ("XMU1B", 1)])]


@pytest.mark.parametrize("bad", ["W=2u nf=1", "L=4 nf=1", "L=4 W=2 nf=1.5", "L=4 W=2 nf=1 m=2", "L=4 W={wu} nf=1"])
def test_garbled_schematic_device_fails(bad):
    schematic = BIT1_SCHEMATIC.replace("L=4 W=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; two", bad + " ; two")
    with pytest.raises(MeasurementError, match="XMU1A"):
        merge.schematic_split(schematic)


def test_schematic_without_mos_fails():
    with pytest.raises(MeasurementError, match="no MOS"):
        merge.schematic_split(".subckt dac A B\nXR1 A B B sky130_fd_pr__res_high_po_2p85 l=1.5\n.ends dac\n")


# ---- the command ------------------------------------------------------------

def merge_command(*paths):
    return subprocess.run([sys.executable, "-m", "pelwideband.merge", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_writes_and_fails(tmp_path):
    source, schematic, target = tmp_path / "leaf.spice", tmp_path / "leaf_schematic.spice", tmp_path / "out" / "leaf.spice"
    source.write_text(LEAF)
    schematic.write_text(SCHEMATIC)
    run = merge_command(source, schematic, target)
    assert run.returncode == 0 and len(devices(target.read_text())) == 5
    source.write_text(LEAF.split(".ends")[0])
    run = merge_command(source, schematic, target)
    assert run.returncode == 1 and run.stdout.startswith("Error: merge:")
    run = merge_command(tmp_path / "none.spice", schematic, target)
    assert run.returncode == 1 and run.stdout.startswith("Error: merge:")
    run = merge_command(source, schematic)
    assert run.returncode == 1 and "usage" in run.stdout


def test_command_splits_and_fails_on_the_schematic(tmp_path):
    source, schematic, target = tmp_path / "dac.spice", tmp_path / "dac_schematic.spice", tmp_path / "dac_merged.spice"
    source.write_text(BIT1_DRAWN)
    schematic.write_text(BIT1_SCHEMATIC)
    run = merge_command(source, schematic, target)
    assert run.returncode == 0, run.stdout
    assert sorted(devices(target.read_text())) == ["X7", "X9"]
    for text, sign in [(None, "No such file"),                                        # missing
                       (BIT1_SCHEMATIC.replace(".ends dac", ""), "subcircuit"),        # cut short
                       (BIT1_SCHEMATIC.replace("dac", "leaf"), "not the schematic of dac"),
                       (BIT1_SCHEMATIC.replace("W=2 nf=1 AD", "W=2 nf=one AD"), "XMU1A"),
                       ("\x00\x01garbage\n", "subcircuit")]:
        target.unlink(missing_ok=True)
        if text is None:
            schematic.unlink()
        else:
            schematic.write_text(text)
        run = merge_command(source, schematic, target)
        assert run.returncode == 1 and run.stdout.startswith("Error: merge:") and sign in run.stdout, run.stdout
        assert not target.exists()


# ---- coupling between two nets --------------------------------------------------

# two capacitors between D1 and S1, one written each way, and one to another net
COUPLED = """* leaf, extracted by Magic
.subckt leaf D1 S1 G1 VSS
X0 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 D1 S1 5.25e-14
Cw1 G1 S1 1.7e-14
Cw2 s1 d1 2.5f
Cw3 D1 VSS 8e-15
.ends leaf
"""


def test_coupling_sums_both_orders():
    assert merge.coupling(COUPLED, "D1", "S1") == pytest.approx(55.0e-15, rel=1e-9)
    assert merge.coupling(COUPLED, "S1", "D1") == pytest.approx(55.0e-15, rel=1e-9)
    assert merge.coupling(COUPLED, "G1", "S1") == pytest.approx(17.0e-15, rel=1e-9)
    assert merge.coupling(COUPLED, "G1", "VSS") == 0.0


@pytest.mark.parametrize("nets", [("D1", "PK1"), ("D2", "S1")])
def test_coupling_to_a_missing_net_fails(nets):
    with pytest.raises(MeasurementError, match=r"net (PK1|D2) not in the netlist"):
        merge.coupling(COUPLED, *nets)


@pytest.mark.parametrize("bad", ["Cw0 D1 S1 52.5x", "Cw0 D1 S1 e-14", "Cw0 D1 S1"])
def test_coupling_garbled_capacitor_fails(bad):
    with pytest.raises(MeasurementError, match="Cw0"):
        merge.coupling(COUPLED.replace("Cw0 D1 S1 5.25e-14", bad), "D1", "S1")


def test_command_prints_coupling_and_fails_on_a_missing_net(tmp_path):
    source, schematic, target = tmp_path / "leaf.spice", tmp_path / "leaf_schematic.spice", tmp_path / "leaf_merged.spice"
    source.write_text(LEAF.replace("Cw0 D G 1.5e-15", "Cw0 D G 1.5e-15\nCw1 S D 4.25e-14"))
    schematic.write_text(SCHEMATIC)
    run = merge_command(source, schematic, target, "D", "S")
    assert run.returncode == 0, run.stdout
    assert run.stdout.strip().startswith("leaf: D-S capacitance 42.5 fF, extracted")
    target.unlink()
    run = merge_command(source, schematic, target, "D1", "S")
    assert run.returncode == 1 and run.stdout.startswith("Error: merge:") and "net D1 not in the netlist" in run.stdout
    assert not target.exists()
    run = merge_command(source, schematic, target, "D")
    assert run.returncode == 1 and "usage" in run.stdout
