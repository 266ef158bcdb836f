# ----------------------------------------------------------------------------
# test_meas.py  tests of the measurement code on simulated networks
# ----------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from pelwideband import meas, spice
from pelwideband.meas import MeasurementError
from pelwideband.spice import SimulationError

CASES = Path(__file__).parent / "cases"
LOSS6 = 10 ** 0.6
LOSS3 = 10 ** 0.3
POINTS = 200


def simulate(folder, deck, text=None, name=None):
    """Run a deck of tests/cases in folder and return its log."""
    text = (CASES / f"{deck}.sp").read_text() if text is None else text
    return spice.run(text, folder, name or deck, minutes=1)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    for deck in ["pad6_sp", "pad3_sp", "pad6_noise", "pad3_noise", "oneway_sp", "oneway_swapped_sp"]:
        simulate(folder, deck)
    return folder


def network(f, s21_db, s11_db=None, s12=None):
    """A synthetic two-port of the given |S21| and |S11| in dB."""
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 0, 1] = s[:, 1, 0] if s12 is None else s12
    if s11_db is not None:
        s[:, 0, 0] = s[:, 1, 1] = 10 ** (np.asarray(s11_db) / 20)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)


def bumps(f, base, peaks, width):
    """base plus Gaussian bumps {centre: height}."""
    return base + sum(height * np.exp(-((f - centre) / width) ** 2) for centre, height in peaks.items())


# ---- attenuators ------------------------------------------------------------

@pytest.mark.parametrize("pad, loss_db", [("pad6", 6.0), ("pad3", 3.0)])
def test_pad_s_parameters(runs, pad, loss_db):
    net = meas.forward(meas.load_touchstone(runs / f"{pad}.s2p", points=POINTS, f_stop=20e9))
    figures = meas.band_figures(net)
    assert figures["s21_min_db"] == pytest.approx(-loss_db, abs=0.05)
    assert figures["s21_3g_db"] == pytest.approx(-loss_db, abs=0.05)
    assert figures["s11_max_db"] < -30

    # Matched pad: |S21|^2 = 1/L, Delta = -S21^2, K = (1 + 1/L^2) / (2/L)
    loss = 10 ** (loss_db / 10)
    figures = meas.stability(net)
    assert figures["delta_max"] == pytest.approx(1 / loss, rel=1e-3)
    assert figures["k_min"] == pytest.approx((1 + loss ** -2) * loss / 2, rel=1e-3)


@pytest.mark.parametrize("pad, loss_db", [("pad6", 6.0), ("pad3", 3.0)])
def test_pad_noise_figure(runs, pad, loss_db):
    freq, inoise_v2 = meas.read_noise(runs / f"{pad}_noise.txt", points=21, f_stop=4e9)
    assert meas.nf_max_db(freq, inoise_v2) == pytest.approx(loss_db, abs=0.05)
    assert np.allclose(meas.noise_figure(freq, inoise_v2), loss_db, atol=0.05)

    freq, inoise_v2 = meas.read_noise(runs / f"{pad}_noise_sq.txt", squared=True, points=21)
    assert meas.nf_max_db(freq, inoise_v2) == pytest.approx(loss_db, abs=0.05)


def test_port_noise_temperature(tmp_path):
    """The source resistor stays at 290 K with the pad at 105 C."""
    text = (CASES / "pad6_noise.sp").read_text()
    assert text.count(".temp 16.85") == 1
    simulate(tmp_path, "pad6_noise", text.replace(".temp 16.85", ".temp 105"), "pad6_hot")
    expected = 10 * math.log10(1 + (LOSS6 - 1) * (105 + 273.15) / 290)
    freq, inoise_v2 = meas.read_noise(tmp_path / "pad6_noise.txt", points=21)
    assert meas.nf_max_db(freq, inoise_v2) == pytest.approx(expected, abs=0.02)
    assert expected - 6.0 > 0.5


def test_plain_resistor_temp_is_offset(tmp_path):
    """Without the tnom = 0 model, temp=16.85 puts the port at 290 K + 27 K."""
    text = (CASES / "pad6_noise.sp").read_text()
    line = "rs  src p1 rport r=50 temp=16.85"
    assert text.count(line) == 1
    simulate(tmp_path, "pad6_noise", text.replace(line, "rs  src p1 50 temp=16.85"), "pad6_plain")
    expected = 10 * math.log10((290 + 27) / 290 + LOSS6 - 1)
    freq, inoise_v2 = meas.read_noise(tmp_path / "pad6_noise.txt", points=21)
    assert meas.nf_max_db(freq, inoise_v2) == pytest.approx(expected, abs=0.01)


