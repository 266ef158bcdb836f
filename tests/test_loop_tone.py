# ----------------------------------------------------------------------------
# test_loop_tone.py  tests of loop, tone and compression measurements
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pelwideband import bench, loop, tone, waves
from pelwideband.meas import MeasurementError

VDD = 1.8
EDGE = 0.4e-9
NS = 1e-9
US = 1e-6
FTONE = 3e9


# ---- loop gains ------------------------------------------------------------

LOG = np.logspace(3, 11, 321)                  # ac dec 40 1e3 1e11
LIN = np.linspace(1e3, 2e9, 4001)              # 0.5 MHz apart


def poles(freq, a0, *corners):
    """A0 / prod(1 + j f / fk)."""
    gain = np.full(len(freq), a0, dtype=complex)
    for corner in corners:
        gain /= 1 + 1j * np.asarray(freq) / corner
    return gain


def exact_margin(a0, *corners):
    """180 - sum(atan(fc / fk)) at the crossing fc, found on a fine grid."""
    fine = np.logspace(3, 11, 2_000_001)
    magnitude = np.abs(poles(fine, a0, *corners))
    i = np.argmax(magnitude <= 1)
    x0, x1 = np.log10(magnitude[i - 1]), np.log10(magnitude[i])
    crossing = 10 ** (np.log10(fine[i - 1]) + x0 / (x0 - x1) * (np.log10(fine[i]) - np.log10(fine[i - 1])))
    return 180 - sum(math.degrees(math.atan(crossing / corner)) for corner in corners)


def test_one_pole_margin():
    # crossing at fp sqrt(A0^2 - 1), so the margin is 180 - atan(sqrt(A0^2 - 1))
    margin = loop.phase_margin(LOG, poles(LOG, 100, 1e6))
    assert margin == pytest.approx(90, abs=1)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.01)


def test_two_pole_margin():
    # second pole put on the crossing: A0^2 = 2 (1 + (f2/f1)^2)
    second = 1e6 * math.sqrt(100 ** 2 / 2 - 1)
    margin = loop.phase_margin(LOG, poles(LOG, 100, 1e6, second))
    assert margin == pytest.approx(45, abs=1)
    assert margin == pytest.approx(135 - math.degrees(math.atan(second / 1e6)), abs=0.05)


@pytest.mark.parametrize("a0, corners", [(100, (1e6, 2e8, 5e8)), (1000, (1e5, 3e7, 1e8)), (100, (1e6, 2e7, 5e7))])
def test_three_pole_margin(a0, corners):
    expected = exact_margin(a0, *corners)
    assert loop.phase_margin(LOG, poles(LOG, a0, *corners)) == pytest.approx(expected, abs=0.1)


def test_unstable_loop_margin_is_negative():
    expected = exact_margin(100, 1e6, 2e7, 5e7)
    assert expected < -5
    assert loop.phase_margin(LOG, poles(LOG, 100, 1e6, 2e7, 5e7)) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("corners", [(1e6,), (1e6, 1e6 * math.sqrt(100 ** 2 / 2 - 1)), (1e6, 2e8, 5e8)])
def test_margin_log_and_lin_grids_agree(corners):
    on_log = loop.phase_margin(LOG, poles(LOG, 100, *corners))
    on_lin = loop.phase_margin(LIN, poles(LIN, 100, *corners))
    assert on_lin == pytest.approx(on_log, abs=1)
    assert on_lin == pytest.approx(exact_margin(100, *corners), abs=0.1)


def test_margin_takes_the_first_crossing():
    # |T| falls through 1 near 100 MHz, then a resonance lifts it above 1 again
    gain = poles(LOG, 100, 1e6) * (1 + 15 * np.exp(-((np.log10(LOG) - 9) / 0.05) ** 2))
    assert np.abs(gain[LOG > 9e8]).max() > 1
    assert loop.phase_margin(LOG, gain) == pytest.approx(exact_margin(100, 1e6), abs=0.1)


def test_negative_loop_sign_fails():
    with pytest.raises(MeasurementError, match="sign"):
        loop.phase_margin(LOG, -poles(LOG, 100, 1e6))


def test_loop_gain_below_one_from_start_fails():
    with pytest.raises(MeasurementError):
        loop.phase_margin(LOG, poles(LOG, 0.5, 1e6))


def test_loop_gain_never_reaching_one_fails():
    with pytest.raises(MeasurementError):
        loop.phase_margin(LOG[:120], poles(LOG[:120], 100, 1e6))


@pytest.mark.parametrize("where", [50, 200])
def test_non_finite_loop_gain_fails(where):
    gain = poles(LOG, 100, 1e6)
    gain[where] = complex(np.nan, np.nan)
    with pytest.raises(MeasurementError):
        loop.phase_margin(LOG, gain)


