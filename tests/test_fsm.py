# ----------------------------------------------------------------------------
# test_fsm.py  trim search in Icarus and co-simulated in ngspice
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pelwideband.spice import SimulationError, run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "fsm_loop.sp"
TESTBENCH = ROOT / "tests" / "cases" / "fsm_ovr_tb.sv"
RTL = ROOT / "rtl" / "sar_fsm.sv"

PERIOD = 100e-9
RELEASE = 2.0e-6
PASS_A_HELD = 3.25e-6
PASS_B = 3.5e-6
FINAL = 4.9e-6
MAX_CYCLES = 26
CODE_NODES = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
NODES = CODE_NODES + ["v(swap)", "v(done)", "v(rail)", "v(vdd)"]

# name, target (LSB), comparator offset (LSB)
LOOPS = [
    ("code3", 3.3, 0.0),
    ("code12", 12.4, 0.0),
    ("code28", 28.3, 0.0),
    ("offset", 12.4, 2.7),
]

# override held across reset: swap 1 and code 6, asymmetric so that a
# reversed bit order shows
OVERRIDE_WORD = 0b100110

# a target above the DAC's range: both passes end at 31, and RAIL rises with DONE
RAIL_TARGET = 40.0


# ---- reference search -------------------------------------------------------

def search(threshold):
    """One pass: a bit is kept while the trial stays below the threshold."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if (code | bit) < threshold:
            code |= bit
    return code


def expected(target, offset):
    """Rounded mean of pass A (threshold target - offset) and pass B (target + offset)."""
    return (search(target - offset) + search(target + offset) + 1) >> 1


# ---- waveform reading -------------------------------------------------------

def read_waveforms(path):
    """Columns of an ngspice wrdata file (single scale, vector names), by name."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]}, not time")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    waves = dict(zip(names, data.T))
    missing = [name for name in NODES if name not in waves]
    if missing:
        raise ValueError(f"{path}: missing {missing}")
    if np.any(np.diff(waves["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return waves


def level(waves, node, time):
    """Logic level of a node at a time; fails on a voltage between the rails."""
    t = waves["time"]
    if not t[0] <= time <= t[-1]:
        raise ValueError(f"{time} s outside the run")
    volts = np.interp(time, t, waves[node])
    supply = np.interp(time, t, waves["v(vdd)"])
    if 0.1 * supply < volts < 0.9 * supply:
        raise ValueError(f"{node} at {volts:.3f} V of {supply:.3f} V at {time} s")
    return int(volts > 0.5 * supply)


def code_at(waves, time):
    value = 0
    for node in CODE_NODES:
        value = 2 * value + level(waves, node, time)
    return value


def rise_time(waves, node, after):
    """First upward crossing of half the supply after a time, or None."""
    t, volts = waves["time"], waves[node]
    high = (volts > 0.5 * waves["v(vdd)"]) & (t > after)
    index = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if index.size == 0:
        return None
    i = index[0]
    half = 0.5 * waves["v(vdd)"][i]
    return float(t[i - 1] + (half - volts[i - 1]) * (t[i] - t[i - 1]) / (volts[i] - volts[i - 1]))


def peak(waves, node, start, stop):
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if not inside.any():
        raise ValueError(f"no samples of {node} from {start} to {stop} s")
    return float(np.max(waves[node][inside]))


# ---- tools and runs ---------------------------------------------------------

def require_tools():
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the trim search cannot be built or run")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit cannot be found")


@pytest.fixture(scope="module")
def built():
    require_tools()
    make = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True)
    if make.returncode != 0:
        pytest.fail(f"make rtl failed:\n{make.stdout}\n{make.stderr}")
    vvp = ROOT / "build" / "sar_fsm.vvp"
    if not vvp.is_file():
        pytest.fail(f"make rtl did not write {vvp}")
    return vvp


def expand(text):
    """The project's includes read in, with $ROOT as the run folder's own link.

    ngspice folds sim_args to lower case, so the vvp is reached through a
    relative lower-case link rather than the checkout's own path.
    """
    def include(match):
        return expand((ROOT / match[1]).read_text())
    text = re.sub(r'(?im)^\.include\s+"\$ROOT/([^"]+)"\s*$', include, text)
    return re.sub(r"\$ROOT\b", "root", text)


def with_params(text, **values):
    for name, value in values.items():
        text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}", text)
        if count != 1:
            raise ValueError(f"the deck sets {name} {count} times, not once")
    return text


