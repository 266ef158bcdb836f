# ----------------------------------------------------------------------------
# waves.py  transient records of the calibration benches
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from .meas import MeasurementError

RELEASE = 2e-6      # reset release in benches/rig.inc
PERIOD = 100e-9     # 10 MHz clock
STEP = 200e-9       # override word period, benches/rig.inc
BITS = ["code4", "code3", "code2", "code1", "code0"]


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {"time": ..., name: ...} for the given vector names, in the order
    they were written. A missing, empty, truncated or garbled file raises.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing waveform file")
    lines = path.read_text(errors="replace").split("\n")
    if not lines[0].strip():
        raise MeasurementError(f"{path}: empty waveform file")
    header = lines[0].split()
    columns = 1 + len(names)
    if len(header) != columns or header[0].lower() != "time":
        raise MeasurementError(f"{path}: garbled header, {len(header)} names where time and {len(names)} vectors were written")
    wrong = [(found, name) for found, name in zip(header[1:], names) if found.lower() not in (name.lower(), f"v({name.lower()})")]
    if wrong:
        raise MeasurementError(f"{path}: the record holds {wrong[0][0]} where {wrong[0][1]} was expected")
    if lines[-1].strip():
        raise MeasurementError(f"{path}: truncated, last line has no end of line")
    rows = []
    for number, line in enumerate(lines[1:-1], 2):
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}: truncated or garbled, line {number} has {len(fields)} fields, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: garbled, line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: garbled, a value is not finite or time runs back")
    return {"time": table[:, 0]} | {name: table[:, i + 1] for i, name in enumerate(names)}


def sample(time, values, at):
    """Value at time `at`, linearly interpolated; outside the record raises."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"no sample at {at:.4g} s: the record spans {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, values))


def logic(volts, vdd):
    """1 above 80 % of vdd, 0 below 20 %, else an unknown level (raises)."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise MeasurementError(f"a logic line sits at {volts:.3f} V, between the rails of {vdd:g} V")


def first_crossing(time, values, level, after, rising=True):
    """First time after `after` that `values` crosses `level` in the given direction."""
    sign = 1 if rising else -1
    above = sign * (values - level) > 0
    for i in range(1, len(time)):
        if time[i] > after and above[i] and not above[i - 1]:
            v0, v1 = values[i - 1], values[i]
            crossing = float(time[i - 1] + (level - v0) / (v1 - v0) * (time[i] - time[i - 1]))
            if crossing >= after:
                return crossing
    return None


def code_at(record, at, vdd):
    """The 5-bit code that the buffered code lines carry at time `at`."""
    return sum(logic(sample(record["time"], record[name], at), vdd) << (4 - i) for i, name in enumerate(BITS))


def settle(record, vdd, release=RELEASE, period=PERIOD):
    """(clock cycles from reset release until DONE rises, time of the rise)."""
    rise = first_crossing(record["time"], record["done"], vdd / 2, release)
    if rise is None:
        raise MeasurementError("DONE never rises after reset release")
    return math.ceil((rise - release) / period - 1e-6), rise


def unknown_levels(record, vdd, start, stop, names, allow=2e-9):
    """Count of stretches longer than `allow` in which a logic line sits between 20 % and 80 % of vdd."""
    time = record["time"]
    window = (time >= start) & (time <= stop)
    count = 0
    for name in names:
        middle = window & (record[name] > 0.2 * vdd) & (record[name] < 0.8 * vdd)
        begin = None
        for i in range(len(time)):
            if middle[i] and begin is None:
                begin = time[i]
            if begin is not None and (not middle[i] or i == len(time) - 1):
                count += (time[i] - begin) > allow
                begin = None
    return count


