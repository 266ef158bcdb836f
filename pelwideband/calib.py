# ----------------------------------------------------------------------------
# calib.py  figures of the power-up calibration record
# ----------------------------------------------------------------------------
import os
from pathlib import Path

from . import waves
from .meas import MeasurementError

# cal.sp writes these after time
NAMES = ["done", *waves.BITS, "swap", "cmp", "ovr", "rstn", "residual", "power"]
OVERRIDE = 6e-6       # tovr of benches/cal.sp
POWER = (5.0e-6, 5.5e-6)
EXIT_READ = 50e-9     # the code after the OVR exit is read this long before the record ends


def figures(record, vdd, override=OVERRIDE):
    """Search and sweep figures of one cal record (see benches/cal.sp)."""
    cycles, rise = waves.settle(record, vdd)
    if rise > POWER[0]:
        raise MeasurementError(f"DONE rose at {rise * 1e6:.3f} us, after the power window")
    code = waves.code_at(record, POWER[1], vdd)
    unknown = waves.unknown_levels(record, vdd, waves.RELEASE + 5e-9, override - 400e-9, ["done", *waves.BITS, "swap"])
    leave = waves.first_crossing(record["time"], record["ovr"], vdd / 2, override, rising=False)
    if leave is None:
        raise MeasurementError("OVR never falls after the override sweep")
    r0, r1, c0, c1 = waves.sweep(record, vdd, override, stop=leave)
    best, mean = waves.best_code(r0, r1)
    exit_cycles, exit_rise = waves.settle(record, vdd, release=leave)
    if exit_rise > record["time"][-1] - EXIT_READ:
        raise MeasurementError(f"DONE rose at {exit_rise * 1e6:.3f} us after the OVR exit, too late to read the code")
    exit_code = waves.code_at(record, record["time"][-1] - EXIT_READ, vdd)
    return {
        "settle_cycles": cycles,
        "code": code,
        "best_code": best,
        "code_error_lsb": abs(code - best),
        "code_error_signed": code - best,
        "exit_cycles": exit_cycles,
        "exit_code": exit_code,
        "exit_error_lsb": abs(exit_code - best),
        "residual_mv": float(mean[code]),
        "power_mw": waves.supply_power_mw(record, *POWER),
        "cmp_code0": int(c0[0]),
        "cmp_code31": int(c0[31]),
        "unknown_outputs": unknown,
    }


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 1.8
    record = waves.read_wrdata(Path(folder) / "cal.dat", NAMES)
    waves.show(figures(record, vdd))


if __name__ == "__main__":
    waves.post(main, "cal record")
