# ----------------------------------------------------------------------------
# bench.py  command benches that need the calibrated code: decks of benches/
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loop, meas, spice, tone, waves
from .meas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SWEEP_POINTS = 400                      # 0.1-20 GHz, 50 MHz apart, as benches/sparams.sp sweeps
RESET_CODE = 12
DUTS = ("die", "package")               # benches/die.inc: pins on the board's nets; benches/package.inc: through bond wires
DONE_BY = 5.1e-6                        # code read-back time of benches/powerup.sp
VREF = 1.2                              # the divider's reference, V
VREF_STEPS = (0.95, 1.05)               # its tolerance, checked by the bench vref
BOND = 1e-9                             # bond wire of benches/package.inc
POWERUP_LINES = ["done", *waves.BITS, "rail"]   # the record of benches/powerup.sp, in its order


# ---- run context -----------------------------------------------------------

class Context:
    """Paths and conditions that signoff gives a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if name not in os.environ]
        if missing:
            raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ["SIGNOFF_CORNER"]

    def includes(self, netlist=None, dut="die"):
        """The five .include lines of a deck: the corner's models, the cells, the kit's standard cells, the top, and the IP on the die bench or in its package."""
        if dut not in DUTS:
            raise MeasurementError(f"no bench fixture {dut!r}: one of {', '.join(DUTS)}")
        cells = netlist or self.netlist
        return "".join(spice.include(path) + "\n" for path in (self.header, cells, KIT_CELLS, ROOT / "blocks/pelwideband.spice", DECKS / f"{dut}.inc"))

    def write_preamble(self, name="preamble.inc", netlist=None, dut="die"):
        """Write the includes into the run folder as `name`, which the decks of benches/ include."""
        (self.folder / name).write_text(f"* {name}  models and cells of this run, written by pelwideband.bench\n" + self.includes(netlist, dut))


def run_deck(context, deck, name, lines=None, outputs=(), dut="die"):
    """Run benches/DECK.sp in the run folder as NAME.sp and return its log.

    `lines`, the run's numbers, are written first as DECK.inc, which the deck
    includes; the preamble brings the IP on the die bench or in its package
    (`dut`). The files `outputs` that the run writes are removed before it,
    so that a run that does not write one leaves none to be read.
    """
    context.folder.mkdir(parents=True, exist_ok=True)
    context.write_preamble(dut=dut)
    if lines is not None:
        (context.folder / f"{deck}.inc").write_text(
            f"* {deck}.inc  numbers of run {name} of benches/{deck}.sp, written by pelwideband.bench\n" + "".join(line + "\n" for line in lines))
    for output in outputs:
        (context.folder / output).unlink(missing_ok=True)
    return spice.run((DECKS / f"{deck}.sp").read_text(), context.folder, name, minutes=20)


def run_temp(context, temp):
    """The temperature a deck runs at: `temp`, or else the corner's."""
    return f"{context.temp if temp is None else temp:g}"


def fixed_numbers(context, code, temp=None, bond=BOND):
    """The numbers line of a deck at a fixed code: .param code, temp_run and lbond (the package's bond wire)."""
    return f".param code={check_code(code)} temp_run={run_temp(context, temp)} lbond={bond:g}"


def check_code(code):
    """`code` as an integer of the DAC's range; another value raises."""
    if not (float(code).is_integer() and 0 <= code <= 31):
        raise MeasurementError(f"code {code} is not one of 0 to 31")
    return int(code)


def rig(folder):
    """benches/rig.inc and the FSM harness for a deck in `folder`, the FSM's build linked in."""
    build = ROOT / "build/sar_fsm.vvp"
    if not build.is_file():
        raise MeasurementError(f"{build} is missing: run make rtl")
    link = Path(folder) / "sar_fsm.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(build)
    harness = (ROOT / "benches/fsm_io.inc").read_text().replace("$ROOT/build/sar_fsm.vvp", "./sar_fsm.vvp")
    fixture = (ROOT / "benches/rig.inc").read_text()
    for line in ('.include "../blocks/pelwideband.spice"\n', '.include "fsm_io.inc"\n', '.include "die.inc"\n'):
        if line not in fixture:
            raise MeasurementError(f"benches/rig.inc has no line {line.strip()}, which the harness replaces")
        fixture = fixture.replace(line, "")
    return harness + fixture


