# ----------------------------------------------------------------------------
# merge.py  parallel MOS fingers of an extracted leaf, split as its schematic
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

from .meas import MeasurementError

GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")
PARAMETER = re.compile(r"^([a-z]+)=([-+0-9.eE]+)$")
SCHEMATIC_KEYS = {"w", "l", "nf", "ad", "as", "pd", "ps", "m", "mult", "sa", "sb", "sd", "nrd", "nrs"}
WIDTH_TOLERANCE = 1e-3                  # relative, between a drawn finger and the schematic's W/nf


def _mos(words):
    """{name, nets, model, params} of a kit MOS instance line, None for any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or "fet_" not in words[5]:
        return None
    params = {}
    for word in words[6:]:
        match = PARAMETER.match(word.lower())
        if not match:
            raise MeasurementError(f"{words[0]}: unreadable parameter {word!r}")
        params[match[1]] = float(match[2])
    missing = [key for key in GEOMETRY if key not in params]
    if missing or set(params) - set(GEOMETRY):
        raise MeasurementError(f"{words[0]}: parameters {sorted(params)}, not the extractor's {list(GEOMETRY)}")
    return {"name": words[0], "nets": words[1:5], "model": words[5], "params": params}


def _subckt(text, what):
    """Name of the one subcircuit of a netlist; none, two, or no .ends raise."""
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if len(names) != 1 or not re.search(r"(?im)^\.ends\b", text):
        raise MeasurementError(f"{what}: {len(names)} subcircuits, not one whole subcircuit")
    return names[0].lower()


def _position(gate, bulk, model, length, drain, source):
    """What parallel fingers share, nets and model in lower case: the extraction keeps the schematic's net names."""
    return (gate.lower(), bulk.lower(), model.lower(), round(length, 6), frozenset((drain.lower(), source.lower())))


