# ----------------------------------------------------------------------------
# test_waves.py  tests of the calibration record measurements
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pelwideband import calib, waves
from pelwideband.meas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EDGE = 0.4e-9       # buffer edge
NS = 1e-9
US = 1e-6
LINES = ["code4", "code3", "code2", "code1", "code0"]     # MSB first


# ---- synthetic records -----------------------------------------------------

def write_wrdata(path, names, columns):
    """A file in ngspice's wrdata layout (wr_singlescale, wr_vecnames)."""
    with open(path, "w") as file:
        file.write("".join(f" {name:<15}" for name in ["time", *names]) + "\n")
        np.savetxt(file, np.column_stack(columns), fmt="% .8e ", delimiter="")
    return Path(path)


def pwl(time, points):
    """Piecewise-linear wave through (t, v) points."""
    t, v = zip(*points)
    return np.interp(time, t, v)


def line(time, initial, events, vdd=VDD):
    """Logic line from its initial level and (t, level) changes."""
    level = initial
    points = [(time[0], level * vdd)]
    for t, new in events:
        if new != level:
            points += [(t, level * vdd), (t + EDGE, new * vdd)]
            level = new
    points.append((time[-1], level * vdd))
    return pwl(time, points)


def done_record(points, stop=6 * US):
    """DONE alone, on a 0.1 ns grid."""
    time = np.linspace(0, stop, round(stop / (0.1 * NS)) + 1)
    return {"time": time, "done": pwl(time, [(0, 0), *points, (stop, points[-1][1])])}


# cal record: search ends on code 11; the sweep's mean residual is
# GAIN (c - CENTRE) mV, nearest zero at code 13, on a common OFFSET
FINAL = 11
GAIN = 3.0
CENTRE = 12.8
OFFSET = 20.0
DONE_RISE = 4.5505 * US     # 0.5 ns after the 26th clock edge
# search steps (us, code)
SEARCH = [(2.2505, 16), (2.4505, 8), (2.6505, 12), (2.8505, 10), (3.0505, 11),
          (3.4505, 16), (3.6505, 8), (3.8505, 12), (4.0505, 14), (4.2505, 13), (4.4505, FINAL)]
# OVR falls at 18.9 us; the search that follows ends on code 12, DONE 29 cycles later
LEAVE = 18.9 * US
EXIT_FINAL = 12
EXIT_RISE = 21.7505 * US
EXIT_SEARCH = [(19.1505, 16), (19.3505, 8), (19.5505, 12), (21.6505, EXIT_FINAL)]


def mean_mv(code):
    return GAIN * (code - CENTRE)


def word_level(n):
    """Residual (V) of override word n = {swap, code}."""
    code, swap = n % 32, n // 32
    return 1e-3 * ((-1) ** swap * mean_mv(code) + OFFSET)


def cal_record(park=None):
    """Complete cal record on a 1 ns grid; park = (line, t) holds a line at vdd/2 for 20 ns."""
    time = np.linspace(0, 23 * US, 23001)
    # codes after release, then override words from 5.95 us
    codes = [(t * US, c) for t, c in SEARCH] + [(5.9505 * US, 0)]
    words = [(calib.OVERRIDE + n * 200 * NS + 150.5 * NS, n) for n in range(1, 64)]
    codes += [(t, n % 32) for t, n in words] + [(t * US, c) for t, c in EXIT_SEARCH]
    record = {"time": time}
    for i, name in enumerate(LINES):
        record[name] = line(time, (12 >> (4 - i)) & 1, [(t, (c >> (4 - i)) & 1) for t, c in codes])
    record["done"] = line(time, 0, [(DONE_RISE - EDGE / 2, 1), (5.9505 * US, 0), (EXIT_RISE - EDGE / 2, 1)])
    record["swap"] = line(time, 0, [(3.3505 * US, 1), (4.4505 * US, 0), (words[31][0], 1)])
    record["rstn"] = line(time, 0, [(2 * US, 1)])
    record["ovr"] = line(time, 0, [(5.7 * US, 1), (LEAVE, 0)])
    # comparator: high from code 13 with swap 0, inverted with swap 1
    cmp = [(2.3 * US, 1), (2.5 * US, 0), (3.5 * US, 1), (3.7 * US, 0)]
    cmp += [(calib.OVERRIDE + n * 200 * NS + 160 * NS, int((n % 32 >= 13) != (n >= 32))) for n in range(64)]
    record["cmp"] = line(time, 0, cmp)
    # residual: settles 20 ns after each code
    points = [(0, word_level(FINAL))]
    level = word_level(FINAL)
    for t, n in [(5.9505 * US, 0), *words]:
        points += [(t, level), (t + 20 * NS, word_level(n))]
        level = word_level(n)
    record["residual"] = pwl(time, points + [(time[-1], level)])
    # power: 21.6 mW across the window, more outside it
    record["power"] = pwl(time, [(0, -0.040), (4.899 * US, -0.040), (4.9 * US, -0.0216),
                                 (5.6 * US, -0.0216), (5.601 * US, -0.030), (time[-1], -0.030)])
    if park is not None:
        name, t = park
        record[name] = np.where((time >= t) & (time <= t + 20 * NS), VDD / 2, record[name])
    return record