def calibrate(context, temp=None, dut="die", vref=VREF):
    """The code that the FSM finds after power-up at this corner and sample, at another temperature, in the package,
    or with VREF at another level."""
    celsius = run_temp(context, temp)
    context.folder.mkdir(parents=True, exist_ok=True)
    (context.folder / "fixture.inc").write_text(rig(context.folder))
    name = f"powerup_{celsius}" if dut == "die" else f"powerup_{dut}_{celsius}"
    if vref != VREF:
        name += f"_vref{round(vref * 1000)}"
    run_deck(context, "powerup", name, [f".param temp_run={celsius} lbond={BOND:g} vref_pin={vref:g}", ".control", f"set record = {name}", ".endc"],
             outputs=[f"{name}.dat"], dut=dut)
    record = waves.read_wrdata(context.folder / f"{name}.dat", POWERUP_LINES)
    cycles, _ = waves.settle(record, context.vdd)
    return waves.code_at(record, DONE_BY, context.vdd), cycles


# ---- amp -------------------------------------------------------------------

def sparams(context, base, codes, temp=None, name="amp", dut="die", bond=BOND):
    """{label: Network} of .sp runs at the fixed codes {label: code}, at the header's or another temperature.

    One run of benches/sparams.sp, which starts at code `base` and sweeps
    each code in turn into NAME_LABEL.s2p; in the package, with bond wires
    of `bond` henry.
    """
    if not codes or not all(re.fullmatch(r"\w+", str(label)) for label in codes):
        raise MeasurementError(f"S-parameter labels must be words, at least one: {list(codes)}")
    files = [f"{name}_{label}" for label in codes]
    lines = [fixed_numbers(context, base, temp, bond), ".control",
             f"set files = ( {' '.join(files)} )", f"set codes = ( {' '.join(str(check_code(value)) for value in codes.values())} )", ".endc"]
    run_deck(context, "sparams", name, lines, outputs=[f"{file}.s2p" for file in files], dut=dut)
    return {label: meas.load_touchstone(context.folder / f"{file}.s2p", points=SWEEP_POINTS, f_stop=20e9) for label, file in zip(codes, files)}


def amp(context):
    """S-parameters at the calibrated code, at codes 0 and 31, and at the reset code."""
    code, cycles = calibrate(context)
    networks = sparams(context, code, {"cal": code, "code0": 0, "code31": 31, "reset": RESET_CODE})
    trimmed = meas.band_figures(meas.forward(networks["cal"], 2e9, 4e9))
    edges = {"s21_2g_db": trimmed["s21_lo_db"], "s21_4g_db": trimmed["s21_hi_db"], "tilt_db": trimmed["tilt_db"]}
    untrimmed = meas.band_figures(networks["reset"])
    stable = [meas.stability(networks[label]) for label in ("cal", "code0", "code31")]
    return {
        "code": code,
        "settle_cycles": cycles,
        "s21_min_db": trimmed["s21_min_db"],
        "s11_max_db": trimmed["s11_max_db"],
        "s21_3g_db": trimmed["s21_3g_db"],
        **edges,
        "s21_3g_untrimmed_db": untrimmed["s21_3g_db"],
        "k_min": min(one["k_min"] for one in stable),
        "delta_max": max(one["delta_max"] for one in stable),
    }


# ---- drift -----------------------------------------------------------------

TEMPERATURES = (-40.0, 105.0)


def dac_share(code):
    """I_dac / I0 = 0.40 + 0.04 code."""
    return 0.40 + 0.04 * code


def reference_currents(context, code):
    """{temperature: I0} at both ends of the range, from operating points of benches/reference.sp at a fixed code."""
    sink = [f"@m.xip.xbg.{inst.lower()}.m{model.lower()}[id]"
            for inst, model in loop.mos_instances(context.netlist.read_text(), "bias_gen", "VN", ("I0", "VSS"))]
    lines = [f".param code={check_code(code)}", ".control", f"set i0_fingers = ( {' '.join(sink)} )", ".endc"]
    values = spice.values(run_deck(context, "reference", "reference", lines))
    temps = [values.get(f"temp_{n}") for n in range(len(TEMPERATURES) + 1)]
    if temps != [*TEMPERATURES, None]:
        raise MeasurementError(f"reference.sp ran at {temps[:-1]} C, not at {list(TEMPERATURES)} C")
    currents = {t: values.get(f"i0_{n}") for n, t in enumerate(TEMPERATURES)}
    if any(value is None or value <= 0 for value in currents.values()):
        raise MeasurementError(f"I0 not printed, or not a sink, at both temperatures: {currents}")
    return currents