def test_noise_figure_formula():
    k, t0, rs = 1.380649e-23, 290.0, 50.0
    freq = np.array([2e9, 3e9, 4e9])
    assert np.allclose(meas.noise_figure(freq, 4 * k * t0 * rs * np.array([1, 2, 4])), [0, 3.0103, 6.0206])
    assert np.allclose(meas.noise_figure(freq, 4 * k * t0 * 100 * np.ones(3), rs=100), 0)
    with pytest.raises(MeasurementError, match="not positive"):
        meas.noise_figure(freq, np.array([1e-18, 0, 1e-18]))


def test_nf_max_picks_worst():
    freq = np.linspace(1e9, 5e9, 401)
    floor = 4 * 1.380649e-23 * 290 * 50
    first = bumps(freq, 2.0, {2.2e9: 1.0, 3.7e9: 0.5, 1.5e9: 5.0, 4.5e9: 5.0}, 0.05e9)
    second = bumps(freq, 2.0, {2.2e9: 0.5, 3.7e9: 1.5, 1.5e9: 5.0, 4.5e9: 5.0}, 0.05e9)
    assert meas.nf_max_db(freq, floor * 10 ** (first / 10)) == pytest.approx(3.0, abs=1e-6)
    assert meas.nf_max_db(freq, floor * 10 ** (second / 10)) == pytest.approx(3.5, abs=1e-6)
    with pytest.raises(MeasurementError, match="does not cover"):
        meas.nf_max_db(freq[freq > 2.5e9], floor * 10 ** (first[freq > 2.5e9] / 10))


# ---- port order -------------------------------------------------------------

def test_forward_order(runs):
    net = meas.forward(meas.load_touchstone(runs / "oneway.s2p", points=POINTS))
    assert meas.band_figures(net)["s21_3g_db"] == pytest.approx(20 * math.log10(0.1265 * 25), abs=0.3)
    assert np.all(net.s_db[:, 0, 1] < -40)


def test_swapped_order(runs):
    net = meas.load_touchstone(runs / "oneway_swapped.s2p", points=POINTS)
    with pytest.raises(MeasurementError, match="port order swapped"):
        meas.forward(net)


def test_forward_synthetic():
    f = np.linspace(0.1e9, 20e9, 200)
    gain = np.where(f < 15e9, 10.0, -45.0)
    assert meas.forward(network(f, gain, s12=10 ** (-40 / 20))) is not None
    with pytest.raises(MeasurementError, match="port order swapped"):
        meas.forward(network(f, np.full(f.shape, -41.5), s12=10 ** (-40 / 20)))
    with pytest.raises(MeasurementError, match="not a forward network"):
        meas.forward(network(f, np.where(f < 8e9, -39.5, -40.5), s12=10 ** (-40 / 20)))


# ---- band figures and stability ---------------------------------------------

def test_band_figures_pick_worst():
    f = np.linspace(1e9, 6e9, 501)
    outside = {1.5e9: -20.0, 4.5e9: -20.0}
    first = network(f, bumps(f, -6.0, {2.5e9: -3.0, 3.5e9: -2.0, **outside}, 0.1e9),
                    bumps(f, -20.0, {2.2e9: 12.0, 3.8e9: 9.0, 1.5e9: 19.0, 4.5e9: 19.0}, 0.05e9))
    second = network(f, bumps(f, -6.0, {2.5e9: -2.0, 3.5e9: -3.5, **outside}, 0.1e9),
                     bumps(f, -20.0, {2.2e9: 9.0, 3.8e9: 13.0, 1.5e9: 19.0, 4.5e9: 19.0}, 0.05e9))
    figures = meas.band_figures(first)
    assert figures["s21_min_db"] == pytest.approx(-9.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-8.0, abs=1e-6)
    assert figures["s21_3g_db"] == pytest.approx(-6.0, abs=1e-3)
    figures = meas.band_figures(second)
    assert figures["s21_min_db"] == pytest.approx(-9.5, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-7.0, abs=1e-6)


def test_band_figures_interpolate_and_cover():
    f = np.arange(0.1e9, 20e9, 0.33e9)
    net = network(f, -6.0 + (f - 3e9) / 1e9)
    assert meas.band_figures(net)["s21_3g_db"] == pytest.approx(-6.0, abs=1e-9)
    assert meas.band_figures(net)["s21_min_db"] == pytest.approx(-7.0, abs=1e-9)
    assert meas.band_figures(network(f, -6.0 - (f - 3e9) / 1e9))["s21_min_db"] == pytest.approx(-7.0, abs=1e-9)
    with pytest.raises(MeasurementError, match="does not cover"):
        meas.band_figures(network(f[f > 2.5e9], np.zeros(np.sum(f > 2.5e9))))
    with pytest.raises(MeasurementError, match="does not cover"):
        meas.band_figures(network(f[f < 3.9e9], np.zeros(np.sum(f < 3.9e9))))