EXPECTED = {
    "settle_cycles": 26,
    "code": FINAL,
    "best_code": 13,
    "code_error_lsb": 2,
    "code_error_signed": -2,
    "exit_cycles": 29,
    "exit_code": EXIT_FINAL,
    "exit_error_lsb": 1,
    "residual_mv": pytest.approx(mean_mv(FINAL), abs=1e-9),
    "power_mw": pytest.approx(21.6, rel=1e-9),
    "cmp_code0": 0,
    "cmp_code31": 1,
    "unknown_outputs": 0,
}


# ---- read_wrdata -----------------------------------------------------------

NAMES = ["v(a)", "v(b)", "power"]
TABLE = [[0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.5, 1.8, 1.8], [1.0, 0.9, 0.1, 0.0], [-7e-3, -6e-3, -5e-3, -4e-3]]


@pytest.fixture
def wrfile(tmp_path):
    return write_wrdata(tmp_path / "w.dat", NAMES, TABLE)


def test_read_wrdata_columns(wrfile):
    record = waves.read_wrdata(wrfile, ["a", "b", "power"])
    assert list(record) == ["time", "a", "b", "power"]
    for key, column in zip(record, TABLE):
        assert record[key] == pytest.approx(column, rel=1e-12, abs=1e-30)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        waves.read_wrdata(tmp_path / "none.dat", NAMES)


@pytest.mark.parametrize("cut", [
    lambda text: text[:-1],                                  # no final newline
    lambda text: text[:-12],                                 # last line cut mid-field
    lambda text: text.rsplit(" ", 3)[0] + "\n",              # last line short of fields
    lambda text: "",                                         # empty
    lambda text: text.split("\n")[0] + "\n",                 # header alone
    lambda text: text.split("\n")[0] + "\n" + text.split("\n")[1] + "\n",   # one point
], ids=["newline", "mid-field", "fields", "empty", "header", "one-point"])
def test_read_wrdata_truncated(wrfile, cut):
    wrfile.write_text(cut(wrfile.read_text()))
    with pytest.raises(MeasurementError):
        waves.read_wrdata(wrfile, NAMES)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("5.00000000e-01", "5.0000x000e-01"),     # letters in a field
    lambda text: text.replace("power", "power v(c)"),                # one name too many
    lambda text: text.replace(" v(b)", "", 1),                       # one name too few
    lambda text: text.replace("time", "freq", 1),                    # not a time record
    lambda text: text.replace("1.00000000e-09", "5.00000000e-09", 1),  # time runs back
    lambda text: text.replace("1.80000000e+00", "nan", 1),           # not finite
    lambda text: text.replace("\n", "\n\n", 2),                      # blank line
    lambda text: text.replace("e-03 \n", "e-03 1.0\n", 1),             # a field too many
], ids=["letters", "names+1", "names-1", "scale", "time-back", "nan", "blank", "fields+1"])
def test_read_wrdata_garbled(wrfile, garble):
    text = wrfile.read_text()
    assert garble(text) != text
    wrfile.write_text(garble(text))
    with pytest.raises(MeasurementError):
        waves.read_wrdata(wrfile, NAMES)


