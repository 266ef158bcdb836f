# ----------------------------------------------------------------------------
# loop.py  loop breaking and phase margin of the bias references
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from .meas import MeasurementError


def _devices(netlist, subckt, gate, ends):
    """(subcircuit match, its lines, [(index, words)]) of the kit MOS instances in `subckt` with
    gate `gate` and channel between the nets `ends`, in either order; none found raises."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\b.*?^\.ends\b", netlist)
    if not body:
        raise MeasurementError(f"no subcircuit {subckt} in the netlist")
    lines = body[0].split("\n")
    want = {end.lower() for end in ends}
    found = []
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xXmM" or "fet" not in words[5]:
            continue
        if words[2].lower() == gate.lower() and {words[1].lower(), words[3].lower()} == want:
            found.append((i, words))
    if not found:
        raise MeasurementError(f"{subckt} holds no MOS with gate {gate} between {ends[0]} and {ends[1]}")
    return body, lines, found


def mos_instances(netlist, subckt, gate, ends):
    """[(instance, model)] of the MOS instances in `subckt` with gate `gate` and channel between the nets `ends`.

    A schematic device and its extracted fingers are found alike, whichever
    way the extractor lists drain and source. None found raises.
    """
    return [(words[0], words[5]) for _, words in _devices(netlist, subckt, gate, ends)[2]]


def break_gate(netlist, subckt, gate, ends, node, source):
    """The netlist with the gate of every MOS in `subckt` on net `gate` between `ends` moved onto `node`.

    The injection source `source` (AC 1, DC 0) is placed inside the
    subcircuit from `node` to the gate net, so the loop stays closed at DC and
    opens for AC. Other devices on the gate net keep it. The netlist given is
    a copy that a bench simulates.
    """
    body, lines, found = _devices(netlist, subckt, gate, ends)
    for i, words in found:
        words[2] = node
        lines[i] = " ".join(words)
    lines.insert(found[-1][0] + 1, f"{source} {node} {gate} dc 0 ac 1")
    return netlist[:body.start()] + "\n".join(lines) + netlist[body.end():]


def phase_margin(freq, gain):
    """Phase margin in degrees of a loop gain T(f), with T > 0 at low frequency.

    T = -v(return) / v(forward) for a series voltage injection. The margin is
    180 + angle(T) at the first frequency where |T| falls through 1. A loop
    whose gain is below 1 from the start, or never reaches 1, raises.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("the loop-gain record holds a value that is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is not above 1")
    if gain[0].real <= 0:
        raise MeasurementError("loop gain is not positive at low frequency: the loop sign is wrong")
    below = np.nonzero(magnitude <= 1)[0]
    if not below.size:
        raise MeasurementError("loop gain never falls to 1 within the sweep")
    i = below[0]
    phase = np.unwrap(np.angle(gain))
    x0, x1 = np.log10(magnitude[i - 1]), np.log10(magnitude[i])
    share = x0 / (x0 - x1)
    crossing = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return float(180 + np.degrees(crossing))


def record_margin(path):
    """Phase margin in degrees of the loop-gain record `path`: rows of frequency, Re T and Im T.

    A missing record, or one that is not three columns of numbers, raises.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing loop-gain record")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasurementError(f"{path.name}: garbled loop-gain record") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 2:
        raise MeasurementError(f"{path.name}: garbled loop-gain record")
    return phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])


def least_margins(folder, loops, codes):
    """{loop: least phase margin over `codes`} from the records loop_LOOP_CODE.dat in `folder`."""
    return {name: min(record_margin(Path(folder) / f"loop_{name}_{code}.dat") for code in codes) for name in loops}
