# ----------------------------------------------------------------------------
# modelbench.py  block runs that fit the model, and its check against the transistors
# ----------------------------------------------------------------------------
import copy
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from . import bench, fit, loop, meas, model, spice, waves
from .meas import MeasurementError

# Grid of the block runs at the corner's process: temperature and supply at
# the range's ends and inside it, codes across the DAC. 27 C and 1.8 V are
# off the grid, so the typical corner checks the fit between its points.
TEMPS = (-40.0, 0.0, 50.0, 105.0)
SUPPLIES = (1.62, 1.98)
CODES = (4, 12, 20, 28)
FREQ = 3e9
FREQS = (2e9, 3e9, 4e9)          # the .sp points of benches/model_grid.sp


def grid_points():
    return [(t, v, c) for t in TEMPS for v in SUPPLIES for c in CODES]


DECK = bench.ROOT / "benches/model_grid.sp"
RECORD = ("grid_temp", "grid_vdd", "grid_code", "a_r", "k_div", "i_sup", "v_g1", "v_d1", "v_s1", "v_pk1",
          "v_itail", "v_g2", "v_d2", "v_vc2", "i_m1", "i_mt", "i_m2")

# The passive runs of benches/model_passives.sp: at each res/cap corner of the
# kit, on the grid's temperatures and supplies
RESCAPS = ("typical", "high", "low")
PASSIVES_DECK = bench.ROOT / "benches/model_passives.sp"
PASSIVE_RECORD = ("passive_temp", "passive_vdd", "r_unit", "i0", "c_mim", "c_cd")


def _points(log, kind, names, count):
    """[{name: value}] of a log whose points open with `KIND_point = n`, in order, each printing every one of
    `names` once; a point out of order, a name printed twice or missing, or another count of points raises."""
    records, current = [], None
    for line in log.splitlines():
        match = spice.VALUE.match(line)
        if not match:
            continue
        name, value = match[1].lower(), float(match[2])
        if name == f"{kind}_point":
            if int(value) != len(records):
                raise MeasurementError(f"{kind} point {int(value)} printed out of order")
            current = {}
            records.append(current)
        elif current is not None and name in names:
            if name in current:
                raise MeasurementError(f"{kind} point {len(records) - 1}: {name} printed twice")
            current[name] = value
    if len(records) != count:
        raise MeasurementError(f"{len(records)} {kind} points printed, {count} expected")
    for n, record in enumerate(records):
        missing = [name for name in names if name not in record]
        if missing:
            raise MeasurementError(f"{kind} point {n}: {', '.join(missing)} not printed")
    return records


def grid_records(log):
    """[{name: value}] of the grid points in the order the deck prints them.

    Each point opens with `grid_point = n` and must then print every name
    of RECORD once, at the temperature, supply and code of grid_points().
    """
    points = grid_points()
    records = _points(log, "grid", RECORD, len(points))
    for n, (record, (temp, vdd, code)) in enumerate(zip(records, points)):
        if (record["grid_temp"], record["grid_vdd"], record["grid_code"]) != (temp, vdd, code):
            raise MeasurementError(f"grid point {n} is at {record['grid_temp']:g} C, {record['grid_vdd']:g} V, code "
                                   f"{record['grid_code']:g}, not {temp:g} C, {vdd:g} V, code {code}")
        if min(record["i_m1"], record["i_mt"], record["i_m2"]) <= 0:
            raise MeasurementError(f"grid point {n}: a bias current is not positive")
        record.update(temp=temp, vdd=vdd, code=code)
    return records


def passive_points():
    return [(t, v) for t in TEMPS for v in SUPPLIES]