def drift(context):
    """S21 with the code found at this corner's temperature, held, at the other end of the range.

    Also the current ratio that the loop asks for between the two ends,
    I0(hot) (0.40 + 0.04 code_hot) / I0(cold) (0.40 + 0.04 code_cold), from a
    second search at the other end, beside I0(hot)/I0(cold) alone.
    """
    code, _ = calibrate(context)
    other = TEMPERATURES[1] if context.temp < sum(TEMPERATURES) / 2 else TEMPERATURES[0]
    network = sparams(context, code, {"held": code}, temp=other, name="drift")["held"]
    figures = meas.band_figures(meas.forward(network, 2e9, 4e9))
    code_other, _ = calibrate(context, temp=other)
    cold, hot = TEMPERATURES
    code_cold, code_hot = (code, code_other) if other == hot else (code_other, code)
    currents = reference_currents(context, code)
    i0_ratio = currents[hot] / currents[cold]
    return {"code": code, "code_other": code_other, "temp_measured": other,
            "s21_min_db": figures["s21_min_db"], "s21_3g_db": figures["s21_3g_db"],
            "i0_ratio": i0_ratio, "loop_ratio": i0_ratio * dac_share(code_hot) / dac_share(code_cold)}


# ---- noise -----------------------------------------------------------------

def noise_run(context, code, points=21, f_lo=2e9, f_hi=4e9, name="noise", temp=None, dut="die"):
    """(frequency, input-referred noise density) at a fixed code, port resistor at 290 K: benches/noise.sp.

    The deck writes noise.dat, which a run of another name renames to its own.
    """
    line = (f".param code={check_code(code)} temp_run={run_temp(context, temp)} points={int(points)} "
            f"f_lo={f_lo:g} f_hi={f_hi:g} lbond={BOND:g}")
    run_deck(context, "noise", name, [line], outputs=["noise.dat", f"{name}.dat"], dut=dut)
    record = context.folder / f"{name}.dat"
    if name != "noise" and (context.folder / "noise.dat").is_file():
        os.replace(context.folder / "noise.dat", record)
    return meas.read_noise(record, points=points, f_stop=f_hi)


def noise(context):
    """Noise figure over 2-4 GHz at the calibrated code, port resistor at 290 K."""
    code, _ = calibrate(context)
    freq, density = noise_run(context, code)
    return {"code": code, "nf_max_db": meas.nf_max_db(freq, density)}


# ---- biasloop --------------------------------------------------------------

# MB1, whose gate the servo drives, and MB2: gate, channel
LOOPS = {"stage1": ("VB1", ("X", "VSS")), "stage2": ("VB2", ("Z", "VSS"))}
LOOP_CODES = (0, 12, 31)                # as benches/loop_gain.sp and bias_ratio.sp step them
RATIO = {"m1": ("G1", ("D1", "S1")), "tail": ("ITAIL", ("ST", "VSS"))}           # M1, MT in stage1: gate, channel


def dac_net(net):
    """The probe path of a trim_dac net in the fixed-code deck: a port is the top's own net."""
    text = (ROOT / "blocks/trim_dac.spice").read_text()
    ports = next(line.split()[2:] for line in text.split("\n") if line.lower().startswith(".subckt trim_dac"))
    top = next(line.split()[1:-1] for line in (ROOT / "blocks/pelwideband.spice").read_text().split("\n") if line.endswith(" trim_dac"))
    upper = [port.upper() for port in ports]
    return f"xip.{top[upper.index(net.upper())].lower()}" if net.upper() in upper else f"xip.xdac.{net.lower()}"


