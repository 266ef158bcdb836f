# ----------------------------------------------------------------------------
# test_package.py  tests of the supply-resonance and kick measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from pelwideband import meas, waves
from pelwideband.meas import MeasurementError

FREQ = np.logspace(8, np.log10(20e9), 231)


def tank(freq, f0, q, r=10.0):
    """Z of a parallel RLC of resistance r resonating at f0 with quality factor q."""
    w, w0 = 2 * np.pi * freq, 2 * np.pi * f0
    return r / (1 + 1j * q * (w / w0 - w0 / w))


def damped_supply(freq, l=1.25e-9, c=10e-12, r=None):
    """Z of a bond wire l against a decoupling capacitor c behind a series resistor r (default sqrt(l/c))."""
    w = 2 * np.pi * freq
    r = np.sqrt(l / c) if r is None else r
    zl, zc = 1j * w * l, r + 1 / (1j * w * c)
    return zl * zc / (zl + zc)


# ---- resonances ---------------------------------------------------------------

@pytest.mark.parametrize("f0, q", [(1e9, 5.0), (1.4e9, 1.5), (6e9, 12.0)])
def test_resonance_of_a_tank(f0, q):
    found = meas.resonances(FREQ, tank(FREQ, f0, q))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(f0, rel=0.02)
    assert found[0][1] == pytest.approx(q, rel=0.05)


@pytest.mark.parametrize("first, second", [(3.0, 8.0), (8.0, 3.0)])
def test_supply_q_takes_the_sharper_peak_in_either_order(first, second):
    z = tank(FREQ, 0.8e9, first) + tank(FREQ, 7e9, second)
    found = meas.resonances(FREQ, z)
    assert [f for f, _ in found] == [pytest.approx(0.8e9, rel=0.02), pytest.approx(7e9, rel=0.02)]
    assert meas.supply_q(FREQ, z) == pytest.approx(max(first, second), rel=0.1)


def test_undamped_wire_against_decoupling_rings():
    # 1.25 nH against 10 pF with 0.5 ohm in series: Q = sqrt(L/C) / R ~ 22
    q = meas.supply_q(FREQ, damped_supply(FREQ, r=0.5))
    assert q == pytest.approx(np.sqrt(1.25e-9 / 10e-12) / 0.5, rel=0.15)


def test_matched_damping_stays_near_one():
    # R = sqrt(L/C): the peak falls by 3 dB on the wire's side only
    assert 0.1 < meas.supply_q(FREQ, damped_supply(FREQ)) < 1.0


def test_no_resonance_in_a_resistor_or_an_inductor():
    assert meas.resonances(FREQ, np.full(FREQ.shape, 5.0 + 0j)) == []
    assert meas.supply_q(FREQ, 1j * 2 * np.pi * FREQ * 1e-9) == 0.0


def test_resonance_bad_input_raises():
    with pytest.raises(MeasurementError):
        meas.resonances(FREQ[:10], tank(FREQ, 1e9, 3)[:9])
    with pytest.raises(MeasurementError):
        meas.resonances(FREQ[::-1], tank(FREQ, 1e9, 3))
    z = tank(FREQ, 1e9, 3)
    z[5] = np.nan
    with pytest.raises(MeasurementError):
        meas.resonances(FREQ, z)


def write_impedance(path, freq, z):
    path.write_text("".join(f"{f:.8e} {v.real:.8e} {v.imag:.8e}\n" for f, v in zip(freq, z)))
    return path


def test_read_impedance_round_trip(tmp_path):
    z = tank(FREQ, 2e9, 4)
    freq, read = meas.read_impedance(write_impedance(tmp_path / "z.dat", FREQ, z), points=len(FREQ), f_stop=20e9)
    assert np.allclose(freq, FREQ) and np.allclose(read, z, rtol=1e-6)
    assert meas.supply_q(freq, read) == pytest.approx(4, rel=0.05)


def test_read_impedance_missing_truncated_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        meas.read_impedance(tmp_path / "none.dat")
    path = write_impedance(tmp_path / "z.dat", FREQ, tank(FREQ, 2e9, 4))
    text = path.read_text()
    (tmp_path / "cut.dat").write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        meas.read_impedance(tmp_path / "cut.dat", points=len(FREQ), f_stop=20e9)
    (tmp_path / "bad.dat").write_text(text.replace(text.split()[4], "x", 1))
    with pytest.raises(MeasurementError, match="garbled"):
        meas.read_impedance(tmp_path / "bad.dat")
    with pytest.raises(MeasurementError, match="truncated"):
        meas.read_impedance(path, points=len(FREQ) + 1)


# ---- kick ---------------------------------------------------------------------

TIME = np.linspace(0, 56e-9, 11201)
KICK = 1e-9


def ringing(tau, f=0.7e9, amplitude=0.02, kick=KICK):
    """A kick's response at RFOUT: a sine of `amplitude` decaying with time constant tau from `kick`."""
    t = TIME - kick
    return np.where(t > 0, amplitude * np.exp(-np.maximum(t, 0) / tau) * np.sin(2 * np.pi * f * t), 0.0)


@pytest.mark.parametrize("tau", [5e-9, 10e-9, 20e-9])
def test_ring_of_a_decaying_sine(tau):
    assert waves.ring(TIME, ringing(tau), KICK) == pytest.approx(np.exp(-50e-9 / tau), rel=0.15)


def test_steady_oscillation_rings_whole():
    assert waves.ring(TIME, ringing(1.0), KICK) == pytest.approx(1.0, abs=0.02)


def test_ring_measured_from_the_kick_not_the_record_start():
    late = ringing(5e-9, kick=5e-9)
    right = waves.ring(TIME, late, 5e-9, after=50e-9, window=1e-9)
    assert right == pytest.approx(np.exp(-10), rel=0.2)
    assert waves.ring(TIME, late, KICK, window=1e-9) > 2 * right


def test_ring_on_an_offset():
    assert waves.ring(TIME, 0.3 + ringing(10e-9), KICK) == pytest.approx(np.exp(-5), rel=0.15)


def test_ring_short_record_or_no_response_raises():
    with pytest.raises(MeasurementError, match="record spans"):
        waves.ring(TIME[TIME < 50e-9], ringing(10e-9)[TIME < 50e-9], KICK)
    with pytest.raises(MeasurementError, match="record spans"):
        waves.ring(TIME[TIME > 2e-9], ringing(10e-9)[TIME > 2e-9], KICK)
    with pytest.raises(MeasurementError, match="no response"):
        waves.ring(TIME, np.zeros_like(TIME), KICK)
    with pytest.raises(MeasurementError, match="no response"):
        waves.ring(TIME, ringing(10e-9, amplitude=5e-12), KICK)