# ---- loop-gain records -------------------------------------------------------

def write_record(path, gain, freq=LOG):
    """A record as loop_gain.sp writes it: frequency, Re T, Im T."""
    np.savetxt(path, np.column_stack([freq, gain.real, gain.imag]))
    return path


def test_record_margin_known(tmp_path):
    second = 1e6 * math.sqrt(100 ** 2 / 2 - 1)
    record = write_record(tmp_path / "loop_servo_0.dat", poles(LOG, 100, 1e6, second))
    assert loop.record_margin(record) == pytest.approx(135 - math.degrees(math.atan(second / 1e6)), abs=0.05)


@pytest.mark.parametrize("seconds", [(2e8, 5e7, 1e8), (5e7, 2e8, 1e8), (1e8, 2e8, 5e7)])
def test_least_margins_each_loop(tmp_path, seconds):
    # the servo's margin falls with its second pole; the other loop has one pole alone
    for code, second in zip((0, 12, 31), seconds):
        write_record(tmp_path / f"loop_servo_{code}.dat", poles(LOG, 100, 1e6, second))
        write_record(tmp_path / f"loop_other_{code}.dat", poles(LOG, 30 + code, 1e6))
    least = loop.least_margins(tmp_path, ["servo", "other"], (0, 12, 31))
    assert least["servo"] == pytest.approx(exact_margin(100, 1e6, 5e7), abs=0.2)
    assert least["servo"] < 70
    assert least["other"] == pytest.approx(90, abs=1)


def test_least_margins_missing_record_fails(tmp_path):
    for code in (0, 12):
        write_record(tmp_path / f"loop_servo_{code}.dat", poles(LOG, 100, 1e6))
    with pytest.raises(MeasurementError, match="missing"):
        loop.least_margins(tmp_path, ["servo"], (0, 12, 31))


@pytest.mark.parametrize("text", ["1e3 100 0\n1e4 99\n", "frequency re im\nnot numbers here\n", "1e3 100 0\n", "1e3 100\n1e4 99\n"])
def test_record_margin_garbled_fails(tmp_path, text):
    record = tmp_path / "loop_servo_0.dat"
    record.write_text(text)
    with pytest.raises(MeasurementError, match="garbled"):
        loop.record_margin(record)


# ---- loop breaking ---------------------------------------------------------

NETLIST = """* two references
.subckt ref_top A B VDD VSS
XMB1  A  G0  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
.ends ref_top

.subckt ref A B VDD VSS
XMB10 B  G1  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
XMB1  A  G1  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ; mirror
XMF   VDD A  G1  VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
.ends ref

.subckt other C D VDD VSS
XMB1  C  G2  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
.ends other
"""


def test_break_gate_moves_one_gate():
    broken = loop.break_gate(NETLIST, "ref", "G1", ("A", "VSS"), "brk", "Vinj")
    expected = NETLIST.replace(
        "XMB1  A  G1  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ; mirror\n",
        "XMB1 A brk VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ; mirror\nVinj brk G1 dc 0 ac 1\n")
    assert broken == expected


def test_break_gate_in_another_subcircuit():
    broken = loop.break_gate(NETLIST, "other", "G2", ("C", "VSS"), "brk2", "Vinj2")
    assert broken == NETLIST.replace(
        "XMB1  C  G2  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2\n",
        "XMB1 C brk2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2\nVinj2 brk2 G2 dc 0 ac 1\n")


EXTRACTED = """* ref, extracted
.subckt ref A B VDD VSS
X0 b G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 a G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X2 VDD a G1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X3 VSS G1 a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
C0 a G1 1.2e-15
.ends ref
"""


def test_break_gate_moves_every_finger():
    # both fingers of the mirror move, whichever way the extractor lists them; B's device and the follower keep G1
    broken = loop.break_gate(EXTRACTED, "ref", "G1", ("A", "VSS"), "brk", "Vinj")
    lines = broken.splitlines()
    assert lines[3].split()[:4] == ["X1", "a", "brk", "VSS"]
    assert lines[5].split()[:4] == ["X3", "VSS", "brk", "a"]
    assert lines[6] == "Vinj brk G1 dc 0 ac 1"
    assert lines[2].split()[2] == "G1" and lines[4].split()[3] == "G1"
    assert "C0 a G1 1.2e-15" in lines