def passive_records(log):
    """[{temp, vdd, r_unit, i0, c_mim, c_cd}] of one passive run, in the order of passive_points().

    Each point opens with `passive_point = n` and prints every name of
    PASSIVE_RECORD once; a missing, repeated, misplaced or non-positive value raises.
    """
    points = passive_points()
    records = _points(log, "passive", PASSIVE_RECORD, len(points))
    for n, (record, (temp, vdd)) in enumerate(zip(records, points)):
        if (record["passive_temp"], record["passive_vdd"]) != (temp, vdd):
            raise MeasurementError(f"passive point {n} is at {record['passive_temp']:g} C, {record['passive_vdd']:g} V, "
                                   f"not {temp:g} C, {vdd:g} V")
        if min(record[name] for name in ("r_unit", "i0", "c_mim", "c_cd")) <= 0:
            raise MeasurementError(f"passive point {n}: a value is not positive")
        record.update(temp=temp, vdd=vdd)
    return records


RESCAP_FILE = re.compile(r"rescap/res_(typical|high|low)__cap_(typical|high|low)(__lin)?\.spice")
PARAMETER_FILE = re.compile(r"parameters_(res|cap)_(nom|high|low)\.spice")


def rescap_of(header):
    """The res/cap corner that a header's model files load: typical, high or low (res and cap together)."""
    found = {(m[1], m[2]) for m in RESCAP_FILE.finditer(header)}
    if len(found) != 1:
        raise MeasurementError(f"the header loads {len(found)} res/cap corners, not one")
    res, cap = found.pop()
    if res != cap:
        raise MeasurementError(f"the header loads res {res} with cap {cap}; the kit moves them together")
    return res


def header_at(header, rescap):
    """The header with its res/cap model files swapped for those of `rescap`; the process and the rest stay."""
    if rescap not in RESCAPS:
        raise MeasurementError(f"no res/cap corner {rescap!r}: one of {', '.join(RESCAPS)}")
    rescap_of(header)
    if len(PARAMETER_FILE.findall(header)) != 2:
        raise MeasurementError("the header does not load one res and one cap parameter file")
    text = RESCAP_FILE.sub(lambda m: f"rescap/res_{rescap}__cap_{rescap}{m[3] or ''}.spice", header)
    return PARAMETER_FILE.sub(lambda m: f"parameters_{m[1]}_{'nom' if rescap == 'typical' else rescap}.spice", text)


def header_file(context, rescap):
    """Path of the run's header at `rescap`, written into the run folder (the corner's own header at its own res/cap)."""
    text = context.header.read_text()
    if rescap == rescap_of(text):
        return context.header
    path = context.folder / f"header_{rescap}.spice"
    path.write_text(header_at(text, rescap))
    return path


def passive_runs(context, top):
    """{rescap: passive records} of benches/model_passives.sp at every res/cap corner, at this corner's process."""
    context.folder.mkdir(parents=True, exist_ok=True)
    (context.folder / "passives.inc").write_text(
        "* passives.inc  sizes of the MIMs, written by pelwideband.modelbench\n"
        f".param mimw={top['mim_wl'][0]:g} miml={top['mim_wl'][1]:g} cdw={top['cd_wl'][0]:g} cdl={top['cd_wl'][1]:g}\n")
    found = {}
    for rescap in RESCAPS:
        (context.folder / "passives_preamble.inc").write_text(
            f"* passives_preamble.inc  models at res/cap {rescap} and cells, written by pelwideband.modelbench\n"
            + "".join(spice.include(path) + "\n" for path in (header_file(context, rescap), context.netlist, bench.KIT_CELLS)))
        found[rescap] = passive_records(spice.run(PASSIVES_DECK.read_text(), context.folder, f"passives_{rescap}", minutes=5))
    return found