def test_read_wrdata_names_in_their_order(wrfile):
    with pytest.raises(MeasurementError, match="v\\(a\\) where b"):
        waves.read_wrdata(wrfile, ["b", "a", "power"])
    with pytest.raises(MeasurementError, match="power where rail"):
        waves.read_wrdata(wrfile, ["a", "b", "rail"])


def test_read_wrdata_fewer_names_than_written(wrfile):
    with pytest.raises(MeasurementError, match="header"):
        waves.read_wrdata(wrfile, NAMES[:2])


# ---- sample, logic, first_crossing -----------------------------------------

def test_sample_interpolates_and_bounds():
    time, values = np.array([0, 10 * NS]), np.array([0.0, 1.0])
    assert waves.sample(time, values, 2.5 * NS) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        waves.sample(time, values, 10.1 * NS)
    with pytest.raises(MeasurementError):
        waves.sample(time, values, -0.1 * NS)


@pytest.mark.parametrize("volts, bit", [(1.45, 1), (1.8, 1), (0.35, 0), (0.0, 0)])
def test_logic_levels(volts, bit):
    assert waves.logic(volts, VDD) == bit


@pytest.mark.parametrize("volts", [1.43, 0.9, 0.37])
def test_logic_mid_rail_raises(volts):
    with pytest.raises(MeasurementError):
        waves.logic(volts, VDD)


def test_first_crossing_direction():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    values = np.array([0, 1.8, 1.8, 0, 0, 1.8])
    assert waves.first_crossing(time, values, 0.9, 0) == pytest.approx(0.5 * NS)
    assert waves.first_crossing(time, values, 0.9, 0, rising=False) == pytest.approx(2.5 * NS)
    assert waves.first_crossing(time, values, 0.9, 1.5 * NS) == pytest.approx(4.5 * NS)
    assert waves.first_crossing(time, values, 0.9, 5.1 * NS) is None


def test_first_crossing_not_before_after():
    # the 4.5 ns crossing lies in the step that holds 4.6 ns, but before it
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    values = np.array([0, 1.8, 1.8, 0, 0, 1.8])
    assert waves.first_crossing(time, values, 0.9, 4.6 * NS) is None


# ---- settle ----------------------------------------------------------------

@pytest.mark.parametrize("rise, cycles", [
    (4.55, 26),     # on the 26th rising edge
    (4.52, 26),     # 25.2 cycles: a started cycle counts
    (4.5, 25),      # exactly 25 periods after release
    (4.5005, 26),
    (2.06, 1),
])
def test_settle_cycles(rise, cycles):
    record = done_record([(rise * US - 0.2 * NS, 0), (rise * US + 0.2 * NS, VDD)])
    count, at = waves.settle(record, VDD)
    assert count == cycles
    assert at == pytest.approx(rise * US, abs=1e-15)


def test_settle_never_rises():
    with pytest.raises(MeasurementError):
        waves.settle(done_record([(1 * US, 0)]), VDD)


def test_settle_stuck_high_raises():
    with pytest.raises(MeasurementError):
        waves.settle(done_record([(0.5 * US, 0), (0.6 * US, VDD)]), VDD)


@pytest.mark.parametrize("fall", [1.5, 2.1])
def test_settle_counts_rise_after_release(fall):
    # high through the supply ramp, low by or after release, then the real rise
    record = done_record([(0.5 * US, 0), (0.6 * US, VDD), (fall * US, VDD), (fall * US + 1 * NS, 0),
                          (4.55 * US - 0.2 * NS, 0), (4.55 * US + 0.2 * NS, VDD)])
    count, at = waves.settle(record, VDD)
    assert (count, at) == (26, pytest.approx(4.55 * US, abs=1e-15))


# ---- code_at ---------------------------------------------------------------

def code_record(levels):
    time = np.array([0, 1 * US])
    return {"time": time} | {name: np.full(2, level) for name, level in zip(LINES, levels)}


@pytest.mark.parametrize("position", range(5))
def test_code_at_each_bit(position):
    # code4 is the MSB
    levels = [VDD if i == position else 0.0 for i in range(5)]
    assert waves.code_at(code_record(levels), 0.5 * US, VDD) == 16 >> position