def test_mos_instances_both_listings():
    fingers = [("X1", "sky130_fd_pr__nfet_01v8_lvt"), ("X3", "sky130_fd_pr__nfet_01v8_lvt")]
    assert loop.mos_instances(EXTRACTED, "ref", "G1", ("A", "VSS")) == fingers
    assert loop.mos_instances(EXTRACTED, "ref", "G1", ("VSS", "A")) == fingers
    assert loop.mos_instances(NETLIST, "ref", "G1", ("A", "VSS")) == [("XMB1", "sky130_fd_pr__nfet_01v8_lvt")]


@pytest.mark.parametrize("subckt, gate, ends", [
    ("nowhere", "G1", ("A", "VSS")),
    ("ref", "G9", ("A", "VSS")),
    ("ref", "G1", ("A", "VDD")),
    ("ref_top", "G1", ("A", "VSS")),
])
def test_break_gate_bad_target_fails(subckt, gate, ends):
    with pytest.raises(MeasurementError):
        loop.break_gate(NETLIST, subckt, gate, ends, "brk", "Vinj")
    with pytest.raises(MeasurementError):
        loop.mos_instances(NETLIST, subckt, gate, ends)


# ---- tone amplitude ----------------------------------------------------------

def uneven_grid(seed, stop=20 * NS):
    """Seeded steps of 1-5 ps, like a transient with a 5 ps limit."""
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int(stop / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone_with_harmonic(time):
    """0.4 V + 10 mV at 3 GHz + 3 mV at 6 GHz."""
    return 0.4 + 10e-3 * np.sin(2 * np.pi * FTONE * time + 0.7) + 3e-3 * np.sin(2 * np.pi * 2 * FTONE * time + 1.1)


def test_amplitude_on_even_grid():
    time = np.arange(0, 20 * NS, 2e-12)
    assert tone.amplitude(time, tone_with_harmonic(time), FTONE, 6) == pytest.approx(10e-3, rel=1e-3)


def test_amplitude_on_uneven_grid():
    # one seed can pass by luck: the worst of ten counts
    errors = []
    for seed in range(10):
        time = uneven_grid(seed=seed)
        errors.append(tone.amplitude(time, tone_with_harmonic(time), FTONE, 6) / 10e-3 - 1)
    assert max(errors, key=abs) == pytest.approx(0, abs=1e-3)


def test_amplitude_reads_the_last_periods():
    time = np.arange(0, 20 * NS, 2e-12)
    values = np.where(time < 15 * NS, 20e-3, 10e-3) * np.cos(2 * np.pi * FTONE * time)
    assert tone.amplitude(time, values, FTONE, 6) == pytest.approx(10e-3, rel=1e-3)


def test_amplitude_short_record_fails():
    time = np.arange(0, 1.5 * NS, 2e-12)
    with pytest.raises(MeasurementError):
        tone.amplitude(time, tone_with_harmonic(time), FTONE, 6)


def test_amplitude_sparse_record_fails():
    time = np.arange(0, 20 * NS, 50e-12)
    with pytest.raises(MeasurementError):
        tone.amplitude(time, tone_with_harmonic(time), FTONE, 6)


def test_amplitude_non_finite_fails():
    time = np.arange(0, 20 * NS, 2e-12)
    values = tone_with_harmonic(time)
    values[-100] = np.nan
    with pytest.raises(MeasurementError):
        tone.amplitude(time, values, FTONE, 6)


# ---- whole-IP record -------------------------------------------------------

GAIN_DB = 12.0
DONE_RISE = 4.55 * US
STOP = 5 * US


def whole_record(gain_db=GAIN_DB, done=True):
    """1 ns grid, 2 ps over the last 10 ns; code 12 then 13 from 4.7 us."""
    events = [1.0 * US, 1.5 * US, DONE_RISE, 4.7 * US]
    time = np.unique(np.concatenate([np.arange(0, STOP - 10 * NS, NS), np.arange(STOP - 10 * NS, STOP + 1e-13, 2e-12),
                                     [t + d for t in events for d in (-EDGE / 2, EDGE / 2)]]))
    record = {"time": time}
    peak = tone.EMF / 2 * 10 ** (gain_db / 20)
    record["rfout"] = 1e-3 + peak * np.sin(2 * np.pi * FTONE * time + 0.3)
    # a DONE pulse before reset release must not count
    points = [(0, 0), (1.0 * US - EDGE / 2, 0), (1.0 * US + EDGE / 2, VDD), (1.5 * US - EDGE / 2, VDD), (1.5 * US + EDGE / 2, 0)]
    if done:
        points += [(DONE_RISE - EDGE / 2, 0), (DONE_RISE + EDGE / 2, VDD)]
    t, v = zip(*points, (STOP, points[-1][1]))
    record["done"] = np.interp(time, t, v)
    for i, name in enumerate(waves.BITS):
        before, after = (12 >> (4 - i)) & 1, (13 >> (4 - i)) & 1
        record[name] = np.interp(time, [0, 4.7 * US - EDGE / 2, 4.7 * US + EDGE / 2, STOP],
                                 [before * VDD, before * VDD, after * VDD, after * VDD])
    return record


def test_whole_figures():
    figures = tone.figures(whole_record(), VDD)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.05)
    assert figures["code"] == 13
    assert figures["settle_cycles"] == 26


