# ----------------------------------------------------------------------------
# test_decks.py  the benches' own measurements, and decks in folders with spaces
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pelwideband import bench, spice

ROOT = Path(__file__).resolve().parents[1]


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the decks cannot be run")


def control(deck):
    """The .control section of benches/DECK.sp."""
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    found = re.findall(r"(?ms)^\.control$.*?^\.endc$", text)
    if len(found) != 1:
        raise ValueError(f"benches/{deck}.sp has {len(found)} .control sections, not one")
    return found[0]


# ---- dac_inl: a current of known bit weights in place of the DAC --------------

def bit(k):
    """Bit k of the swept code, as the deck's code sources take it."""
    return f"(floor(v(ncode)/{2 ** k}+0.001) - 2*floor(v(ncode)/{2 ** (k + 1)}+0.001))"


def dac_deck(weights, base=600e-6, unit=60e-6):
    law = f"{base:g} + {unit:g}*(" + " + ".join(f"{w:g}*{bit(k)}" for k, w in enumerate(weights)) + ")"
    return (f"dac_inl measurement on a current of known bit weights\n"
            f"VCODE ncode 0 0\nVST sts 0 0.35\nVMT sts st 0\nBMT st 0 I={{{law}}}\n"
            f"RIT itail 0 1k\nRVB vb1 0 1k\n{control('dac_inl')}\n.end\n")


def expected(weights, base=600e-6, unit=60e-6):
    codes = np.arange(32)
    current = base + unit * sum(w * ((codes >> k) & 1) for k, w in enumerate(weights))
    lsb = (current[31] - current[0]) / 31
    inl = (current - (current[0] + lsb * codes)) / lsb
    return {"inl_lsb": np.max(np.abs(inl)), "dnl_lsb": np.max(np.abs(np.diff(current) / lsb - 1)),
            "itail_code0_ua": current[0] * 1e6, "itail_code31_ua": current[31] * 1e6,
            "span_ratio": current[31] / current[0], "bit0_step_ua": unit * weights[0] * 1e6,
            **{f"bit{k}_ratio": w / weights[0] for k, w in enumerate(weights) if k}}


@pytest.mark.parametrize("weights", [(1, 2.1, 3.9, 8.2, 15.5), (1, 1.9, 4.2, 7.7, 16.4), (1.2, 2.4, 4.8, 9.6, 19.2)])
def test_dac_inl_known_weights(weights, tmp_path):
    require_ngspice()
    figures = spice.values(spice.run(dac_deck(weights), tmp_path, "dac_inl"))
    want = expected(weights)
    assert set(figures) == set(want)
    for name, value in want.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-9), name
    # a binary DAC of unit 1.2 is ideal: every ratio 2^k, no INL
    if weights[0] == 1.2:
        assert [figures[f"bit{k}_ratio"] for k in range(1, 5)] == pytest.approx([2, 4, 8, 16], rel=1e-6)
        assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)


def test_dac_inl_short_sweep_fails(tmp_path):
    require_ngspice()
    deck = dac_deck((1, 2.1, 3.9, 8.2, 15.5)).replace("dc VCODE 0 31 1", "dc VCODE 0 15 1")
    with pytest.raises(spice.SimulationError, match="16 codes, not 32"):
        spice.run(deck, tmp_path, "dac_inl")
    assert "bit1_ratio" not in spice.values((tmp_path / "dac_inl.log").read_text())


# ---- ref_divider_k: taps of known steps in place of the divider --------------

def divider_deck(k, flip_k=True, dv=0.054):
    """Taps about 1.0 V with steps dv and k dv; SWAP flips the dV step, and the k step with it unless flip_k is off."""
    sk = "(1 - 2*v(nsw))" if flip_k else "1"
    return (f"ref_divider_k measurement on taps of known steps\n"
            f"VREF vref 0 1.2\nRREF vref 0 60k\nVNSW nsw 0 0\nBSW swap 0 V={{1.8*v(nsw)}}\n"
            f"BIP vip 0 V={{1.0 + {dv / 2!r}*(1 - 2*v(nsw))}}\nBIN vin 0 V={{1.0 - {dv / 2!r}*(1 - 2*v(nsw))}}\n"
            f"BKP vkp 0 V={{1.0 + {k * dv / 2!r}*{sk}}}\nBKN vkn 0 V={{1.0 - {k * dv / 2!r}*{sk}}}\n"
            f"{control('ref_divider_k')}\n.end\n")


