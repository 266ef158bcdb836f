# ----------------------------------------------------------------------------
# model.py  equations of the LNA: bias, calibration, gain, match and noise
# ----------------------------------------------------------------------------
# Each function is one quantity and takes block figures as arguments. The
# figures come from block runs of the model bench (pelwideband.modelbench),
# fitted against bias, temperature and supply at one process; the design's
# own ratios are the constants below.
import math

import numpy as np
from scipy.constants import k as BOLTZMANN

Z0 = 50.0                       # port impedance, ohm
T0 = 290.0                      # noise reference temperature, K

# Calibration: the replica's gm_r RS is trimmed to the divider's 19/7
K_DIVIDER = 19 / 7              # ref_divider: (6 + 7 + 6) / 7 units
CODES = 32

# Bias chain: I_dac = I0 (0.40 + 0.04 code); each branch is a mirror of I_dac
DAC_BASE = 0.40                 # 10 fixed units of I0/25
DAC_STEP = 0.04                 # one unit of I0/25 a code step
MIRROR_M1 = 14 * 48             # 14 bank units into MB1, M1 = 48 MB1
MIRROR_M2 = 14 * 58             # 14 bank units into MB2, M2 = 58 MB2
MIRROR_TAIL = 7 * 24            # 7 bank units into MTD, MT = 24 MTD

Q_INDUCTOR = 8.0                # ind_q8: Q = 8 at 3 GHz, series loss fixed
F_Q = 3e9
GAMMA = 1.0                     # channel-noise factor of the short lvt device


# ---- bias and calibration -----------------------------------------------------

def dac_current(i0, code):
    """I_dac = I0 (0.40 + 0.04 code): 10 fixed units and code units of I0/25."""
    return i0 * (DAC_BASE + DAC_STEP * np.asarray(code, dtype=float))


def branch_current(i_dac, mirror, ratio=1.0):
    """I = ratio x mirror x I_dac: the design's mirror times its fitted accuracy."""
    return ratio * mirror * i_dac


def calibrated_code(replica_gain, k=K_DIVIDER):
    """The code that the two-pass search settles on, from gm_r RS at each code.

    Each pass keeps a trial bit while the replica reads gm_r RS < k, so with
    no offset both passes, and their rounded mean, give the largest code with
    gm_r RS < k: floor(c*) where gm_r RS (c*) = k, 0 if even code 0 reads
    high, 31 if code 31 still reads low. Also returns c*, interpolated
    between codes (clipped to -1 and 32 when there is no crossing).
    """
    gain = np.asarray(replica_gain, dtype=float)
    if gain.shape != (CODES,) or not np.all(np.isfinite(gain)):
        raise ValueError("gm_r RS is needed at each of the 32 codes")
    low = np.nonzero(gain < k)[0]
    code = int(low.max()) if low.size else 0
    if not low.size:
        return 0, -1.0
    if code == CODES - 1:
        return code, float(CODES)
    share = (k - gain[code]) / (gain[code + 1] - gain[code])
    return code, code + float(share)


# ---- resistor and capacitor corners -------------------------------------------
# The block runs fix every figure at the res/cap of their own corner. RL, RS,
# RD and RB are units of one res_high_po; CB, CC, CO and CD are MIMs. At another
# res/cap each passive is its fitted value times that corner's scale s_R or
# s_C (the unit's value there over its value at the fit), and the devices keep
# the currents and node voltages of the fit.

def constant_gm_current(i0_fit, r_scale, exponent):
    """I0 = I0_fit s_R^-p: bias_gen holds gm(MN1) RB, so I0 goes as RB^-1 in weak
    inversion and RB^-2 in strong; p lies between, fitted from the res/cap corners."""
    return i0_fit * r_scale ** (-exponent)


def replica_gain_scaled(gain_fit, r_scale):
    """gm_r RS at the same tail current with RS scaled: a = a_fit s_R."""
    return gain_fit * r_scale


def branch_admittance(y, first, second, admittance):
    """Y with an admittance added between nodes `first` and `second` (None: ground)."""
    y = np.array(y, dtype=complex)
    y[first, first] += admittance
    if second is not None:
        y[second, second] += admittance
        y[first, second] -= admittance
        y[second, first] -= admittance
    return y


def stage1_at_scale(y_stage1, rl_fit, r_scale):
    """stage1's 4-port (G1 D1 S1 PK1) with RL, between D1 and PK1, at RL_fit s_R."""
    return branch_admittance(y_stage1, 1, 3, (1 / r_scale - 1) / rl_fit)


def stage2_at_scale(y_stage2, rd_fit, cd_fit, r_scale, c_scale, freq):
    """stage2's 2-port (G2 D2) with RD at RD_fit s_R and CD at CD_fit s_C, both from D2 to AC ground."""
    w = 2 * math.pi * freq
    return branch_admittance(y_stage2, 1, None, (1 / r_scale - 1) / rd_fit + 1j * w * cd_fit * (c_scale - 1))