def test_code_at_pattern():
    assert waves.code_at(code_record([VDD, 0, VDD, VDD, 0]), 0.5 * US, VDD) == 22


def test_code_at_mid_rail_raises():
    with pytest.raises(MeasurementError):
        waves.code_at(code_record([VDD, 0, VDD / 2, VDD, 0]), 0.5 * US, VDD)


# ---- unknown_levels --------------------------------------------------------

def level_record():
    """a parked at vdd/2 for 10 ns, b a 1 ns edge at 50 ns, c parked for 3 ns."""
    time = np.linspace(0, 200 * NS, 2001)
    a = pwl(time, [(0, 0), (19.8 * NS, 0), (20 * NS, VDD / 2), (30 * NS, VDD / 2), (30.2 * NS, VDD), (200 * NS, VDD)])
    b = pwl(time, [(0, 0), (50 * NS, 0), (51 * NS, VDD), (200 * NS, VDD)])
    c = pwl(time, [(0, 0), (100 * NS, 0), (100.2 * NS, VDD / 2), (103.2 * NS, VDD / 2), (103.4 * NS, 0), (200 * NS, 0)])
    return {"time": time, "a": a, "b": b, "c": c}


@pytest.mark.parametrize("names, start, stop, count", [
    (["a"], 0, 200 * NS, 1),            # 10 ns park counts once
    (["b"], 0, 200 * NS, 0),            # a 1 ns edge does not
    (["c"], 0, 200 * NS, 1),            # 3 ns park, longer than 2 ns
    (["a", "b", "c"], 0, 200 * NS, 2),
    (["a", "c"], 40 * NS, 200 * NS, 1),  # a lies before the window
    (["a", "c"], 0, 90 * NS, 1),         # c lies after it
])
def test_unknown_levels(names, start, stop, count):
    assert waves.unknown_levels(level_record(), VDD, start, stop, names) == count


def test_unknown_levels_parked_at_end():
    record = level_record()
    record["b"] = np.where(record["time"] > 150 * NS, VDD / 2, record["b"])
    assert waves.unknown_levels(record, VDD, 0, 200 * NS, ["b"]) == 1
    assert waves.unknown_levels(record, VDD, 0, 170 * NS, ["b"]) == 1


# ---- words, sweep ----------------------------------------------------------

def word_lines(time, events, skew=0.0):
    """Swap and code lines carrying (t, word) events; falling edges lead by skew."""
    lines = {}
    for weight, name in zip((32, 16, 8, 4, 2, 1), ["swap", *LINES]):
        level, changes = 0, []
        for t, word in events:
            bit = int(word & weight > 0)
            if bit != level:
                changes.append((t - skew if bit < level else t, bit))
                level = bit
        lines[name] = line(time, 0, changes)
    return lines


def test_words_weights():
    time = np.array([0, 1 * US])
    record = {"time": time} | word_lines(time, [(0, 0)])
    for weight, name in zip((32, 16, 8, 4, 2, 1), ["swap", *LINES]):
        one = dict(record) | {name: np.full(2, VDD)}
        assert list(waves.words(one, VDD)) == [weight, weight]
    record["code1"] = np.array([0.0, VDD / 2])
    assert list(waves.words(record, VDD)) == [0, -1]


R0 = 1.5 * np.arange(32) - 7.0                     # mV, swap 0
R1 = 40.0 - 2.0 * np.arange(32) + 0.25 * (np.arange(32) % 3)
C0 = (np.arange(32) * 5) % 7 < 3
C1 = (np.arange(32) * 3) % 5 < 2
START = 6 * US


def sweep_record(stop=19 * US, skew=0.0, order=range(64), before=()):
    """Word n reaches the lines 150.5 ns after START + n 200 ns; the residual settles 150 ns later."""
    time = np.linspace(5.9 * US, stop, round((stop - 5.9 * US) / NS) + 1)
    arrive = [5.9505 * US] + [START + n * 200 * NS + 150.5 * NS for n in range(1, 64)]
    levels = np.concatenate([R0, R1]) * 1e-3
    bits = np.concatenate([C0, C1]).astype(int)
    points, level = [(time[0], 0.1)], 0.1
    for n, t in enumerate(arrive):
        points += [(t, level), (t + 150 * NS, levels[n])]
        level = levels[n]
    residual = pwl(time, points + [(time[-1], level)])
    cmp = line(time, 0, [(t + 100 * NS, bits[n]) for n, t in enumerate(arrive)])
    events = list(before) + list(zip(arrive, order))
    return {"time": time, "residual": residual, "cmp": cmp} | word_lines(time, events, skew)


