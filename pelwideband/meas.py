# ----------------------------------------------------------------------------
# meas.py  S-parameter, stability and noise figures of ngspice runs
# ----------------------------------------------------------------------------
import re
import warnings
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN


class MeasurementError(ValueError):
    """An input that cannot give a trustworthy figure."""


# ngspice prints 7 significant digits
TOLERANCE = 1e-6
FLOOR = 1e-20


# ---- file checks -----------------------------------------------------------

def _number(field):
    try:
        return float(field)
    except ValueError:
        return None


def _table(path, columns, what, touchstone=False):
    """Numeric rows of a whitespace table, each with exactly `columns` fields.

    Every fault names the file and the line: a missing or empty file, a last
    row cut short (fewer fields, or no final newline), a field that is not a
    number, or a row of the wrong width. A Touchstone file may carry ! comments
    and # option lines, a wrdata file one first line of vector names.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing {what} file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path}: empty {what} file")
    numbered = []
    for number, line in enumerate(text.split("\n"), 1):
        fields = (line.split("!", 1)[0] if touchstone else line).split()
        if fields and not (touchstone and fields[0].startswith("#")):
            numbered.append((number, fields))
    if not numbered:
        raise MeasurementError(f"{path}: no data rows in {what} file")
    if not touchstone and numbered[0][1][0].lower() == "frequency":
        numbered = numbered[1:]
    last = numbered[-1][0] if numbered else 0

    rows = []
    for number, fields in numbered:
        if number == last and not text.endswith("\n"):
            raise MeasurementError(f"{path}: truncated, line {number} has no end of line")
        if number == last and len(fields) < columns:
            raise MeasurementError(f"{path}: truncated, line {number} has {len(fields)} fields, not {columns}")
        values = [_number(field) for field in fields]
        bad = [field for field, value in zip(fields, values) if value is None]
        if bad:
            raise MeasurementError(f"{path}: garbled, line {number} field '{bad[0]}' is not a number")
        if len(fields) != columns:
            raise MeasurementError(f"{path}: garbled, line {number} has {len(fields)} fields, not {columns}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data rows in {what} file")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: garbled, a field is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: garbled, frequencies do not rise")
    return table


def _count(path, freq, points, f_stop):
    if points is not None and len(freq) != points:
        raise MeasurementError(f"{path}: truncated, {len(freq)} frequency rows where the sweep has {points}")
    if f_stop is not None and freq[-1] < f_stop * (1 - TOLERANCE):
        raise MeasurementError(f"{path}: truncated, last frequency {freq[-1]:.6g} Hz short of {f_stop:.6g} Hz")


# ---- S-parameters ----------------------------------------------------------

def load_touchstone(path, points=None, f_stop=None):
    """A 2-port Touchstone file from ngspice's wrs2p, as an skrf.Network.

    The rows are checked first (9 numeric fields each, whole last row), and
    against the sweep when `points` or `f_stop` is given, since ngspice's
    header carries no row count. scikit-rf parses the file.
    """
    path = Path(path)
    ports = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not ports:
        raise MeasurementError(f"{path}: not a Touchstone .s2p file name")
    if int(ports[1]) != 2:
        raise MeasurementError(f"{path}: port count {ports[1]}, not 2")
    table = _table(path, 9, "Touchstone", touchstone=True)
    if not re.search(r"(?m)^\s*#", path.read_text(errors="replace")):
        raise MeasurementError(f"{path}: garbled, no option line")
    _count(path, table[:, 0], points, None)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read it: {error}") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: port count {network.nports}, not 2")
    if len(network.f) != len(table):
        raise MeasurementError(f"{path}: {len(network.f)} frequencies read of {len(table)} rows")
    _count(path, network.f, None, f_stop)
    return network


def forward(network, f_lo=None, f_hi=None):
    """The network, once its port order is shown to run from port 1 to 2.

    With d = 20 log10 |S21| - 20 log10 |S12| at each frequency of the band
    (default the whole sweep): reciprocal when |d| <= 0.1 dB everywhere;
    swapped when d < -1 dB at more than half the points; forward when d > 0
    at more than half. Anything else raises as well.
    """
    f = network.f
    band = (f >= (f[0] if f_lo is None else f_lo)) & (f <= (f[-1] if f_hi is None else f_hi))
    if not np.any(band):
        raise MeasurementError("no frequency of the sweep in the band")
    difference = _db(network.s[band, 1, 0]) - _db(network.s[band, 0, 1])
    if not np.all(np.isfinite(difference)):
        raise MeasurementError("S21 or S12 is not finite")
    if np.all(np.abs(difference) <= 0.1):
        return network
    if np.mean(difference < -1.0) > 0.5:
        raise MeasurementError(
            f"port order swapped: |S12| exceeds |S21| by {-np.median(difference):.1f} dB (median)")
    if np.mean(difference > 0.0) <= 0.5:
        raise MeasurementError(
            f"not a forward network: |S21| exceeds |S12| at {100 * np.mean(difference > 0):.0f} % of points")
    return network


def _db(s):
    """20 log10 |s|, floored at -400 dB."""
    return 20 * np.log10(np.maximum(np.abs(s), FLOOR))


def _at(f, values, frequency):
    """The value at a sweep point, or interpolated linearly between two."""
    nearest = np.argmin(np.abs(f - frequency))
    if abs(f[nearest] - frequency) <= frequency * TOLERANCE:
        return values[nearest]
    return np.interp(frequency, f, values)


def _in_band(f, values, f_lo, f_hi, what):
    """Values at the sweep points inside [f_lo, f_hi] and at both edges."""
    if f[0] > f_lo * (1 + TOLERANCE) or f[-1] < f_hi * (1 - TOLERANCE):
        raise MeasurementError(
            f"{what}: sweep {f[0]:.6g}-{f[-1]:.6g} Hz does not cover {f_lo:.6g}-{f_hi:.6g} Hz")
    inside = values[(f >= f_lo) & (f <= f_hi)]
    found = np.concatenate([inside, [_at(f, values, f_lo), _at(f, values, f_hi)]])
    if np.any(np.isnan(found)):
        raise MeasurementError(f"{what}: a value in the band is not a number")
    return found


def band_figures(network, f_lo=2e9, f_hi=4e9, f0=3e9):
    """Gain and match over the band.

    s21_min_db = min over f_lo..f_hi of 20 log10 |S21|
    s11_max_db = max over f_lo..f_hi of 20 log10 |S11|
    s21_3g_db  = 20 log10 |S21| at f0, interpolated linearly in dB
    s21_lo_db, s21_hi_db = the same at f_lo and f_hi
    tilt_db    = s21_lo_db - s21_hi_db, positive where the gain falls with frequency
    """
    f = network.f
    s21 = _db(network.s[:, 1, 0])
    s11 = _db(network.s[:, 0, 0])
    in_band = _in_band(f, s21, f_lo, f_hi, "S21")
    low, high = in_band[-2], in_band[-1]
    return {
        "s21_min_db": float(np.min(in_band)),
        "s11_max_db": float(np.max(_in_band(f, s11, f_lo, f_hi, "S11"))),
        "s21_3g_db": float(_in_band(f, s21, f0, f0, "S21 at f0")[-1]),
        "s21_lo_db": float(low),
        "s21_hi_db": float(high),
        "tilt_db": float(low - high),
    }


def stability(network, f_lo=0.1e9, f_hi=20e9):
    """Rollett stability over the band.

    K     = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12| |S21|)  (skrf's stability)
    Delta = S11 S22 - S12 S21
    k_min is the least K, delta_max the largest |Delta|.
    """
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    rollett = network.stability
    return {
        "k_min": float(np.min(_in_band(network.f, rollett, f_lo, f_hi, "K"))),
        "delta_max": float(np.max(_in_band(network.f, delta, f_lo, f_hi, "Delta"))),
    }


# ---- supply impedance ------------------------------------------------------

def read_impedance(path, points=None, f_stop=None):
    """(frequency, complex Z) from an ngspice `wrdata FILE real(z) imag(z)` record of an AC run,
    written under wr_singlescale: three fields a row, f, Re Z, Im Z."""
    table = _table(path, 3, "impedance")
    _count(Path(path), table[:, 0], points, f_stop)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def _half_power(f, magnitude, peak, step):
    """Frequency where |Z| first falls to |Z(peak)|/sqrt(2) walking from `peak` by `step` (+1 or -1),
    linear between the two points around it; None where |Z| turns up or the sweep ends first."""
    level = magnitude[peak] / np.sqrt(2)
    i = peak
    while 0 <= i + step < len(f):
        j = i + step
        if magnitude[j] <= level:
            share = (magnitude[i] - level) / (magnitude[i] - magnitude[j])
            return f[i] + share * (f[j] - f[i])
        if magnitude[j] > magnitude[i]:
            return None
        i = j
    return None


def resonances(freq, z):
    """[(f0, Q)] of the resonances of an impedance over its sweep, by rising frequency.

    A resonance is a local maximum of |Z| inside the sweep at f0, with
    Q = f0 / (f_hi - f_lo) between the points where |Z| has fallen to
    |Z(f0)|/sqrt(2) on either side, or Q = f0 / (2 |f_side - f0|) from the
    one side that falls so far before |Z| turns up again. A maximum that
    falls by less than 3 dB on both sides is not counted.
    """
    f = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(z))
    if f.shape != magnitude.shape or f.size < 3:
        raise MeasurementError("an impedance needs one value a frequency, three at least")
    if not np.all(np.isfinite(magnitude)) or np.any(np.diff(f) <= 0):
        raise MeasurementError("impedance not finite, or frequencies that do not rise")
    found = []
    for i in range(1, len(f) - 1):
        if not (magnitude[i] > magnitude[i - 1] and magnitude[i] >= magnitude[i + 1]):
            continue
        low, high = _half_power(f, magnitude, i, -1), _half_power(f, magnitude, i, +1)
        if low is not None and high is not None:
            q = f[i] / (high - low)
        elif low is not None or high is not None:
            q = f[i] / (2 * abs((low if low is not None else high) - f[i]))
        else:
            continue
        found.append((float(f[i]), float(q)))
    return found


def supply_q(freq, z):
    """Largest Q among the resonances of a supply impedance, 0 where it has none (see resonances)."""
    return max((q for _, q in resonances(freq, z)), default=0.0)


# ---- noise -----------------------------------------------------------------

def noise_figure(freq, inoise_v2, rs=50.0, t0=290.0):
    """Noise figure in dB at each frequency.

    NF = 10 log10(inoise^2 / (4 k t0 rs)), with inoise^2 ngspice's input-
    referred noise density (V^2/Hz) at the source that drives the port
    resistor rs, which is held at t0 and noisy, the load noiseless.
    """
    freq = np.asarray(freq, dtype=float)
    inoise_v2 = np.asarray(inoise_v2, dtype=float)
    if freq.shape != inoise_v2.shape:
        raise MeasurementError("frequency and noise arrays differ in length")
    if not np.all(np.isfinite(inoise_v2)) or np.any(inoise_v2 <= 0):
        raise MeasurementError("noise density is not positive and finite")
    return 10 * np.log10(inoise_v2 / (4 * BOLTZMANN * t0 * rs))


def read_noise(path, squared=False, points=None, f_stop=None):
    """(frequency, inoise^2 in V^2/Hz) from ngspice's `wrdata FILE inoise_spectrum`.

    wrdata writes two columns, frequency and value, with one line of names
    first under `set wr_vecnames`. ngspice writes V/sqrt(Hz), which is squared
    here, unless `set sqrnoise` was given: pass squared=True for that file.
    """
    table = _table(path, 2, "noise")
    _count(Path(path), table[:, 0], points, f_stop)
    if np.any(table[:, 1] <= 0):
        raise MeasurementError(f"{path}: garbled, a noise density is not positive")
    return table[:, 0], table[:, 1] if squared else table[:, 1] ** 2


def nf_max_db(freq, inoise_v2, rs=50.0, t0=290.0, f_lo=2e9, f_hi=4e9):
    """Largest noise figure over f_lo..f_hi, in dB (see noise_figure)."""
    freq = np.asarray(freq, dtype=float)
    figure = noise_figure(freq, inoise_v2, rs, t0)
    return float(np.max(_in_band(freq, figure, f_lo, f_hi, "NF")))