def mim_at_scale(y_mim, c_scale):
    """A MIM's 2-port at C_fit s_C: its admittance scales with its capacitance."""
    return np.asarray(y_mim, dtype=complex) * c_scale


# ---- passive parts -------------------------------------------------------------

def inductor_impedance(inductance, freq, q=Q_INDUCTOR, f_q=F_Q):
    """Z = j w L + w_q L / Q: ind_q8's series loss, fixed at its value for Q at f_q."""
    return 1j * 2 * math.pi * freq * inductance + 2 * math.pi * f_q * inductance / q


def series_impedance(y_two_port):
    """Z of a series element from its 2-port Y: Z = 1 / y21 with y21 = -1/Z."""
    return -1.0 / y_two_port[1, 0]


# ---- multi-port algebra ----------------------------------------------------

def y_from_s(s, z0=Z0):
    """Y = (I - S)(I + S)^-1 / z0 of S-parameters at the reference z0 (batched over leading axes)."""
    s = np.asarray(s, dtype=complex)
    eye = np.eye(s.shape[-1])
    return np.linalg.solve((eye + s).swapaxes(-1, -2), (eye - s).swapaxes(-1, -2)).swapaxes(-1, -2) / z0


def terminate(y, keep, shunts):
    """Y among the nodes `keep` once every other node i is tied to ground through admittance shunts[i].

    Kron reduction: Y' = Y_kk - Y_ko (Y_oo + diag(y_t))^-1 Y_ok.
    """
    y = np.asarray(y, dtype=complex)
    others = [i for i in range(y.shape[0]) if i not in keep]
    if sorted(shunts) != others:
        raise ValueError("every node not kept needs one termination")
    if not others:
        return y[np.ix_(keep, keep)]
    y_oo = y[np.ix_(others, others)] + np.diag([shunts[i] for i in others])
    return y[np.ix_(keep, keep)] - y[np.ix_(keep, others)] @ np.linalg.solve(y_oo, y[np.ix_(others, keep)])


def voltage_gain(y, y_load):
    """A = v2 / v1 = -y21 / (y22 + Y_L) of a 2-port loaded by Y_L."""
    return -y[1, 0] / (y[1, 1] + y_load)


def input_admittance(y, y_load):
    """Y_in = y11 - y12 y21 / (y22 + Y_L) of a 2-port loaded by Y_L."""
    return y[0, 0] - y[0, 1] * y[1, 0] / (y[1, 1] + y_load)


# ---- the amplifier at one frequency ----------------------------------------

def degenerated_stage(y_stage1, z_source, z_peak):
    """stage1 as a 2-port G1 -> D1: its 4-port (G1, D1, S1, PK1) with S1 to ground through the
    degeneration z_source (LS) and PK1 to the supply through the peaking z_peak (LPK).

    For the bare device (Cgs, gm only) with a load that draws no gate current this
    gives the textbook Zin = j w LS + 1/(j w Cgs) + gm LS / Cgs, Re Zin = wT LS.
    """
    return terminate(y_stage1, [0, 1], {2: 1 / z_source, 3: 1 / z_peak})


def zin_degenerated(y_stage1, z_source, z_peak, y_d1):
    """Zin at G1 = 1 / Y_in of the degenerated stage loaded at D1 by y_d1 (Miller through Cgd included)."""
    return 1 / input_admittance(degenerated_stage(y_stage1, z_source, z_peak), y_d1)


def load_d2(y_stage2_out, z_ld, z_co, c_wire, freq, z0=Z0):
    """Admittance hung on D2 outside stage2: LD to the supply, the wire, and CO into the 50-ohm port.

    Y_D2 = 1/Z_LD + j w C_w + 1/(Z_CO + z0); RD and CD are inside stage2's figures.
    """
    return 1 / z_ld + 1j * 2 * math.pi * freq * c_wire + 1 / (z_co + z0)


def load_d1(y_stage2, y_d2, z_cc, c_wire_d1, c_wire_g2, freq):
    """Admittance hung on D1 outside stage1: its wire, and CC into G2 (G2's wire and stage2's input loaded by Y_D2).

    Y_D1 = j w C_wD1 + 1 / (Z_CC + 1 / (j w C_wG2 + Y_in2)).
    """
    w = 2 * math.pi * freq
    y_g2 = 1j * w * c_wire_g2 + input_admittance(y_stage2, y_d2)
    return 1j * w * c_wire_d1 + 1 / (z_cc + 1 / y_g2)