def test_sweep_order_and_timing():
    r0, r1, c0, c1 = waves.sweep(sweep_record(), VDD, START)
    assert r0 == pytest.approx(R0, abs=1e-9)
    assert r1 == pytest.approx(R1, abs=1e-9)
    assert list(c0) == list(C0.astype(int))
    assert list(c1) == list(C1.astype(int))


def test_sweep_missing_word_raises():
    with pytest.raises(MeasurementError):
        waves.sweep(sweep_record(stop=18.7 * US), VDD, START)


def test_sweep_word_before_start_does_not_count():
    # word 40 shows only before the sweep; its slot carries 41
    order = [41 if n == 40 else n for n in range(64)]
    record = sweep_record(order=order, before=[(5.91 * US, 40)])
    assert 40 in waves.words(record, VDD)
    with pytest.raises(MeasurementError):
        waves.sweep(record, VDD, START)


def test_sweep_ignores_glitch_words():
    # code lines fall 1.5 ns before they rise: 15 -> 16 passes through word 0
    record = sweep_record(skew=1.5 * NS)
    assert 0 in waves.words(record, VDD)[(record["time"] > 9.34 * US) & (record["time"] < 9.36 * US)]
    r0, r1, c0, c1 = waves.sweep(record, VDD, START)
    assert r0 == pytest.approx(R0, abs=1e-9)
    assert r1 == pytest.approx(R1, abs=1e-9)


# ---- best_code -------------------------------------------------------------

CODES = np.arange(32)


@pytest.mark.parametrize("zero, best", [(12.3, 12), (12.7, 13)])
def test_best_code_nearer_side(zero, best):
    g = 4.0 * (CODES - zero)
    code, mean = waves.best_code(g, -g)
    assert code == best
    assert mean == pytest.approx(g)


def test_best_code_common_offset_cancels():
    # alone, r0 is nearest zero at code 0 and the plain sum is flat
    g, o = 4.0 * (CODES - 12.7), 50.0
    code, mean = waves.best_code(g + o, -g + o)
    assert code == 13
    assert mean == pytest.approx(g)


@pytest.mark.parametrize("zero, slope, best", [(3.2, 2.0, 3), (3.2, -2.0, 3), (27.9, 2.0, 28), (27.9, -2.0, 28)])
def test_best_code_picks_minimum_anywhere(zero, slope, best):
    g = slope * (CODES - zero)
    assert waves.best_code(g, -g)[0] == best
    assert waves.best_code(g[::-1], -g[::-1])[0] == 31 - best


@pytest.mark.parametrize("n0, n1", [(31, 31), (33, 33), (0, 0), (64, 64)])
def test_best_code_wrong_length_raises(n0, n1):
    with pytest.raises(MeasurementError):
        waves.best_code(np.ones(n0), np.zeros(n1))


@pytest.mark.parametrize("n0, n1", [(32, 31), (32, 1), (1, 32)])
def test_best_code_unequal_lengths_raise(n0, n1):
    with pytest.raises(MeasurementError):
        waves.best_code(np.ones(n0), np.zeros(n1))


# ---- supply_power_mw -------------------------------------------------------

def test_supply_power_sign_and_unit():
    time = np.linspace(0, 10 * US, 1001)
    assert waves.supply_power_mw({"time": time, "power": np.full(1001, -0.0216)}, 5.0 * US, 5.5 * US) == pytest.approx(21.6, rel=1e-12)


def test_supply_power_time_weighted_window():
    # ramp 20 to 23.2 mW across the window, sampled unevenly; 100 mW outside
    time = np.unique(np.concatenate([np.linspace(0, 10 * US, 101), np.linspace(5.0 * US, 5.1 * US, 401)]))
    power = np.where((time >= 5.0 * US) & (time <= 5.5 * US), -0.020 - 0.0032 * (time - 5.0 * US) / (0.5 * US), -0.1)
    assert waves.supply_power_mw({"time": time, "power": power}, 5.0 * US, 5.5 * US) == pytest.approx(21.6, rel=1e-9)