def schematic_split(text):
    """{position: [(finger W, [(name, nf), ...])]} of the MOS devices of a hand-written leaf.

    A position is gate, bulk, model, L and the two channel nets; the devices
    that share one and have the same finger width W/nf are listed in the
    schematic's order. Comments after ';' and continuation lines are read; a
    MOS line without W and L, with m, or with a value that is not a plain
    number raises, as does a leaf with no MOS device.
    """
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    split = {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or "fet_" not in words[5]:
            continue
        params = {}
        for word in words[6:]:
            match = PARAMETER.match(word.lower())
            if not match or match[1] not in SCHEMATIC_KEYS:
                raise MeasurementError(f"schematic {words[0]}: unreadable parameter {word!r}")
            params[match[1]] = float(match[2])
        if "w" not in params or "l" not in params or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
            raise MeasurementError(f"schematic {words[0]}: W and L needed, and no multiplier")
        nf = params.get("nf", 1.0)
        if not nf.is_integer() or nf < 1 or params["w"] <= 0:
            raise MeasurementError(f"schematic {words[0]}: nf {nf:g}, W {params['w']:g}")
        drain, gate, source, bulk = words[1:5]
        widths = split.setdefault(_position(gate, bulk, words[5], params["l"], drain, source), [])
        finger = params["w"] / nf
        entry = next((item for item in widths if math.isclose(item[0], finger, rel_tol=WIDTH_TOLERANCE)), None)
        if entry is None:
            entry = (finger, [])
            widths.append(entry)
        entry[1].append((words[0], int(nf)))
    if not split:
        raise MeasurementError("schematic holds no MOS device")
    return split


def _devices(position, finger, split):
    """The schematic's devices [(name, nf)] at a position and finger width, or None."""
    for width, devices in split.get(position, []):
        if math.isclose(width, finger, rel_tol=WIDTH_TOLERANCE):
            return devices
    return None


def _line(fingers):
    """One device line for parallel fingers: W summed, nf the count, junctions summed on their nets."""
    first = fingers[0]
    drain, gate, source, bulk = first["nets"]
    area, perimeter = {}, {}
    for finger in fingers:
        d, _, s, _ = finger["nets"]
        p = finger["params"]
        for net, a, pe in ((d, p["ad"], p["pd"]), (s, p["as"], p["ps"])):
            area[net] = area.get(net, 0.0) + a
            perimeter[net] = perimeter.get(net, 0.0) + pe
    if drain == source:
        ad = as_ = area[drain] / 2
        pd = ps = perimeter[drain] / 2
    else:
        ad, as_, pd, ps = area[drain], area[source], perimeter[drain], perimeter[source]
    p, n = first["params"], len(fingers)
    return (f"{first['name']} {drain} {gate} {source} {bulk} {first['model']} "
            f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} w={p['w'] * n:.6g} l={p['l']:.6g} nf={n}")


def merge_fingers(text, split=None):
    """An extracted netlist with every group of parallel, equal MOS fingers written as the schematic splits it.

    Fingers are parallel when gate, bulk, model, W and L are equal and their
    channels join the same two nets, in either order. Where the schematic
    `split` (from schematic_split) has devices at that position and finger
    width, the group is written as that many devices, each with its
    schematic's nf, taking the fingers in the extractor's order; a count of
    fingers other than the schematic's sum of nf raises. A group with no such
    devices (dummies, the standard cells' devices, a finger drawn at another
    width) is written as one device, as is every group when `split` is None.
    A device keeps the name and orientation of its first finger; W is the
    sum, nf the count, and the junction areas and perimeters are summed on
    the net where each finger has them. Every other line is kept as it is.
    """
    groups, out = {}, []
    for line in text.split("\n"):
        device = _mos(line.split())
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk = device["nets"]
        p = device["params"]
        key = (gate, bulk, device["model"], p["w"], p["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    text_out = []
    for item in out:
        if not isinstance(item, tuple):
            text_out.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain, gate, source, bulk = first["nets"]
        devices = None
        if split is not None:
            devices = _devices(_position(gate, bulk, first["model"], first["params"]["l"], drain, source),
                               first["params"]["w"], split)
        if devices is None:
            text_out.append(_line(fingers))
            continue
        counts = [nf for _, nf in devices]
        if sum(counts) != len(fingers):
            raise MeasurementError(
                f"{len(fingers)} fingers of {first['model']} W={first['params']['w']:g} L={first['params']['l']:g} "
                f"gate {gate} between {drain} and {source} do not split as the schematic's "
                f"{', '.join(f'{name} nf={nf}' for name, nf in devices)} ({sum(counts)} fingers)")
        start = 0
        for nf in counts:
            text_out.append(_line(fingers[start:start + nf]))
            start += nf
    return "\n".join(text_out)


def _nets(words):
    """The nets of one element line: a subcircuit's ports, an X line's nodes, a C or R line's two ends."""
    if words[0].lower() == ".subckt":
        return words[2:]
    if words[0][0] in "xX":
        nodes = [word for word in words[1:] if "=" not in word]
        return nodes[:-1]
    if words[0][0] in "cCrR":
        return words[1:3]
    return []


def _farads(word, name):
    """A capacitor's value: a plain number, or one with the suffix a, f or p."""
    match = re.fullmatch(r"([-+0-9.eE]+)([afp]?)", word.lower())
    try:
        value = float(match[1]) if match else None
    except ValueError:
        value = None
    if value is None:
        raise MeasurementError(f"{name}: unreadable capacitance {word!r}")
    return value * {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12}[match[2]]


def coupling(text, first, second):
    """Capacitance in farads between two nets of an extracted netlist.

    The sum of every capacitor that joins the two nets, in either order;
    net names compare in lower case. A net that no line of the netlist
    names raises, as does a capacitor line with no readable value.
    """
    nets, total = set(), 0.0
    pair = {first.lower(), second.lower()}
    if len(pair) != 2:
        raise MeasurementError(f"coupling of {first} with itself")
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        nets.update(net.lower() for net in _nets(words))
        if words[0][0] in "cC":
            if len(words) < 4:
                raise MeasurementError(f"{words[0]}: capacitor line without a value")
            value = _farads(words[3], words[0])
            if {words[1].lower(), words[2].lower()} == pair:
                total += value
    missing = [net for net in (first, second) if net.lower() not in nets]
    if missing:
        raise MeasurementError(f"net {', '.join(missing)} not in the netlist")
    return total


def main(source, schematic, target, nets=()):
    text = Path(source).read_text()
    drawn = _subckt(text, source)
    if nets:
        try:
            between = coupling(text, *nets)
        except MeasurementError as error:
            raise MeasurementError(f"{source}: {error}") from None
    schematic_text = Path(schematic).read_text()
    if _subckt(schematic_text, schematic) != drawn:
        raise MeasurementError(f"{schematic} is not the schematic of {drawn}")
    try:
        split = schematic_split(schematic_text)
    except MeasurementError as error:
        raise MeasurementError(f"{schematic}: {error}") from None
    try:
        merged = merge_fingers(text, split)
    except MeasurementError as error:
        raise MeasurementError(f"{source}: {error}") from None
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* {Path(source).name} with parallel fingers merged by pelwideband.merge, "
                            f"split as {Path(schematic).as_posix()}\n" + merged)
    if nets:
        print(f"{drawn}: {nets[0]}-{nets[1]} capacitance {between * 1e15:.1f} fF, extracted ({Path(source).as_posix()})")


if __name__ == "__main__":
    try:
        if len(sys.argv) not in (4, 6):
            raise MeasurementError("usage: python3 -m pelwideband.merge EXTRACTED SCHEMATIC MERGED [NET NET]")
        main(*sys.argv[1:4], tuple(sys.argv[4:6]))
    except (MeasurementError, OSError, UnicodeDecodeError) as error:
        print(f"Error: merge: {error}")
        sys.exit(1)