def input_gm(y_stage1, z_source, z_peak, y_d1, z_series, y_g1_wire, z0=Z0):
    """Gm = i(D1, shorted into the load) / v_source of the input network: the source's 50 ohm,
    the series CB and LG, G1's wire and the degenerated stage.

    v_G1 / v_s = Z_G1 / (z0 + Z_series + Z_G1) with Z_G1 = 1 / (Y_in1 + Y_wG1); Gm = -y21' v_G1 / v_s
    with y21' of the degenerated stage, and its load left at y_d1 for Y_in1.
    """
    stage = degenerated_stage(y_stage1, z_source, z_peak)
    z_g1 = 1 / (input_admittance(stage, y_d1) + y_g1_wire)
    return -stage[1, 0] * z_g1 / (z0 + z_series + z_g1)


def amplifier(figures, top, freq, z0=Z0):
    """{s21, s11, gm_in, z_in} of the whole signal path at freq, from the block figures.

    S21 = 2 (v_G1 / v_s) A1 (v_G2 / v_D1) A2 z0 / (z0 + Z_CO) and
    S11 = (Z_in - z0) / (Z_in + z0), Z_in = Z_CB + Z_LG + 1 / (Y_in1 + Y_wG1).
    figures: y_stage1 (4x4, G1 D1 S1 PK1), y_stage2 (2x2, G2 D2), y_mim (2x2,
    one of CB, CC, CO); top: inductances lg ls lpk ld and wire capacitances cw
    {net: farad} of the analog top.
    """
    w = 2 * math.pi * freq
    cw = top["cw"]
    z_cap = series_impedance(figures["y_mim"])
    z_ls = 1 / (1 / inductor_impedance(top["ls"], freq) + 1j * w * cw.get("s1", 0.0))
    z_pk = 1 / (1 / inductor_impedance(top["lpk"], freq) + 1j * w * cw.get("pk1", 0.0))
    y_d2 = load_d2(figures["y_stage2"], inductor_impedance(top["ld"], freq), z_cap, cw.get("d2", 0.0), freq, z0)
    y_d1 = load_d1(figures["y_stage2"], y_d2, z_cap, cw.get("d1", 0.0), cw.get("g2", 0.0), freq)
    stage = degenerated_stage(figures["y_stage1"], z_ls, z_pk)
    y_wg1 = 1j * w * cw.get("g1", 0.0)
    z_series = z_cap + inductor_impedance(top["lg"], freq)
    z_g1 = 1 / (input_admittance(stage, y_d1) + y_wg1)
    to_gate = z_g1 / (z0 + z_series + z_g1)
    a1 = voltage_gain(stage, y_d1)
    y_g2 = 1j * w * cw.get("g2", 0.0) + input_admittance(figures["y_stage2"], y_d2)
    to_g2 = (1 / y_g2) / (z_cap + 1 / y_g2)
    a2 = voltage_gain(figures["y_stage2"], y_d2)
    s21 = 2 * to_gate * a1 * to_g2 * a2 * z0 / (z0 + z_cap)
    z_in = z_series + z_g1
    return {"s21": s21, "s11": (z_in - z0) / (z_in + z0), "z_in": z_in,
            "a_d1": to_gate * a1, "a_d2": to_gate * a1 * to_g2 * a2, "z_d2": 1 / (figures["y_stage2"][1, 1] + y_d2),
            "nodes1": terminate(figures["y_stage1"], [0, 1, 2], {3: 1 / z_pk}),
            "ext1": np.array([1 / (z0 + z_series) + y_wg1, y_d1, 1 / z_ls]),
            "gm_in": input_gm(figures["y_stage1"], z_ls, z_pk, y_d1, z_series, y_wg1, z0)}


def transimpedance(y_nodes, y_ext, into, out_of, at):
    """v(at) per unit current driven into node `into` and drawn out of `out_of` (None: ground).

    V = (Y + diag(y_ext))^-1 J, with J = +1 at `into` and -1 at `out_of`.
    """
    drive = np.zeros(len(y_ext), dtype=complex)
    drive[into] = 1.0
    if out_of is not None:
        drive[out_of] = -1.0
    return np.linalg.solve(np.asarray(y_nodes) + np.diag(y_ext), drive)[at]


def noise_factor(parts, r_series, temp_c, rs=Z0, t0=T0):
    """F = 1 + (T/T0) [R_series/Rs + sum g_i |z_i|^2 / (Rs |a_i|^2)].

    Each noisy part i is a current source of density 4kT g_i; z_i is the
    transimpedance from it to the node where the signal is a_i v_s, so that
    it is referred to the source as v = i z_i / a_i against the source's
    4kT0 Rs. R_series is the loss in series with the source (the inductor
    LG). Every part sits at the die's temperature T.
    """
    excess = r_series / rs + sum(g * abs(z) ** 2 / (rs * abs(a) ** 2) for g, z, a in parts)
    return 1 + (temp_c + 273.15) / t0 * excess


def db(x):
    """20 log10 |x|."""
    return 20 * math.log10(abs(x))


def noise_figure_db(factor):
    """NF = 10 log10 F."""
    return 10 * math.log10(factor)
