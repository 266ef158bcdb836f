# ----------------------------------------------------------------------------
# test_model.py  the model's equations, its fit and its records
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pelwideband import fit, model, modelbench, sweeps
from pelwideband.meas import MeasurementError

F = 3e9
W = 2 * math.pi * F


def bare_stage1(gm, cgs, rl, cgd=0.0):
    """4-port Y (G1, D1, S1, PK1) of a device with Cgs, Cgd and gm only, and RL from D1 to PK1."""
    y = np.zeros((4, 4), dtype=complex)
    g, d, s, p = range(4)
    ycgs, ycgd = 1j * W * cgs, 1j * W * cgd
    # Cgs between G and S, Cgd between G and D
    for a, b, val in ((g, s, ycgs), (g, d, ycgd), (d, p, 1 / rl)):
        y[a, a] += val
        y[b, b] += val
        y[a, b] -= val
        y[b, a] -= val
    # drain current gm (vG - vS) flows from D to S inside the device
    y[d, g] += gm
    y[d, s] -= gm
    y[s, g] -= gm
    y[s, s] += gm
    return y


# ---- passive and multi-port algebra ----------------------------------------

def test_y_from_s_of_a_series_resistor():
    r = 30.0
    s11 = r / (r + 100)
    s21 = 100 / (r + 100)
    y = model.y_from_s(np.array([[s11, s21], [s21, s11]]))
    assert np.allclose(y, [[1 / r, -1 / r], [-1 / r, 1 / r]])
    assert model.series_impedance(y) == pytest.approx(r)


def test_terminate_a_resistive_chain():
    # node 0 - 100 ohm - node 1 - 50 ohm - node 2; node 1 also 25 ohm to ground
    y = np.zeros((3, 3))
    for a, b, r in ((0, 1, 100.0), (1, 2, 50.0)):
        y[a, a] += 1 / r
        y[b, b] += 1 / r
        y[a, b] -= 1 / r
        y[b, a] -= 1 / r
    reduced = model.terminate(y, [0, 2], {1: 1 / 25})
    # from node 0 with node 2 grounded: 100 + (25 || 50)
    assert 1 / reduced[0, 0].real == pytest.approx(100 + 25 * 50 / 75)
    with pytest.raises(ValueError):
        model.terminate(y, [0], {1: 1.0})


def test_inductor_keeps_q_at_3ghz():
    z = model.inductor_impedance(2e-9, 3e9)
    assert z.imag / z.real == pytest.approx(8.0)
    # the loss is fixed, so Q doubles at twice the frequency
    z6 = model.inductor_impedance(2e-9, 6e9)
    assert z6.imag / z6.real == pytest.approx(16.0)


def test_degenerated_input_real_part_is_wt_ls():
    gm, cgs, ls = 0.09, 400e-15, 0.5e-9
    y1 = bare_stage1(gm, cgs, rl=80.0)
    z_in = model.zin_degenerated(y1, 1j * W * ls, 1e-3, y_d1=1 / 50)
    assert z_in.real == pytest.approx(gm * ls / cgs, rel=1e-9)          # wT LS, 112.5 ohm
    assert z_in.imag == pytest.approx(W * ls - 1 / (W * cgs), rel=1e-9)
    # twice LS gives twice the real part: a factor of 2 shows
    assert model.zin_degenerated(y1, 2j * W * ls, 1e-3, 1 / 50).real == pytest.approx(2 * z_in.real)


def test_miller_capacitance_lowers_the_input_reactance():
    y_plain = bare_stage1(0.09, 400e-15, 80.0)
    y_miller = bare_stage1(0.09, 400e-15, 80.0, cgd=100e-15)
    plain = model.zin_degenerated(y_plain, 1e-6, 1e-3, 1 / 80)
    miller = model.zin_degenerated(y_miller, 1e-6, 1e-3, 1 / 80)
    # Cin = Cgs + Cgd (1 + gm R), with R = 80 || 80 = 40 ohm
    c_in = -1 / (W * miller.imag)
    assert c_in == pytest.approx(400e-15 + 100e-15 * (1 + 0.09 * 40), rel=0.05)
    assert abs(miller.imag) < abs(plain.imag)