def biasloop(context):
    """Loop gain of each bias reference, broken at its mirror gate, and I(M1)/(4 I_tail) at codes 0, 12, 31 and the calibrated code.

    The stage-1 loop is the servo that holds MB1's drain at Y; pm_deg is the
    least margin of both loops over the three codes.
    """
    calibrated, _ = calibrate(context)
    text = context.netlist.read_text()

    # benches/loop_gain.sp: both gates broken in one copy of the cells, one injection at a time
    broken = text
    for gate, ends in LOOPS.values():
        if dac_net(gate) != f"xip.{gate.lower()}":
            raise MeasurementError(f"trim_dac's {gate} is not the top's net {gate}, which loop_gain.sp probes")
        broken = loop.break_gate(broken, "trim_dac", gate, ends, f"brk_{gate.lower()}", f"Vinj_{gate.lower()}")
    cells = context.folder / "loop_cells.spice"
    cells.write_text(broken)
    context.write_preamble("loop_preamble.inc", cells)
    records = [f"loop_{stage}_{code}.dat" for stage in LOOPS for code in LOOP_CODES]
    run_deck(context, "loop_gain", "loop_gain", outputs=records)
    margins = loop.least_margins(context.folder, LOOPS, LOOP_CODES)

    # benches/bias_ratio.sp: the devices of M1 and MT as the netlist holds them
    # (the kit's model reports [id] in the direction a finger conducts, however it is listed)
    probes = {name: [f"@m.xip.xs1.{inst.lower()}.m{model.lower()}[id]" for inst, model in loop.mos_instances(text, "stage1", gate, ends)]
              for name, (gate, ends) in RATIO.items()}
    lines = [f".param code_cal={check_code(calibrated)}", ".control",
             *(f"set {name}_fingers = ( {' '.join(terms)} )" for name, terms in probes.items()), ".endc"]
    values = spice.values(run_deck(context, "bias_ratio", "bias_ratio", lines))
    codes = sorted(set(LOOP_CODES) | {calibrated})
    ratios = {}
    for value in codes:
        m1, tail = values.get(f"m1_{value}"), values.get(f"tail_{value}")
        if m1 is None or tail is None or tail <= 0:
            raise MeasurementError(f"no bias currents printed at code {value}")
        ratios[value] = m1 / (4 * tail)
    errors = [100 * (ratios[value] - 1) for value in LOOP_CODES]
    return {"code": calibrated, "pm_deg": min(margins.values()), "pm_servo_deg": margins["stage1"], "pm_stage2_deg": margins["stage2"],
            "ratio_err_pct": max(errors, key=abs),
            "ratio_cal": ratios[calibrated], "ratio_cal_err_pct": 100 * (ratios[calibrated] - 1)}


# ---- p1db ------------------------------------------------------------------

P1DB_POWERS = np.arange(-30.0, -5.9, 2.0)      # dBm available at RFIN, as benches/p1db.sp steps them
P1DB_STOP = 20e-9                               # the deck's transient, 3 GHz tone


def p1db(context):
    """Input 1-dB compression at 3 GHz at the calibrated code, from the stepped tones of benches/p1db.sp."""
    code, _ = calibrate(context)
    records = [f"p1db_{n}.dat" for n in range(len(P1DB_POWERS))]
    values = spice.values(run_deck(context, "p1db", "p1db", [f".param code={check_code(code)}"], outputs=records))
    steps = [values.get(f"pin_{n}") for n in range(len(P1DB_POWERS) + 1)]
    if steps != [*P1DB_POWERS, None]:
        raise MeasurementError(f"p1db.sp stepped {steps[:-1]} dBm, not {[float(power) for power in P1DB_POWERS]} dBm")
    gains = []
    for record, power in zip(records, P1DB_POWERS):
        wave = waves.read_wrdata(context.folder / record, ["rfout"])
        if wave["time"][-1] < P1DB_STOP * (1 - meas.TOLERANCE):
            raise MeasurementError(f"{record}: ends at {wave['time'][-1]:.4g} s, not {P1DB_STOP:.4g} s")
        out = tone.amplitude(wave["time"], wave["rfout"], tone.FTONE, tone.PERIODS)
        gains.append(20 * np.log10(2 * out / np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))))
    return {"code": code, "gain_small_db": gains[0], "p1db_in_dbm": compression_point(P1DB_POWERS, gains)}


def compression_point(powers, gains, drop=1.0):
    """Input power at which the gain first falls `drop` dB below its value at the lowest power.

    Linear interpolation between the two steps around the crossing; a sweep
    that never compresses by `drop` raises.
    """
    powers, gains = np.asarray(powers, dtype=float), np.asarray(gains, dtype=float)
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasurementError("a power step or a gain is not finite")
    if powers.shape != gains.shape or powers.size < 2 or np.any(np.diff(powers) <= 0):
        raise MeasurementError("the power steps must rise, one gain each")
    target = gains[0] - drop
    below = np.nonzero(gains <= target)[0]
    if not below.size:
        raise MeasurementError(f"the gain falls by {gains[0] - gains.min():.2f} dB at most: no {drop:g}-dB compression up to {powers[-1]:g} dBm")
    i = below[0]
    share = (gains[i - 1] - target) / (gains[i - 1] - gains[i])
    return float(powers[i - 1] + share * (powers[i] - powers[i - 1]))


# ---- package ---------------------------------------------------------------

DOMAINS = ("vdd1", "vdd2", "vdda")      # supply_DOMAIN.dat of benches/supply.sp
SUPPLY_POINTS = 231                     # 0.1-20 GHz at 100 points a decade
BONDS_PRINTED = (0.5e-9, 1.5e-9)        # bond wires of the K printed beside the rows, at tt