def test_band_edges_and_tilt():
    # S21 rising 1 dB/GHz: -7 dB at 2 GHz, -5 dB at 4 GHz, tilt -2 dB; falling gives +2 dB
    f = np.arange(0.1e9, 20e9, 0.33e9)
    rising = meas.band_figures(network(f, -6.0 + (f - 3e9) / 1e9))
    assert rising["s21_lo_db"] == pytest.approx(-7.0, abs=1e-9)
    assert rising["s21_hi_db"] == pytest.approx(-5.0, abs=1e-9)
    assert rising["tilt_db"] == pytest.approx(-2.0, abs=1e-9)
    falling = meas.band_figures(network(f, -6.0 - 3 * (f - 3e9) / 1e9))
    assert falling["tilt_db"] == pytest.approx(6.0, abs=1e-9)
    assert falling["s21_lo_db"] == pytest.approx(-3.0, abs=1e-9)


def test_stability_picks_worst():
    # S11 = S22 = 0, S12 = 0.1: K = (1 + |S12 S21|^2) / (2 |S12 S21|), |Delta| = |S12 S21|
    f = np.linspace(0.01e9, 30e9, 3000)
    outside = {0.05e9: 8.0, 25e9: 8.0}
    for peaks, worst in [({1e9: 2.0, 15e9: 1.0}, 0.40), ({1e9: 1.0, 15e9: 2.2}, 0.42)]:
        s21 = bumps(f, 2.0, {**peaks, **outside}, 0.02e9)
        figures = meas.stability(network(f, 20 * np.log10(s21), s12=0.1))
        assert figures["k_min"] == pytest.approx((1 + worst ** 2) / (2 * worst), rel=1e-6)
        assert figures["delta_max"] == pytest.approx(worst, rel=1e-6)


def test_stability_formula():
    f = np.linspace(0.1e9, 20e9, 11)
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = 0.5, 0.1, 2.0, 0.6
    figures = meas.stability(skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50))
    delta = 0.5 * 0.6 - 0.1 * 2.0
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-9)
    assert figures["k_min"] == pytest.approx((1 - 0.5 ** 2 - 0.6 ** 2 + delta ** 2) / (2 * 0.1 * 2.0), rel=1e-9)


# ---- bad files ----------------------------------------------------------------

def copy_lines(source, target, keep):
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(keep(lines)))
    return target


def test_touchstone_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        meas.load_touchstone(tmp_path / "absent.s2p")


def test_touchstone_cut_mid_row(runs, tmp_path):
    text = (runs / "pad6.s2p").read_text()
    middle = text.rindex("\n", 0, len(text) - 1) + 40
    (tmp_path / "cut.s2p").write_text(text[:middle])
    with pytest.raises(MeasurementError, match="truncated"):
        meas.load_touchstone(tmp_path / "cut.s2p")
    (tmp_path / "ragged.s2p").write_text(text[:middle] + "\n")
    with pytest.raises(MeasurementError, match="truncated, line .* fields, not 9"):
        meas.load_touchstone(tmp_path / "ragged.s2p")


def test_touchstone_rows_removed(runs, tmp_path):
    short = copy_lines(runs / "pad6.s2p", tmp_path / "short.s2p", lambda lines: lines[:-3])
    with pytest.raises(MeasurementError, match="truncated, 197 frequency rows where the sweep has 200"):
        meas.load_touchstone(short, points=POINTS)
    with pytest.raises(MeasurementError, match="short of 2e\\+10 Hz"):
        meas.load_touchstone(short, f_stop=20e9)
    with pytest.raises(MeasurementError, match="does not cover"):
        meas.stability(meas.load_touchstone(short))


def test_touchstone_garbled(runs, tmp_path):
    text = (runs / "pad6.s2p").read_text()
    field = text.splitlines()[60].split()[3]
    (tmp_path / "letters.s2p").write_text(text.replace(field, "abcdefghijkl", 1))
    with pytest.raises(MeasurementError, match="garbled, line .* field 'abcdefghijkl' is not a number"):
        meas.load_touchstone(tmp_path / "letters.s2p")

    def drop_field(lines):
        lines[60] = " ".join(lines[60].split()[:-1]) + "\n"
        return lines
    narrow = copy_lines(runs / "pad6.s2p", tmp_path / "narrow.s2p", drop_field)
    with pytest.raises(MeasurementError, match="garbled, line 61 has 8 fields, not 9"):
        meas.load_touchstone(narrow)


