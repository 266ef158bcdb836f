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


def test_command_writes_and_fails(tmp_path):
    source, target = tmp_path / "leaf.spice", tmp_path / "out" / "leaf.spice"
    source.write_text(LEAF)
    run = subprocess.run([sys.executable, "-m", "pelwideband.merge", str(source), str(target)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and len(devices(target.read_text())) == 5
    source.write_text(LEAF.split(".ends")[0])
    run = subprocess.run([sys.executable, "-m", "pelwideband.merge", str(source), str(target)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and run.stdout.startswith("Error: merge:")
    run = subprocess.run([sys.executable, "-m", "pelwideband.merge", str(tmp_path / "none.spice"), str(target)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