def package(context):
    """Calibration, S-parameters, noise and supply impedance through the package of benches/package.inc.

    K and |Delta| at the calibrated code and codes 0 and 31; S21, S11 and NF
    over 2-4 GHz at the calibrated code; the largest Q of any resonance in
    the impedance that each supply domain sees. At tt also K at the
    calibrated code with bond wires of 0.5 and 1.5 nH.
    """
    code, cycles = calibrate(context, dut="package")
    networks = sparams(context, code, {"cal": code, "code0": 0, "code31": 31}, name="package", dut="package")
    trimmed = meas.band_figures(meas.forward(networks["cal"], 2e9, 4e9))
    stable = [meas.stability(networks[label]) for label in ("cal", "code0", "code31")]
    freq, density = noise_run(context, code, name="package_noise", dut="package")
    run_deck(context, "supply", "supply", [fixed_numbers(context, code)], outputs=[f"supply_{domain}.dat" for domain in DOMAINS], dut="package")
    quality = {f"supply_q_{domain}": meas.supply_q(*meas.read_impedance(context.folder / f"supply_{domain}.dat",
                                                                       points=SUPPLY_POINTS, f_stop=20e9))
               for domain in DOMAINS}
    figures = {
        "code": code,
        "settle_cycles": cycles,
        "s21_min_db": trimmed["s21_min_db"],
        "s11_max_db": trimmed["s11_max_db"],
        "s21_3g_db": trimmed["s21_3g_db"],
        "nf_max_db": meas.nf_max_db(freq, density),
        "k_min": min(one["k_min"] for one in stable),
        "delta_max": max(one["delta_max"] for one in stable),
        **quality,
        "supply_q_max": max(quality.values()),
    }
    if context.corner == "tt":
        for bond in BONDS_PRINTED:
            label = f"{bond * 1e10:.0f}"
            network = sparams(context, code, {"cal": code}, name=f"package_bond{label}", dut="package", bond=bond)["cal"]
            figures[f"k_min_bond_{label}"] = meas.stability(network)["k_min"]
    return figures


KICK_CODE = 31                          # most current and gain
KICK_AT = 1e-9                          # the pulse's start in benches/kick.sp
KICKS = [(group, rfin) for group in ("vssls", "vss2", "vssa") for rfin in ("short", "open")]


def kick(context):
    """Ring at RFOUT 50 ns after a 1 mA, 100 ps kick into each die ground group, RFIN shorted and open, in percent of its peak."""
    records = [f"kick_{group}_{rfin}.dat" for group, rfin in KICKS]
    run_deck(context, "kick", "kick", [fixed_numbers(context, KICK_CODE)], outputs=records, dut="package")
    figures = {"code": KICK_CODE}
    for (group, rfin), record in zip(KICKS, records):
        wave = waves.read_wrdata(context.folder / record, ["rfout"])
        figures[f"ring_{group}_{rfin}_pct"] = 100 * waves.ring(wave["time"], wave["rfout"], KICK_AT)
    figures["ring_pct"] = max(figures[f"ring_{group}_{rfin}_pct"] for group, rfin in KICKS)
    return figures


# ---- vref --------------------------------------------------------------------

def vref(context):
    """The calibrated code and S21 at 3 GHz with VREF at 1.2 V and 5 % either side.

    The target k dV against gm_r RS dV is a ratio of one divider, so VREF
    should move neither; code_change and s21_3g_change_db are the largest
    moves from the 1.2 V figures.
    """
    labels = {step: f"{round(VREF * step * 1000)}mv" for step in (1.0, *VREF_STEPS)}
    figures = {}
    for step, label in labels.items():
        code, _ = calibrate(context, vref=VREF * step)
        network = sparams(context, code, {"cal": code}, name=f"vref_{label}")["cal"]
        figures[f"code_{label}"] = code
        figures[f"s21_3g_{label}_db"] = meas.band_figures(meas.forward(network, 2e9, 4e9))["s21_3g_db"]
    nominal = labels[1.0]
    others = [labels[step] for step in VREF_STEPS]
    figures["code_change"] = max(abs(figures[f"code_{label}"] - figures[f"code_{nominal}"]) for label in others)
    figures["s21_3g_change_db"] = max(abs(figures[f"s21_3g_{label}_db"] - figures[f"s21_3g_{nominal}_db"]) for label in others)
    return figures


BENCHES = {"amp": amp, "vref": vref, "drift": drift, "noise": noise, "biasloop": biasloop, "p1db": p1db, "package": package, "kick": kick}


def main(name):
    try:
        figures = BENCHES[name](Context())
    except (MeasurementError, spice.SimulationError) as error:
        print(f"Error: bench {name}: {error}")
        return 1
    waves.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