def test_touchstone_port_count(runs, tmp_path):
    shutil.copy(runs / "pad6.s2p", tmp_path / "pad6.s3p")
    with pytest.raises(MeasurementError, match="port count 3"):
        meas.load_touchstone(tmp_path / "pad6.s3p")
    one = tmp_path / "one.s1p"
    one.write_text("# Hz S RI R 50\n1e9 0.1 0\n2e9 0.1 0\n")
    with pytest.raises(MeasurementError, match="port count 1"):
        meas.load_touchstone(one)


def test_noise_file_faults(runs, tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        meas.read_noise(tmp_path / "absent.txt")

    text = (runs / "pad6_noise.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[:len(text) - 8])
    with pytest.raises(MeasurementError, match="truncated"):
        meas.read_noise(tmp_path / "cut.txt")
    last = text.rindex("\n", 0, len(text) - 1) + 1
    (tmp_path / "ragged.txt").write_text(text[:last] + text[last:].split()[0] + "\n")
    with pytest.raises(MeasurementError, match="truncated, line 21 has 1 fields, not 2"):
        meas.read_noise(tmp_path / "ragged.txt")

    short = copy_lines(runs / "pad6_noise.txt", tmp_path / "short.txt", lambda lines: lines[:-2])
    with pytest.raises(MeasurementError, match="19 frequency rows where the sweep has 21"):
        meas.read_noise(short, points=21)
    with pytest.raises(MeasurementError, match="does not cover"):
        meas.nf_max_db(*meas.read_noise(short))

    field = text.splitlines()[5].split()[1]
    (tmp_path / "letters.txt").write_text(text.replace(field, "abcdefghij", 1))
    with pytest.raises(MeasurementError, match="garbled, line .* field 'abcdefghij' is not a number"):
        meas.read_noise(tmp_path / "letters.txt")
    wide = copy_lines(runs / "pad6_noise.txt", tmp_path / "wide.txt",
                      lambda lines: lines[:5] + [lines[5].rstrip() + " 1.0\n"] + lines[6:])
    with pytest.raises(MeasurementError, match="garbled, line 6 has 3 fields, not 2"):
        meas.read_noise(wide)


# ---- ngspice runs -------------------------------------------------------------

def test_run_values(tmp_path):
    deck = """* values deck
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b) / 2
print half
echo "nf_max_db = 4.25"
echo "nf_max_db = 4.5"
.endc
.end
"""
    log = spice.run(deck, tmp_path, "values")
    found = spice.values(log)
    assert found["half"] == pytest.approx(0.375)
    assert found["nf_max_db"] == 4.5
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()
    assert (tmp_path / "values.sp").is_file() and (tmp_path / "values.log").is_file()


def test_values_parsing():
    log = "\n".join([
        "vmax                =  9.958335e-01 at=  1.600000e-08",
        "trise = 2.361559e-09 targ=  2.843243e-09 trig=  4.816835e-10",
        " .meas tran never when v(b)=5 failed!",
        "never = 1.0",
        "Stack = 0 bytes.",
        "Total elapsed time (seconds) = 0.008",
        "gain = 1.0,0.0",
        "phase = 1.0,2.0",
    ])
    assert spice.values(log) == {"vmax": 9.958335e-01, "trise": 2.361559e-09, "gain": 1.0}


@pytest.mark.parametrize("body, message", [
    ("v1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n", "no such vector"),
    ("v1 a 0 dc 1\nm1 a a 0 0 nomodel w=1u l=1u\n.op\n", "could not find a valid modelname"),
    (".include /nonexistent/models.spice\nv1 a 0 dc 1\nr1 a 0 1k\n.op\n", "Could not find include file"),
    ("v1 a 0 dc 1\nr1 a 0 1k\n.tran 1n 10n\n.meas tran never when v(a)=5\n.print tran v(a)\n", "measure +never"),
])
def test_run_errors(tmp_path, body, message):
    with pytest.raises(SimulationError, match=message):
        spice.run(f"* failing deck\n{body}.end\n", tmp_path, "bad")


def test_run_timeout(tmp_path):
    deck = "* long run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 10u\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="timed out"):
        spice.run(deck, tmp_path, "slow", minutes=0.01)