def words(record, vdd):
    """The {swap, code} word that the buffered lines carry at each time point, -1 where a line is between rails."""
    word = np.zeros(len(record["time"]), dtype=int)
    known = np.ones(len(record["time"]), dtype=bool)
    for weight, name in zip((32, 16, 8, 4, 2, 1), ["swap", *BITS]):
        high, low = record[name] > 0.8 * vdd, record[name] < 0.2 * vdd
        known &= high | low
        word += weight * high
    return np.where(known, word, -1)


def sweep(record, vdd, start, margin=5e-9, stop=None):
    """Residual (mV) and CMP of the 64 override words, each read at the end of its own stretch.

    Word n = {swap, code} is applied some clock edges after start + n STEP;
    each is sampled `margin` before the end of the longest stretch in which
    the lines carry it, so a passing glitch through that word is not read.
    Words after `stop` (the search that follows an OVR exit) are not read.
    Returns (r0, r1, c0, c1): residual and comparator output for codes 0..31
    with swap 0, then with swap 1. A word that never shows raises.
    """
    time = record["time"]
    inside = (time >= start) & (time <= (time[-1] if stop is None else stop))
    carried = np.where(inside, words(record, vdd), -2)
    residual, cmp = [], []
    for n in range(64):
        edges = np.diff(np.concatenate([[0], (carried == n).astype(int), [0]]))
        begins, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
        if not begins.size:
            raise MeasurementError(f"the override word {n} never reaches the code lines")
        longest = np.argmax(time[ends] - time[begins])
        at = time[ends[longest]] - margin
        residual.append(1e3 * sample(time, record["residual"], at))
        cmp.append(logic(sample(time, record["cmp"], at), vdd))
    residual, cmp = np.array(residual), np.array(cmp)
    return residual[:32], residual[32:], cmp[:32], cmp[32:]


def best_code(r0, r1):
    """(best code, mean residual per code): the code whose mean of both swap states is nearest zero.

    With swap = 1 the steps are reversed, so the residual changes sign and the
    offsets do not: the mean residual is (r0 - r1) / 2.
    """
    r0, r1 = np.asarray(r0, dtype=float), np.asarray(r1, dtype=float)
    if r0.shape != (32,) or r1.shape != (32,):
        raise MeasurementError(f"the sweep holds {r0.size} and {r1.size} codes, not 32 each")
    mean = (r0 - r1) / 2
    return int(np.argmin(np.abs(mean))), mean


def supply_power_mw(record, start, stop):
    """Mean supply power in mW over a window, from the record of v(vsup) i(vsup).

    ngspice's source current is negative while the supply delivers power, so
    the record is negated; the 0.05-ohm source resistance is counted in.
    """
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"no samples between {start:.3g} and {stop:.3g} s")
    return float(1e3 * np.trapezoid(-record["power"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ring(time, values, kick, after=50e-9, window=5e-9, floor=1e-6):
    """Ring left `after` a kick at time `kick`, as a share of the response's peak.

    peak = max |v - v0| from the kick to kick + after, v0 the value at the
    kick; the ring is max |v - v0| over the `window` that starts `after` the
    kick. A record that ends before that window, starts after the kick, or
    whose peak stays below `floor` (no kick reached it) raises.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time[0] > kick or time[-1] < kick + after + window * (1 - 1e-6):
        raise MeasurementError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, not the kick at {kick:.4g} s "
                               f"and {(after + window) * 1e9:.4g} ns after it")
    swing = np.abs(values - sample(time, values, kick))
    peak = np.max(swing[(time >= kick) & (time < kick + after)], initial=0.0)
    late = np.max(swing[(time >= kick + after) & (time <= kick + after + window)], initial=0.0)
    if not peak > floor:
        raise MeasurementError(f"no response to the kick in the record: {peak:.3g} at most, {floor:.3g} the least")
    return float(late / peak)


def show(figures):
    """Print figures as the `name = value` lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def post(main, what):
    """Run a bench's post step on the run folder (argument or $SIGNOFF_DIR); a bad record exits 1 with its reason."""
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasurementError, KeyError) as error:
        print(f"Error: {what}: {error}")
        sys.exit(1)