@pytest.mark.parametrize("k, err", [(19 / 7, 0.0), (3.0, 100 * (3 * 7 / 19 - 1)), (18 / 7, 100 * (1 - 18 / 19))])
def test_ref_divider_k_known_steps(k, err, tmp_path):
    require_ngspice()
    figures = spice.values(spice.run(divider_deck(k), tmp_path, "ref_divider_k"))
    assert figures["k_err_pct"] == pytest.approx(err, abs=1e-4)
    assert figures["k_swap0"] == pytest.approx(k, rel=1e-5)
    assert figures["k_swap1"] == pytest.approx(k, rel=1e-5)
    assert figures["signs_ok"] == 1
    assert figures["dv_mv"] == pytest.approx(54.0, rel=1e-5)
    assert figures["dv_swap1_mv"] == pytest.approx(-54.0, rel=1e-5)
    assert figures["dvk_mv"] == pytest.approx(54.0 * k, rel=1e-5)
    assert figures["vcm"] == pytest.approx(1.0, rel=1e-9)
    assert figures["istring_ua"] == pytest.approx(20.0, rel=1e-5)      # 1.2 V / 60 kohm


def test_ref_divider_k_unswapped_step_fails(tmp_path):
    # a quad that leaves VKP/VKN straight at SWAP = 1 keeps the magnitude but not the sign
    require_ngspice()
    figures = spice.values(spice.run(divider_deck(19 / 7, flip_k=False), tmp_path, "ref_divider_k"))
    assert figures["signs_ok"] == 0
    assert figures["k_err_pct"] == 100


# ---- paths with spaces ----------------------------------------------------------

DIVIDER = """* cells of a test run
.subckt divider top mid bot
R1 top mid {rtop}
R2 mid bot 3k
.ends divider
"""


def spaced_context(tmp_path, monkeypatch):
    """A bench context whose run folder, models and cells all sit in folders with spaces."""
    models, cells = tmp_path / "corner models" / "header.spice", tmp_path / "cell netlists" / "cells.spice"
    for path, text in ((models, ".param rtop=1k\n"), (cells, DIVIDER)):
        path.parent.mkdir()
        path.write_text(text)
    folder = tmp_path / "run folder" / "amp tt"
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", models), ("SIGNOFF_NETLIST", cells),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    return bench.Context()


def test_deck_in_folders_with_spaces(tmp_path, monkeypatch):
    require_ngspice()
    if not bench.KIT_CELLS.is_file():
        pytest.fail(f"{bench.KIT_CELLS} is missing: the kit's standard cells cannot be included")
    context = spaced_context(tmp_path, monkeypatch)
    context.folder.mkdir(parents=True)
    context.write_preamble()
    preamble = (context.folder / "preamble.inc").read_text().splitlines()
    assert f'.include "{context.netlist}"' in preamble
    # the preamble's models and cells lines; its top and fixture need the IP's cells
    lines = "\n".join(line for line in preamble if str(context.header) in line or str(context.netlist) in line)
    deck = (f'divider through the preamble\n{lines}\nV1 a 0 4\nX1 a b 0 divider\n'
            '.control\nop\necho "vmid = $&v(b)"\n.endc\n.end\n')
    figures = spice.values(spice.run(deck, context.folder, "divider"))
    assert figures["vmid"] == pytest.approx(3.0, rel=1e-9)      # 4 V x 3k / (1k + 3k)


def test_unquoted_include_breaks_at_the_space(tmp_path, monkeypatch):
    # the same deck with the cells' path written bare fails: the quotes are what carries it
    require_ngspice()
    context = spaced_context(tmp_path, monkeypatch)
    deck = (f"divider, bare include\n.include {context.header}\n.include {context.netlist}\nV1 a 0 4\nX1 a b 0 divider\n"
            '.control\nop\necho "vmid = $&v(b)"\n.endc\n.end\n')
    with pytest.raises(spice.SimulationError):
        spice.run(deck, context.folder, "divider")


def test_include_refuses_a_quote():
    assert spice.include(Path("/a b/c.spice")) == '.include "/a b/c.spice"'
    with pytest.raises(spice.SimulationError):
        spice.include('/a"b/c.spice')


def test_rig_drops_its_includes_in_a_folder_with_spaces(tmp_path):
    make = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True)
    if make.returncode != 0:
        pytest.fail(f"make rtl failed:\n{make.stdout}\n{make.stderr}")
    folder = tmp_path / "run folder"
    folder.mkdir()
    text = bench.rig(folder)
    assert (folder / "sar_fsm.vvp").resolve() == (ROOT / "build/sar_fsm.vvp").resolve()
    assert 'sim_args=["./sar_fsm.vvp"]' in text and "$ROOT" not in text
    assert not re.search(r"(?m)^\.include", text)