def run_loop(folder, **params):
    """The deck with its params set, run in a folder of its own: (log, error)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "root").symlink_to(ROOT, target_is_directory=True)
    deck = with_params(expand(DECK.read_text()), **params)
    try:
        return run(deck, folder, "fsm_loop"), None
    except SimulationError as error:
        return (folder / "fsm_loop.log").read_text(errors="replace"), str(error)


@pytest.fixture(scope="module")
def loops(built, tmp_path_factory):
    base = tmp_path_factory.mktemp("fsm_loop")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_loop, base / name, target=target, offset=offset) for name, target, offset in LOOPS}
        jobs["override"] = pool.submit(run_loop, base / "override", override=1, word=OVERRIDE_WORD)
        jobs["rail"] = pool.submit(run_loop, base / "rail", target=RAIL_TARGET)
        return {name: (base / name, *job.result()) for name, job in jobs.items()}


# ---- Icarus -----------------------------------------------------------------

def test_icarus_searches_and_overrides(built, tmp_path):
    image = tmp_path / "fsm_ovr_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(TESTBENCH)],
                                 capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"(?m)^(failures|unknown_outputs) = (\d+)$", result.stdout))
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout
    assert figures == {"failures": "0", "unknown_outputs": "0"}, result.stdout


# ---- co-simulation ----------------------------------------------------------

def finished_run(loops, name):
    folder, log, error = loops[name]
    assert error is None, error
    for sign in ("mismatched XSPICE/co-simulator", "Icarus shim failed"):
        assert sign not in log, f"{sign!r} in {folder / 'fsm_loop.log'}"
    return read_waveforms(folder / "fsm_loop.dat")


@pytest.mark.parametrize("name, target, offset", LOOPS, ids=[case[0] for case in LOOPS])
def test_loop_in_ngspice(loops, name, target, offset):
    waves = finished_run(loops, name)

    done_time = rise_time(waves, "v(done)", RELEASE)
    assert done_time is not None, "done never rose"
    cycles = (done_time - RELEASE) / PERIOD
    assert 0 < cycles <= MAX_CYCLES, f"done {cycles:.2f} cycles after reset release"
    assert peak(waves, "v(done)", 1.2e-6, done_time - 1e-9) < 0.1 * np.max(waves["v(vdd)"]), "done high early"

    assert code_at(waves, 1.9e-6) == 12, "reset code"
    assert level(waves, "v(swap)", 1.9e-6) == 0
    assert code_at(waves, PASS_A_HELD) == search(target - offset), "pass A"
    assert level(waves, "v(swap)", PASS_B) == 1, "pass B not swapped"

    code = code_at(waves, FINAL)
    assert code == expected(target, offset)
    assert abs(code - target) <= 1.0, f"code {code} for target {target}"
    assert level(waves, "v(done)", FINAL) == 1
    assert level(waves, "v(swap)", FINAL) == 0
    assert peak(waves, "v(rail)", 1.2e-6, FINAL) < 0.1 * np.max(waves["v(vdd)"]), "rail high in a mid-range search"


def test_override_in_ngspice(loops):
    waves = finished_run(loops, "override")
    assert rise_time(waves, "v(done)", 1.2e-6) is None, "done rose under override"
    assert code_at(waves, 1.9e-6) == 12, "reset code"
    for time in (2.45e-6, 3.5e-6, FINAL):
        assert code_at(waves, time) == OVERRIDE_WORD & 31
        assert level(waves, "v(swap)", time) == OVERRIDE_WORD >> 5
        assert level(waves, "v(done)", time) == 0
        assert level(waves, "v(rail)", time) == 0


def test_rail_in_ngspice(loops):
    waves = finished_run(loops, "rail")
    assert search(RAIL_TARGET) == 31
    done_time = rise_time(waves, "v(done)", RELEASE)
    rail_time = rise_time(waves, "v(rail)", RELEASE)
    assert done_time is not None and rail_time is not None, "done or rail never rose"
    assert abs(rail_time - done_time) < 1e-9, f"rail rose {1e9 * (rail_time - done_time):.2f} ns after done"
    assert peak(waves, "v(rail)", 1.2e-6, done_time - 1e-9) < 0.1 * np.max(waves["v(vdd)"]), "rail high before done"
    assert code_at(waves, FINAL) == 31
    assert level(waves, "v(rail)", FINAL) == 1
    assert level(waves, "v(done)", FINAL) == 1


def test_offset_cancelled_by_the_passes():
    """Without pass B the offset case would end 3 LSB low."""
    target, offset = LOOPS[3][1:]
    assert search(target - offset) == 9
    assert expected(target, offset) == 12


# ---- the readers on known waveforms -----------------------------------------

def synthetic(path, code_bits=(0, 1, 1, 0, 1), done_at=4.55e-6, columns=None):
    t = np.linspace(0, 5e-6, 5001)
    vdd = np.full_like(t, 1.8)
    data = {"time": t}
    for node, bit in zip(CODE_NODES, code_bits):
        data[node] = np.where(t > 3e-6, 1.8 * bit, 0.0)
    data["v(swap)"] = np.zeros_like(t)
    data["v(done)"] = np.clip((t - done_at) / 1e-9 + 0.5, 0, 1) * 1.8
    data["v(rail)"] = np.zeros_like(t)
    data["v(vdd)"] = vdd
    names = columns or list(data)
    lines = [" ".join(names)] + [" ".join(f"{data[n][i]:.9e}" for n in names) for i in range(t.size)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_reader_known_code_and_edge(tmp_path):
    synthetic(tmp_path / "a.dat")
    waves = read_waveforms(tmp_path / "a.dat")
    assert code_at(waves, 4.0e-6) == 0b01101
    assert code_at(waves, 2.0e-6) == 0
    assert rise_time(waves, "v(done)", RELEASE) == pytest.approx(4.55e-6, abs=1e-11)
    assert peak(waves, "v(done)", 1.2e-6, 4.5e-6) == 0.0


def test_reader_bit_order(tmp_path):
    synthetic(tmp_path / "a.dat", code_bits=(1, 0, 0, 0, 0))
    assert code_at(read_waveforms(tmp_path / "a.dat"), 4.0e-6) == 16
    synthetic(tmp_path / "b.dat", code_bits=(0, 0, 0, 0, 1))
    assert code_at(read_waveforms(tmp_path / "b.dat"), 4.0e-6) == 1


def test_reader_rejects_midrail_and_missing_edge(tmp_path):
    synthetic(tmp_path / "a.dat", done_at=6e-6)
    waves = read_waveforms(tmp_path / "a.dat")
    assert rise_time(waves, "v(done)", RELEASE) is None
    waves["v(code0)"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(ValueError):
        code_at(waves, 4.0e-6)


def test_reader_rejects_missing_and_garbled(tmp_path):
    names = ["time"] + [node for node in NODES if node != "v(done)"]
    synthetic(tmp_path / "missing.dat", columns=names)
    with pytest.raises(ValueError):
        read_waveforms(tmp_path / "missing.dat")
    synthetic(tmp_path / "garbled.dat")
    text = (tmp_path / "garbled.dat").read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(text[:100] + ["1.0e-6 0.5"] + text[101:]) + "\n")
    with pytest.raises(ValueError):
        read_waveforms(tmp_path / "garbled.dat")
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(ValueError):
        read_waveforms(tmp_path / "empty.dat")


def test_deck_params_set_once():
    text = DECK.read_text()
    assert ".param target=5.5" in with_params(text, target=5.5)
    with pytest.raises(ValueError):
        with_params(text, missing=1)