def test_supply_power_empty_window_raises():
    time = np.array([0, 4.9, 5.2, 6.0]) * US
    with pytest.raises(MeasurementError):
        waves.supply_power_mw({"time": time, "power": -np.ones(4)}, 5.0 * US, 5.5 * US)


# ---- calib -----------------------------------------------------------------

def test_figures_complete_record():
    assert calib.figures(cal_record(), VDD) == EXPECTED


@pytest.mark.parametrize("name, at", [("code2", 3.0 * US), ("swap", 5.0 * US), ("done", 2.5 * US)])
def test_figures_count_parked_line(name, at):
    assert calib.figures(cal_record(park=(name, at)), VDD)["unknown_outputs"] == 1


def test_figures_ignore_cmp_and_sweep():
    assert calib.figures(cal_record(park=("cmp", 3.0 * US)), VDD)["unknown_outputs"] == 0
    assert calib.figures(cal_record(park=("code2", 8.0 * US)), VDD)["unknown_outputs"] == 0


def test_figures_late_done_raises():
    record = cal_record()
    record["done"] = line(record["time"], 0, [(5.1 * US, 1)])
    with pytest.raises(MeasurementError):
        calib.figures(record, VDD)


def test_figures_exit_error_both_sides():
    record = cal_record()
    time = record["time"]
    for final, error in ((15, 2), (9, 4)):
        for i, name in enumerate(LINES):
            record[name] = np.where(time > 21.7 * US, VDD * ((final >> (4 - i)) & 1), record[name])
        figures = calib.figures(record, VDD)
        assert (figures["exit_code"], figures["exit_error_lsb"]) == (final, error)


def test_figures_exit_without_done_raises():
    record = cal_record()
    record["done"] = line(record["time"], 0, [(DONE_RISE - EDGE / 2, 1), (5.9505 * US, 0)])
    with pytest.raises(MeasurementError, match="DONE never rises"):
        calib.figures(record, VDD)


def test_figures_exit_done_at_record_end_raises():
    record = cal_record()
    record["done"] = line(record["time"], 0, [(DONE_RISE - EDGE / 2, 1), (5.9505 * US, 0), (22.98 * US, 1)])
    with pytest.raises(MeasurementError, match="too late"):
        calib.figures(record, VDD)


def test_figures_ovr_held_raises():
    record = cal_record()
    record["ovr"] = line(record["time"], 0, [(5.7 * US, 1)])
    with pytest.raises(MeasurementError, match="OVR never falls"):
        calib.figures(record, VDD)


def test_sweep_stops_at_exit():
    # after the exit the search parks on word 12 for 2 us: read before stop, the sweep keeps word 12's own level
    record = cal_record()
    inside = waves.sweep(record, VDD, calib.OVERRIDE, stop=LEAVE)
    assert inside[0][12] == pytest.approx(1e3 * word_level(12), abs=1e-6)


def bench_vectors():
    """Vectors of the wrdata line of the cal bench, in its order."""
    rows = [row for row in (ROOT / "benches" / "cal.sp").read_text().splitlines() if row.startswith("wrdata ")]
    assert len(rows) == 1
    return rows[0].split()[2:]


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    record = cal_record()
    vectors = bench_vectors()
    columns = [record["time"]] + [record[v.removeprefix("v(").removesuffix(")")] for v in vectors]
    write_wrdata(tmp_path / "cal.dat", vectors, columns)
    calib.main(tmp_path)
    printed = dict(row.split(" = ") for row in capsys.readouterr().out.splitlines())
    assert printed == {"settle_cycles": "26", "code": "11", "best_code": "13", "code_error_lsb": "2",
                       "code_error_signed": "-2", "exit_cycles": "29", "exit_code": "12", "exit_error_lsb": "1",
                       "residual_mv": "-5.4", "power_mw": "21.6", "cmp_code0": "0", "cmp_code31": "1",
                       "unknown_outputs": "0"}


def test_main_missing_record_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "pelwideband.calib", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout.startswith("Error: cal record:") and "missing" in run.stdout