def channel_noise(path, instances):
    """Output noise density (V/sqrt(Hz)) at 3 GHz of the drain-current noise of `instances`, summed in power.

    Read from a `wrdata all` record of a .noise with one summary point: the
    columns onoise.m.<instance>.id.
    """
    text = Path(path).read_text() if Path(path).is_file() else ""
    lines = [line.split() for line in text.split("\n") if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasurementError(f"{path}: missing or garbled noise record")
    row = dict(zip(lines[0], lines[1]))
    total = 0.0
    for instance in instances:
        column = f"onoise.m.{instance}.id"
        if column not in row:
            raise MeasurementError(f"{path}: no column {column}")
        try:
            total += float(row[column]) ** 2
        except ValueError:
            raise MeasurementError(f"{path}: {column} is not a number") from None
    return total ** 0.5


def read_block(path):
    """{block: S-matrices [freq, i, j]} of one grid point's wrdata record."""
    groups = {"stage1": 4, "stage2": 2, "mim": 2}
    columns = 1 + 2 * sum(n * n for n in groups.values())
    table = meas._table(path, columns, "block S-parameter")
    if table.shape[0] != len(FREQS) or not np.allclose(table[:, 0], FREQS, rtol=1e-6):
        raise MeasurementError(f"{path}: expected the frequencies {FREQS}")
    values = table[:, 1::2] + 1j * table[:, 2::2]
    found, start = {}, 0
    for block, n in groups.items():
        found[block] = values[:, start:start + n * n].reshape(len(FREQS), n, n)
        start += n * n
    return found


def grid_runs(context, top):
    """(records, blocks) of the grid: the deck benches/model_grid.sp, its operating points and block runs.

    blocks: [{stage1, stage2, mim: Y-matrices [freq, i, j]; gamma1, gamma2}];
    Y from the S-parameters at 50 ohm, gamma = S_id / (4 k T gm) of M1 and M2,
    with S_id the drain noise read at the 1-ohm drain load through
    |Z|^2 = |1 / (1 + y_dd)|^2, y_dd the drain's own admittance at 3 GHz.
    """
    mim = re.search(r"(?im)^Xcm\s.*cap_mim_m3_1\s+(w=\S+\s+l=\S+)", DECK.read_text())
    if not mim or mim[1].lower() != top["mim"]:
        raise MeasurementError(f"{DECK}: its MIM is not the top's {top['mim']}")
    text = context.netlist.read_text()
    devices = {"1": [f"xn1.{inst.lower()}.m{name.lower()}" for inst, name in loop.mos_instances(text, "stage1", "G1", ("D1", "S1"))],
               "2": [f"xn2.{inst.lower()}.m{name.lower()}" for inst, name in loop.mos_instances(text, "stage2", "G2", ("X2", "VSS"))]}
    context.folder.mkdir(parents=True, exist_ok=True)
    context.write_preamble()
    records = grid_records(spice.run(DECK.read_text(), context.folder, "model_grid", minutes=20))
    f = FREQS.index(FREQ)
    blocks = []
    for n, record in enumerate(records):
        found = {name: model.y_from_s(s) for name, s in read_block(context.folder / f"block_{n}.dat").items()}
        kelvin = record["temp"] + 273.15
        for stage, block in (("1", "stage1"), ("2", "stage2")):
            y = found[block][f]
            density = channel_noise(context.folder / f"noise{stage}_{n}.dat", devices[stage]) ** 2 * abs(1 + y[1, 1]) ** 2
            found["gamma" + stage] = density / (4 * BOLTZMANN * kelvin * y[1, 0].real)
        blocks.append(found)
    return records, blocks


# ---- the analog top's own values -------------------------------------------

def top_values(path=bench.ROOT / "blocks/pelwideband.spice"):
    """{lg, ls, lpk, ld: henry, cw: {net: farad}, mim: (w, l)} read from the analog top's netlist.

    An inductor is L=...n, or L={name} with the default of that parameter on
    the .subckt line (the die bench's value). cw holds the wire loads CW* and
    the MIM plates' substrate capacitances CP* to any of the die's grounds.
    """
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    defaults = re.search(r"(?im)^\.subckt\s+pelwideband\b(.*)$", text)
    defaults = dict(re.findall(rf"(\w+)=({spice.NUMBER})n\b", defaults[1])) if defaults else {}
    found = {"cw": {}}
    for name in ("lg", "ls", "lpk", "ld"):
        match = re.search(rf"(?im)^X{name}\s+\S+\s+\S+\s+ind_q8\s+L=(?:({spice.NUMBER})n|\{{(\w+)\}})(?=\s|$)", text)
        value = match and (match[1] or defaults.get(match[2].lower() if match[2] else None))
        if not value:
            raise MeasurementError(f"{path}: no inductor X{name.upper()} with L=...n or a parameter's default in nH")
        found[name] = float(value) * 1e-9
    for match in re.finditer(rf"(?im)^C[WP]\w*\s+(\S+)\s+VSS\w*\s+({spice.NUMBER})f\b", text):
        net = match[1].lower()
        found["cw"][net] = found["cw"].get(net, 0.0) + float(match[2]) * 1e-15
    sizes = {re.search(r"(?i)\bw=(\S+)\s+l=(\S+)", line)[0].lower()
             for line in text.split("\n") if re.match(r"(?i)^XC[BCO]\s", line)}
    if len(sizes) != 1:
        raise MeasurementError(f"{path}: CB, CC and CO are expected at one size, found {sorted(sizes)}")
    found["mim"] = sizes.pop()
    return found


def _parallel_units(text, subckt, ends, model):
    """Count of the `model` resistor instances in `subckt` between the nets `ends`, in either order; none raises."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\b.*?^\.ends\b", text)
    want = {end.lower() for end in ends}
    count = 0
    for line in (body[0] if body else "").split("\n"):
        words = line.split(";")[0].split()
        if len(words) >= 5 and words[0][0] in "xX" and words[4].lower() == model and {words[1].lower(), words[2].lower()} == want:
            count += 1
    if not count:
        raise MeasurementError(f"{subckt}: no {model} between {ends[0]} and {ends[1]}")
    return count


def _size(text, what):
    """(w, l) of the first `w=... l=...` in text."""
    match = re.search(r"(?i)\bw=([-+0-9.eE]+)\s+l=([-+0-9.eE]+)", text or "")
    if not match:
        raise MeasurementError(f"{what}: no w= l= size")
    return [float(match[1]), float(match[2])]


def leaf_values(stage1=bench.ROOT / "blocks/stage1.spice", stage2=bench.ROOT / "blocks/stage2.spice"):
    """{rl_units, rd_units, cd_wl}: RL's and RD's parallel units of res_high_po_2p85, and CD's MIM size, from the leaves."""
    unit = "sky130_fd_pr__res_high_po_2p85"
    text1, text2 = Path(stage1).read_text(), Path(stage2).read_text()
    cd = re.search(r"(?im)^XCD\s+D2\s+VSS\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", text2)
    return {"rl_units": _parallel_units(text1, "stage1", ("PK1", "D1"), unit),
            "rd_units": _parallel_units(text2, "stage2", ("VDD", "D2"), unit),
            "cd_wl": _size(cd and cd[1], f"{stage2}: CD")}


# ---- fit and prediction ----------------------------------------------------

class Fit:
    """The model's block figures at one process, fitted against bias, temperature and supply.

    I0(T, V); the mirror accuracies I_branch / (mirror I_dac) against code;
    gm_r RS against log I_tail; the Y-matrices of stage1 and stage2 against
    the log of their own device's current; the MIM against temperature. The
    passive runs give the res_high_po unit and the MIMs at the fit's own
    res/cap (`rescap`) and their scales at the others, and I0's exponent p.
    """

    def __init__(self, records, blocks, top, passives, rescap):
        if rescap not in RESCAPS or sorted(passives) != sorted(RESCAPS):
            raise MeasurementError(f"passive runs at {sorted(passives)} for a fit at {rescap!r}; every res/cap is needed")
        self.top = top
        self.rescap = rescap
        column = lambda name: np.array([r[name] for r in records], dtype=float)
        code, temp, vdd = column("code"), column("temp"), column("vdd")
        zero = np.zeros_like(code)

        # passives and I0, from the passive runs
        runs = {name: {(r["temp"], r["vdd"]): r for r in passives[name]} for name in RESCAPS}
        points = sorted(runs[rescap])
        ptemp, pvdd = (np.array([point[i] for point in points]) for i in (0, 1))
        pzero = np.zeros_like(ptemp)
        value = lambda name, what: np.array([runs[name][point][what] for point in points])
        surface = lambda values: fit.Surface(pzero, ptemp, pvdd, values, degrees=(0, 3, 1))
        self.passive = {what: surface(value(rescap, what)) for what in ("r_unit", "c_cd")}
        self.scales = {name: {what: surface(value(name, what) / value(rescap, what)) for what in ("r_unit", "c_mim", "c_cd")}
                       for name in RESCAPS}
        self.i0_exponent = surface(-np.log(value("high", "i0") / value("low", "i0"))
                                   / np.log(value("high", "r_unit") / value("low", "r_unit")))
        try:
            i0 = np.array([runs[rescap][(r["temp"], r["vdd"])]["i0"] for r in records])
        except KeyError as error:
            raise MeasurementError(f"no passive point at the grid point {error}") from None
        self.i0 = fit.Surface(zero, temp, vdd, i0, degrees=(0, 3, 1))

        i_dac = model.dac_current(i0, code)
        self.ratio = {name: fit.Surface(code, temp, vdd, column(name) / (mirror * i_dac))
                      for name, mirror in (("i_m1", model.MIRROR_M1), ("i_m2", model.MIRROR_M2), ("i_mt", model.MIRROR_TAIL))}
        self.replica = fit.Surface(np.log(column("i_mt")), temp, vdd, column("a_r"))
        self.y = {}
        for block, current, shape in (("stage1", "i_m1", 4), ("stage2", "i_m2", 2), ("mim", None, 2)):
            x = np.log(column(current)) if current else zero
            degrees = (2, 3, 1) if current else (0, 3, 1)
            stack = np.array([b[block] for b in blocks])          # [point, freq, i, j]
            self.y[block] = [[[(fit.Surface(x, temp, vdd, stack[:, f, i, j].real, degrees),
                                fit.Surface(x, temp, vdd, stack[:, f, i, j].imag, degrees))
                               for j in range(shape)] for i in range(shape)] for f in range(len(FREQS))]
        self.gamma = {stage: fit.Surface(np.log(column(current)), temp, vdd, [float(np.real(b["gamma" + stage])) for b in blocks])
                      for stage, current in (("1", "i_m1"), ("2", "i_m2"))}
        surfaces = [self.i0, self.replica, *self.ratio.values(), *self.gamma.values()] + \
            [pair for rows in self.y.values() for per_freq in rows for row in per_freq for pair in row]
        self.residual = max(s.residual for item in surfaces for s in (item if isinstance(item, tuple) else (item,)))

    def scale(self, temp, vdd, rescap=None):
        """{r, c_mim, c_cd, p}: the scales of the res_high_po unit and the MIMs at `rescap` (None: the fit's own) against
        the fit's, and I0's exponent p."""
        scales = self.scales[rescap or self.rescap]
        found = {"r": scales["r_unit"], "c_mim": scales["c_mim"], "c_cd": scales["c_cd"], "p": self.i0_exponent}
        return {name: float(surface(0.0, temp, vdd)) for name, surface in found.items()}

    def currents(self, code, temp, vdd, rescap=None):
        """{i0, i_dac, i_m1, i_m2, i_mt} at a code: I0(T, V) at the res/cap, the DAC law and the fitted mirror accuracy."""
        scale = self.scale(temp, vdd, rescap)
        i0 = model.constant_gm_current(float(self.i0(0.0, temp, vdd)), scale["r"], scale["p"])
        i_dac = model.dac_current(i0, code)
        found = {"i0": i0, "i_dac": i_dac}
        for name, mirror in (("i_m1", model.MIRROR_M1), ("i_m2", model.MIRROR_M2), ("i_mt", model.MIRROR_TAIL)):
            found[name] = model.branch_current(i_dac, mirror, self.ratio[name](code, temp, vdd))
        return found

    def replica_gain(self, code, temp, vdd, rescap=None):
        """gm_r RS at a code (array of codes allowed), with RS at the res/cap."""
        gain = self.replica(np.log(self.currents(code, temp, vdd, rescap)["i_mt"]), temp, vdd)
        return model.replica_gain_scaled(gain, self.scale(temp, vdd, rescap)["r"])

    def code(self, temp, vdd, rescap=None):
        """(code, c*) that the search finds: gm_r RS against k = 19/7 over the 32 codes."""
        return model.calibrated_code(self.replica_gain(np.arange(model.CODES), temp, vdd, rescap))

    def figures(self, code, temp, vdd, freq=FREQ, rescap=None):
        """{y_stage1, y_stage2, y_mim} at a code, from the currents it gives, with RL, RD, CD and the MIMs at the res/cap."""
        f = FREQS.index(freq)
        currents = self.currents(code, temp, vdd, rescap)
        found = {}
        for block, current in (("stage1", "i_m1"), ("stage2", "i_m2"), ("mim", None)):
            x = np.log(currents[current]) if current else 0.0
            rows = self.y[block][f]
            found["y_" + block] = np.array([[complex(re(x, temp, vdd), im(x, temp, vdd)) for re, im in row] for row in rows])
        scale = self.scale(temp, vdd, rescap)
        unit = float(self.passive["r_unit"](0.0, temp, vdd))
        found["y_stage1"] = model.stage1_at_scale(found["y_stage1"], unit / self.top["rl_units"], scale["r"])
        found["y_stage2"] = model.stage2_at_scale(found["y_stage2"], unit / self.top["rd_units"],
                                                  float(self.passive["c_cd"](0.0, temp, vdd)), scale["r"], scale["c_cd"], freq)
        found["y_mim"] = model.mim_at_scale(found["y_mim"], scale["c_mim"])
        return found

    def predict(self, code, temp, vdd, freq=FREQ, rescap=None):
        """{s21_db, s11_db, nf_db, ...} of the amplifier at a code, temperature, supply and res/cap."""
        figures = self.figures(code, temp, vdd, freq, rescap)
        out = model.amplifier(figures, self.top, freq)
        named = named_figures(figures["y_stage1"], figures["y_stage2"], freq)
        currents = self.currents(code, temp, vdd, rescap)
        gamma = {stage: float(self.gamma[stage](np.log(currents[current]), temp, vdd)) for stage, current in (("1", "i_m1"), ("2", "i_m2"))}
        factor = noise(out, named, gamma, self.top, freq, temp)
        named.update(gamma1=gamma["1"], gamma2=gamma["2"])
        return {"s21_db": model.db(out["s21"]), "s11_db": model.db(out["s11"]), "nf_db": model.noise_figure_db(factor),
                "z_in_re": out["z_in"].real, **named}


def noise(out, named, gamma, top, freq, temp):
    """The noise factor of the amplifier: M1 and the RL-LPK branch at D1, LS's loss at S1, M2 and RD at D2, LG's loss in series.

    RL and LPK's loss sit in series between D1 and the supply, so their noise
    reaches D1 as a Norton current of density 4kT Re(Z) / |Z|^2, Z = RL + Z_LPK.
    Left out: the induced gate noise, RB1, the cascode device M3 and LD's loss
    (together about 0.1 dB at 3 GHz at tt against the transistors' .noise).
    """
    z_ls = model.inductor_impedance(top["ls"], freq)
    z_peak = named["rl"] + model.inductor_impedance(top["lpk"], freq)
    r_lg = model.inductor_impedance(top["lg"], freq).real
    nodes, ext = out["nodes1"], out["ext1"]
    d1, s1 = 1, 2
    parts = [
        (gamma["1"] * named["gm1"], model.transimpedance(nodes, ext, s1, d1, d1), out["a_d1"]),     # channel, D1 -> S1
        (z_peak.real / abs(z_peak) ** 2, model.transimpedance(nodes, ext, d1, None, d1), out["a_d1"]),
        (z_ls.real / abs(z_ls) ** 2, model.transimpedance(nodes, ext, s1, None, d1), out["a_d1"]),  # LS's loss as a Norton current
        (gamma["2"] * named["gm2"] + 1 / named["rd"], out["z_d2"], out["a_d2"]),
    ]
    return model.noise_factor(parts, r_lg, temp)


def named_figures(y1, y2, freq):
    """The usual names of the stage figures, read from their Y-matrices (S1 grounded, PK1 at AC ground).

    gm = Re y(D,G), gds = Re y(D,D) - 1/RL, Cgs = -Im y(G,S)/w, Cgd = -Im y(G,D)/w,
    C_D1 = Im(sum of D1's row)/w, RL = -1/Re y(D1,PK1); for stage2 gm2 = Re y21,
    C_D2 = Im y22/w and RD = 1/Re y22 (RD with the cascode's own output conductance).
    """
    w = 2 * np.pi * freq
    rl = -1 / y1[1, 3].real
    return {"gm1": y1[1, 0].real, "gds1": y1[1, 1].real - 1 / rl, "cgs1": -y1[0, 2].imag / w, "cgd1": -y1[0, 1].imag / w,
            "c_d1": y1[1].sum().imag / w, "rl": rl, "gm2": y2[1, 0].real, "c_d2": y2[1, 1].imag / w, "rd": 1 / y2[1, 1].real}


# ---- the check against the transistors ---------------------------------------

# Off the grid at the typical corner: two temperatures between the grid's, at
# the corner's supply, and the corner's own point at another res/cap
OFF_GRID_TEMPS = (75.0, -20.0)
OTHER_RESCAP = {"typical": "high", "high": "typical", "low": "typical"}


def transistors(context, code, temp=None, noise=True):
    """{s21_db, s11_db, nf_db} at 3 GHz of the transistor IP at a fixed code: .sp, and .noise unless `noise` is False."""
    label = "" if temp is None else f"_{temp:g}"
    network = bench.sparams(context, code, {"cal": code}, temp=temp, name=f"model_sp{label}")["cal"]
    figures = meas.band_figures(meas.forward(network, 2e9, 4e9))
    s11 = meas._at(network.f, meas._db(network.s[:, 0, 0]), FREQ)
    found = {"s21_db": figures["s21_3g_db"], "s11_db": float(s11)}
    if noise:
        freq, density = bench.noise_run(context, code, points=3, name=f"model_noise{label}", temp=temp)
        found["nf_db"] = float(meas.noise_figure(freq, density)[np.argmin(np.abs(freq - FREQ))])
    return found


def compare(model_fit, context, temp, vdd, code_temp=None, rescap=None, noise=True):
    """(the model's prediction, its figures against the transistors), each at its own code: the model's search
    against the FSM's power-up search of the transistors at `temp` (and `rescap`, None: the fit's)."""
    code, _ = bench.calibrate(context, temp=code_temp)
    code_model, cstar = model_fit.code(temp, vdd, rescap)
    made = model_fit.predict(code_model, temp, vdd, rescap=rescap)
    real = transistors(context, code, temp=code_temp, noise=noise)
    found = {"code": code, "code_model": code_model, "code_model_continuous": cstar,
             "code_error_lsb": abs(code_model - code),
             "s21_3g_db": real["s21_db"], "s21_3g_model_db": made["s21_db"],
             "s21_3g_error_db": abs(made["s21_db"] - real["s21_db"]),
             "s11_3g_db": real["s11_db"], "s11_3g_model_db": made["s11_db"]}
    if noise:
        found.update(nf_3g_db=real["nf_db"], nf_3g_model_db=made["nf_db"])
    return made, found


def at_rescap(context, rescap):
    """A copy of the run context whose models load `rescap`, working in a folder of its own."""
    other = copy.copy(context)
    other.folder = context.folder / f"rescap_{rescap}"
    other.folder.mkdir(parents=True, exist_ok=True)
    other.header = header_file(context, rescap)
    return other


def save(folder, records, blocks, top, passives, rescap):
    """The block and passive runs as model_data.json, from which `make sweeps` fits the model again."""
    data = {"records": records, "top": top, "passives": passives, "rescap": rescap,
            "blocks": [{name: {"re": np.real(y).tolist(), "im": np.imag(y).tolist()} for name, y in b.items()} for b in blocks]}
    (folder / "model_data.json").write_text(json.dumps(data))


def load(path):
    """(records, blocks, top, passives, rescap) of a model_data.json."""
    try:
        data = json.loads(Path(path).read_text())
        blocks = [{name: np.array(y["re"]) + (1j * np.array(y["im"]) if name.startswith(("stage", "mim")) else 0)
                   for name, y in b.items()} for b in data["blocks"]]
        return data["records"], blocks, data["top"], data["passives"], data["rescap"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a model record: {error}") from None


def fitted(context):
    """The block and passive runs of this corner's process, saved as model_data.json, and the model fitted on them."""
    top = top_values()
    top.update(leaf_values(), mim_wl=_size(top["mim"], "the top's MIM"))
    rescap = rescap_of(context.header.read_text())
    passives = passive_runs(context, top)
    records, blocks = grid_runs(context, top)
    save(context.folder, records, blocks, top, passives, rescap)
    return Fit(records, blocks, top, passives, rescap)


def run(context):
    """The model against the transistors at this corner, each at its own code; at tt also off the grid and at another res/cap."""
    model_fit = fitted(context)
    temp = context.temp
    named, figures = compare(model_fit, context, temp, context.vdd)
    figures["fit_residual_pct"] = 100 * model_fit.residual
    figures.update({name: named[name] for name in ("gm1", "cgs1", "cgd1", "c_d1", "rl", "gm2", "c_d2", "rd", "gamma1", "gamma2")})
    scale = model_fit.scale(temp, context.vdd, OTHER_RESCAP[model_fit.rescap])
    figures.update(r_scale_other=scale["r"], c_scale_other=scale["c_mim"], i0_exponent=scale["p"])
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        checks = [(f"{'m' if t < 0 else ''}{abs(t):g}c", t, context, None) for t in OFF_GRID_TEMPS]
        other = OTHER_RESCAP[model_fit.rescap]
        checks.append((f"res_{other}", temp, at_rescap(context, other), other))
        for label, check_temp, check_context, rescap in checks:
            code_temp = None if check_temp == temp else check_temp
            _, found = compare(model_fit, check_context, check_temp, context.vdd, code_temp=code_temp, rescap=rescap, noise=False)
            figures.update({f"{name}_{label}": found[name] for name in ("code", "code_model", "s21_3g_db", "s21_3g_model_db", "s21_3g_error_db")})
    return figures


def fit_only(context):
    """The block runs and the fit alone, for `make sweeps`: model_data.json and the model's own code here."""
    model_fit = fitted(context)
    temp = context.temp
    code, cstar = model_fit.code(temp, context.vdd)
    made = model_fit.predict(code, temp, context.vdd)
    return {"code_model": code, "code_model_continuous": cstar, "s21_3g_model_db": made["s21_db"],
            "nf_3g_model_db": made["nf_db"], "fit_residual_pct": 100 * model_fit.residual}


def main(argv):
    try:
        figures = (fit_only if argv[1:] == ["fit"] else run)(bench.Context())
    except (MeasurementError, spice.SimulationError) as error:
        print(f"Error: bench model: {error}")
        return 1
    waves.show({name: float(value) if isinstance(value, (float, np.floating)) else value for name, value in figures.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