def test_voltage_gain_and_input_admittance_of_a_transconductor():
    y = np.array([[0, 0], [0.05, 0.0]], dtype=complex)
    assert model.voltage_gain(y, 1 / 100) == pytest.approx(-5.0)
    assert model.input_admittance(y, 1 / 100) == 0


def test_transimpedance_of_a_resistive_node():
    y = np.array([[1 / 50, -1 / 50], [-1 / 50, 1 / 50]], dtype=complex)
    # node 0 to ground 50 ohm, node 1 to ground 100 ohm, 50 ohm between
    ext = np.array([1 / 50, 1 / 100])
    assert model.transimpedance(y, ext, 0, None, 1).real == pytest.approx(50 * 100 / 200)
    assert model.transimpedance(y, ext, 1, None, 1).real == pytest.approx(100 * 100 / 200)


def test_noise_factor_of_a_series_resistor_equal_to_the_source():
    t0_celsius = model.T0 - 273.15
    assert model.noise_factor([], 50.0, t0_celsius) == pytest.approx(2.0)
    # the same part at twice the reference temperature counts twice
    assert model.noise_factor([], 50.0, 2 * model.T0 - 273.15) == pytest.approx(3.0)
    # a shunt conductance 1/Rs seen through the source's own division
    assert model.noise_factor([(1 / 50, 25.0, 0.5)], 0.0, t0_celsius) == pytest.approx(2.0)
    assert model.noise_figure_db(2.0) == pytest.approx(3.0103, abs=1e-4)


# ---- calibration ------------------------------------------------------------

def test_calibrated_code_is_the_floor_of_the_crossing():
    gain = 2.0 + 0.05 * np.arange(32)
    code, cstar = model.calibrated_code(gain)
    assert cstar == pytest.approx((19 / 7 - 2.0) / 0.05)
    assert code == 14


def test_calibrated_code_clips_at_both_rails():
    assert model.calibrated_code(np.full(32, 3.0)) == (0, -1.0)
    assert model.calibrated_code(np.full(32, 2.0)) == (31, 32.0)


def test_calibrated_code_needs_every_code():
    with pytest.raises(ValueError):
        model.calibrated_code(np.ones(31))
    with pytest.raises(ValueError):
        model.calibrated_code(np.r_[np.ones(31), np.nan])


def test_dac_law_and_mirror():
    assert model.dac_current(10e-6, 12) == pytest.approx(8.8e-6)
    assert model.dac_current(10e-6, 0) == pytest.approx(4e-6)
    assert model.branch_current(8.8e-6, model.MIRROR_M1, 0.9) == pytest.approx(0.9 * 672 * 8.8e-6)


# ---- fit ---------------------------------------------------------------------

def grid():
    t, v, c = np.meshgrid((-40.0, 0.0, 50.0, 105.0), (1.62, 1.98), (4.0, 12.0, 20.0, 28.0), indexing="ij")
    return c.ravel(), t.ravel(), v.ravel()


def test_surface_is_exact_for_a_polynomial_it_spans():
    x, t, v = grid()
    values = 1 + 0.1 * x - 0.002 * x ** 2 + 3e-3 * t + 2e-7 * t ** 3 + 0.5 * v * t / 100
    surface = fit.Surface(x, t, v, values)
    assert surface.residual < 1e-9
    assert surface(16.0, 27.0, 1.8) == pytest.approx(1 + 1.6 - 0.512 + 0.081 + 2e-7 * 27 ** 3 + 0.5 * 1.8 * 0.27)


def test_surface_needs_enough_points_and_finite_values():
    x, t, v = grid()
    with pytest.raises(MeasurementError):
        fit.Surface(x, t, np.full_like(v, 1.8), x)           # one supply for a linear term
    bad = x.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        fit.Surface(x, t, v, bad)
    with pytest.raises(MeasurementError):
        fit.Surface(x[:-1], t, v, x)