def test_whole_figures_other_gain():
    assert tone.figures(whole_record(gain_db=3.0), VDD)["gain_db"] == pytest.approx(3.0, abs=0.05)


def test_whole_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    record = whole_record()
    table = np.column_stack([record[name] for name in ["time", *tone.NAMES]])
    text = "".join(f" {name:<15}" for name in ["time", *tone.NAMES]) + "\n"
    text += "".join("".join(f"{value: .12e} " for value in row) + "\n" for row in table)
    (tmp_path / "whole.dat").write_text(text)
    tone.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["gain_db"]) == pytest.approx(GAIN_DB, abs=0.05)
    assert printed["code"] == "13"
    assert printed["settle_cycles"] == "26"


def test_whole_without_done_fails():
    with pytest.raises(MeasurementError):
        tone.figures(whole_record(done=False), VDD)


def test_whole_without_tone_fails():
    record = whole_record()
    record["rfout"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        tone.figures(record, VDD)


def test_whole_code_line_between_rails_fails():
    record = whole_record()
    record["code2"] = np.full_like(record["time"], VDD / 2)
    with pytest.raises(MeasurementError):
        tone.figures(record, VDD)


def test_whole_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tone.main(tmp_path)


# ---- compression -------------------------------------------------------------

POWERS = np.arange(-30.0, -5.9, 2.0)
# flat 15 dB, then 0.5 dB down per 2 dB step above -20 dBm
GAINS = np.where(POWERS <= -20, 15.0, 15.0 - 0.25 * (POWERS + 20))


@pytest.mark.parametrize("drop, expected", [(1.0, -16.0), (3.0, -8.0), (0.8, -16.8), (1.25, -15.0)])
def test_compression_point(drop, expected):
    assert bench.compression_point(POWERS, GAINS, drop) == pytest.approx(expected, abs=1e-9)


def test_compression_default_drop_is_one_db():
    assert bench.compression_point(POWERS, GAINS) == pytest.approx(-16.0, abs=1e-9)


def test_compression_after_expansion():
    # gain swells 0.5 dB first: the drop counts from the lowest-power gain
    gains = GAINS + np.where(POWERS == -20, 0.5, 0.0)
    assert bench.compression_point(POWERS, gains) == pytest.approx(-16.0, abs=1e-9)


def test_compression_first_crossing():
    # dips 1.2 dB at -24 dBm, recovers, compresses later
    gains = GAINS - np.where(POWERS == -24, 1.2, 0.0)
    assert bench.compression_point(POWERS, gains) == pytest.approx(-26 + 2 * 1.0 / 1.2, abs=1e-9)


def test_no_compression_fails():
    with pytest.raises(MeasurementError):
        bench.compression_point(POWERS, np.full(len(POWERS), 15.0))
    with pytest.raises(MeasurementError):
        bench.compression_point(POWERS[:7], GAINS[:7])


@pytest.mark.parametrize("powers, gains", [
    (POWERS[::-1], GAINS[::-1]),
    (np.concatenate([POWERS[:3], POWERS[4:5], POWERS[3:4], POWERS[5:]]), GAINS),
    (np.concatenate([POWERS[:3], POWERS[2:-1]]), GAINS),
    (POWERS[:-1], GAINS),
    (POWERS[:1], GAINS[:1]),
])
def test_compression_bad_steps_fail(powers, gains):
    with pytest.raises(MeasurementError):
        bench.compression_point(powers, gains)


@pytest.mark.parametrize("where", [0, 6, 7])
def test_compression_non_finite_gain_fails(where):
    gains = GAINS.copy()
    gains[where] = np.nan
    with pytest.raises(MeasurementError):
        bench.compression_point(POWERS, gains)


# ---- DAC probe paths ---------------------------------------------------------

@pytest.mark.parametrize("net, path", [
    ("VB1", "xip.vb1"),
    ("VB2", "xip.vb2"),
    ("vb1", "xip.vb1"),
    ("ITAIL", "xip.itail"),
    ("CODE4", "xip.ck4"),
    ("X", "xip.xdac.x"),
    ("VQC", "xip.xdac.vqc"),
])
def test_dac_net(net, path):
    assert bench.dac_net(net) == path