# ---- records -------------------------------------------------------------------

def test_channel_noise_reads_the_device_columns(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency onoise.m.xn1.x0.mnfet.id onoise.m.xn1.x9.mnfet.id onoise_spectrum\n"
                    " 3e9 3e-9 4e-9 9e-9\n")
    assert modelbench.channel_noise(path, ["xn1.x0.mnfet", "xn1.x9.mnfet"]) == pytest.approx(5e-9)
    with pytest.raises(MeasurementError):
        modelbench.channel_noise(path, ["xn1.x5.mnfet"])
    path.write_text(" frequency onoise.m.xn1.x0.mnfet.id\n 3e9\n")
    with pytest.raises(MeasurementError):
        modelbench.channel_noise(path, ["xn1.x0.mnfet"])
    with pytest.raises(MeasurementError):
        modelbench.channel_noise(tmp_path / "none.dat", ["xn1.x0.mnfet"])


def test_block_record_must_hold_every_frequency(tmp_path):
    path = tmp_path / "block.dat"
    columns = 1 + 2 * (16 + 4 + 4)
    rows = [[f] + [0.1] * (columns - 1) for f in modelbench.FREQS]
    path.write_text("\n".join(" ".join(f"{x:g}" for x in row) for row in rows) + "\n")
    found = modelbench.read_block(path)
    assert found["stage1"].shape == (3, 4, 4) and found["mim"].shape == (3, 2, 2)
    path.write_text("\n".join(" ".join(f"{x:g}" for x in row) for row in rows[:2]) + "\n")
    with pytest.raises(MeasurementError):
        modelbench.read_block(path)
    path.write_text("\n".join(" ".join(f"{x:g}" for x in row[:-1]) for row in rows) + "\n")
    with pytest.raises(MeasurementError):
        modelbench.read_block(path)


def test_top_values_of_the_analog_top():
    top = modelbench.top_values()
    assert (top["lg"], top["ls"], top["lpk"], top["ld"]) == pytest.approx((2.5e-9, 0.5e-9, 1e-9, 1e-9))
    assert top["cw"]["g1"] == pytest.approx(15e-15)
    assert top["cw"]["g2"] == pytest.approx(8e-15 + 55e-15)
    assert top["mim"] == "w=55 l=55"


def test_top_values_take_a_parameter_default(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt pelwideband A B\n+ lg=2.5n ls=0.5n\nXLG A1 G1 ind_q8 L={lg}\nXLS S1 VSSLS ind_q8 L={ls}\n"
                    "XLPK PK1 VDD1 ind_q8 L=4n\nXLD D2 VDD2 ind_q8 L=1n\nCWG1 G1 VSSA 15f\nCPX G1 VSSA 5f\n"
                    "XCB A1 RFIN sky130_fd_pr__cap_mim_m3_1 w=55 l=55\n.ends\n")
    top = modelbench.top_values(path)
    assert (top["lg"], top["ls"]) == pytest.approx((2.5e-9, 0.5e-9))
    assert top["cw"]["g1"] == pytest.approx(20e-15)
    path.write_text(path.read_text().replace("lg=2.5n ", ""))
    with pytest.raises(MeasurementError):
        modelbench.top_values(path)


def test_top_values_fail_without_an_inductor(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("XLG A1 G1 ind_q8 L=2.5n\nXLS S1 VSS ind_q8 L=0.5n\nXLPK PK1 VDD ind_q8 L=4n\n")
    with pytest.raises(MeasurementError):
        modelbench.top_values(path)


def test_model_record_garbled(tmp_path):
    path = tmp_path / "model_data.json"
    path.write_text('{"records": []')
    with pytest.raises(MeasurementError):
        modelbench.load(path)
    with pytest.raises(MeasurementError):
        modelbench.load(tmp_path / "none.json")


# ---- sweeps ---------------------------------------------------------------------

def test_sweep_notes_name_each_miss():
    assert sweeps.note(12, 14.0, 2.0) == ""
    assert sweeps.note(31, 14.0, 2.0) == "code at rail 31"
    assert sweeps.note(0, 8.9, 5.6) == "code at rail 0; S21 below 9 dB; NF above 5.5 dB"


def test_sweeps_fail_without_a_process(tmp_path):
    with pytest.raises(MeasurementError):
        sweeps.load_fits(tmp_path)


# ---- the grid's log ------------------------------------------------------------

def grid_log(skip=None, swap=False, value=None):
    """A log as benches/model_grid.sp prints it, with one fault if asked."""
    lines = ["Doing analysis at TEMP = -40"]
    points = modelbench.grid_points()
    if swap:
        points[0], points[1] = points[1], points[0]
    for n, (temp, vdd, code) in enumerate(points):
        lines.append(f"grid_point = {n}")
        record = {"grid_temp": temp, "grid_vdd": vdd, "grid_code": code, "a_r": 2.0 + 0.05 * code,
                  "k_div": 19 / 7, "i_sup": 0.012, "v_g1": 0.66, "v_d1": 1.2, "v_s1": 0.006, "v_pk1": 1.7, "v_itail": 0.6,
                  "v_g2": 0.65, "v_d2": 1.7, "v_vc2": 1.1, "i_m1": 6e-3, "i_mt": 1.4e-3, "i_m2": 4e-3}
        if value and n == 5:
            record.update(value)
        for name, number in record.items():
            if (n, name) != skip:
                lines.append(f"{name} = {number:g}")
    return "\n".join(lines) + "\n"


def test_grid_records_in_order():
    records = modelbench.grid_records(grid_log())
    assert len(records) == 32
    assert (records[9]["temp"], records[9]["vdd"], records[9]["code"]) == (0.0, 1.62, 12)
    assert records[9]["a_r"] == pytest.approx(2.6)


def test_grid_records_fail_on_a_missing_or_misplaced_point():
    with pytest.raises(MeasurementError, match="i_m2 not printed"):
        modelbench.grid_records(grid_log(skip=(7, "i_m2")))
    with pytest.raises(MeasurementError, match="not -40 C"):
        modelbench.grid_records(grid_log(swap=True))
    with pytest.raises(MeasurementError, match="not positive"):
        modelbench.grid_records(grid_log(value={"i_m1": -6e-3}))
    with pytest.raises(MeasurementError, match="31 grid points"):
        modelbench.grid_records(grid_log().split("grid_point = 31")[0])


# ---- the resistor and capacitor corners ----------------------------------------

def test_stage1_at_scale_is_the_stage_with_rl_scaled():
    y = bare_stage1(0.08, 0.4e-12, 80.0, cgd=0.1e-12)
    assert np.allclose(model.stage1_at_scale(y, 80.0, 1.15), bare_stage1(0.08, 0.4e-12, 92.0, cgd=0.1e-12))
    assert np.allclose(model.stage1_at_scale(y, 80.0, 1.0), y)
    # a 2x error in RL's value at the fit would leave a residue
    assert not np.allclose(model.stage1_at_scale(y, 40.0, 1.15), bare_stage1(0.08, 0.4e-12, 92.0, cgd=0.1e-12))


def test_stage2_at_scale_moves_rd_and_cd_on_d2_alone():
    rd, cd = 45.0, 1.1e-12
    y = np.array([[1j * W * 0.3e-12, 0.0], [0.09, 1 / rd + 1j * W * cd]], dtype=complex)
    scaled = model.stage2_at_scale(y, rd, cd, 0.86, 0.89, F)
    assert scaled[1, 1] == pytest.approx(1 / (rd * 0.86) + 1j * W * cd * 0.89)
    assert (scaled[0, 0], scaled[0, 1], scaled[1, 0]) == pytest.approx((y[0, 0], y[0, 1], y[1, 0]))


def test_branch_admittance_to_ground_and_between_nodes():
    y = model.branch_admittance(np.zeros((2, 2)), 0, 1, 0.02)
    assert np.allclose(y, [[0.02, -0.02], [-0.02, 0.02]])
    y = model.branch_admittance(y, 1, None, 0.01)
    assert np.allclose(y, [[0.02, -0.02], [-0.02, 0.03]])


def test_constant_gm_current_follows_rb_to_its_exponent():
    assert model.constant_gm_current(10e-6, 1.2, 1.0) == pytest.approx(10e-6 / 1.2)
    assert model.constant_gm_current(10e-6, 1.2, 2.0) == pytest.approx(10e-6 / 1.44)
    assert model.constant_gm_current(10e-6, 0.8, 1.0) > 10e-6
    assert model.replica_gain_scaled(2.5, 1.14) == pytest.approx(2.85)
    assert np.allclose(model.mim_at_scale(np.eye(2) * 1j, 1.1), np.eye(2) * 1.1j)


HEADER = """.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
"""


def test_header_at_swaps_the_res_cap_files_alone():
    assert modelbench.rescap_of(HEADER) == "high"
    typical = modelbench.header_at(HEADER, "typical")
    assert modelbench.rescap_of(typical) == "typical"
    assert "parameters_res_nom.spice" in typical and "parameters_cap_nom.spice" in typical
    assert "res_typical__cap_typical__lin.spice" in typical and "parameters_fet_ss.spice" in typical
    low = modelbench.header_at(HEADER, "low")
    assert "parameters_res_low.spice" in low and "res_low__cap_low.spice" in low and "high" not in low


def test_header_at_refuses_what_it_cannot_read():
    with pytest.raises(MeasurementError, match="no res/cap corner"):
        modelbench.header_at(HEADER, "nokit")
    with pytest.raises(MeasurementError, match="not one"):
        modelbench.rescap_of(HEADER.replace("res_high__cap_high.spice", "res_low__cap_low.spice"))
    with pytest.raises(MeasurementError, match="moves them together"):
        modelbench.rescap_of(HEADER.replace("res_high__cap_high", "res_high__cap_low"))
    with pytest.raises(MeasurementError, match="not one"):
        modelbench.rescap_of("")
    with pytest.raises(MeasurementError, match="parameter file"):
        modelbench.header_at(HEADER.replace("parameters_cap_high", "other"), "low")


def passive_log(skip=None, value=None):
    lines = []
    for n, (temp, vdd) in enumerate(modelbench.passive_points()):
        lines.append(f"passive_point = {n}")
        record = {"passive_temp": temp, "passive_vdd": vdd, "r_unit": 940.0 + temp, "i0": 1e-5, "c_mim": 6e-12, "c_cd": 1e-12}
        if value and n == 3:
            record.update(value)
        lines += [f"{name} = {number:g}" for name, number in record.items() if (n, name) != skip]
    return "\n".join(lines) + "\n"


def test_passive_records_in_order():
    records = modelbench.passive_records(passive_log())
    assert len(records) == 8
    assert (records[3]["temp"], records[3]["vdd"], records[3]["r_unit"]) == (0.0, 1.98, 940.0)


def test_passive_records_fail_on_a_missing_or_garbled_point():
    with pytest.raises(MeasurementError, match="c_cd not printed"):
        modelbench.passive_records(passive_log(skip=(2, "c_cd")))
    with pytest.raises(MeasurementError, match="not positive"):
        modelbench.passive_records(passive_log(value={"i0": -1e-5}))
    with pytest.raises(MeasurementError, match="not 0 C"):
        modelbench.passive_records(passive_log(value={"passive_temp": 50}))
    with pytest.raises(MeasurementError, match="7 passive points"):
        modelbench.passive_records(passive_log().split("passive_point = 7")[0])


def test_leaf_values_of_the_stages(tmp_path):
    values = modelbench.leaf_values()
    assert (values["rl_units"], values["rd_units"], values["cd_wl"]) == (12, 21, [23.0, 23.0])
    empty = tmp_path / "stage2.spice"
    empty.write_text(".subckt stage2 G2 D2 VB2 VC2 VDD VSS\n.ends\n")
    with pytest.raises(MeasurementError):
        modelbench.leaf_values(stage2=empty)
