"""Capacitor values and plate parasitics from an extracted array netlist"""

import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from quagen import kit
from quagen.filter.realise import RATIO_LIMIT_PCT
from quagen.primitives.caparray import RAIL

REFERENCE = "CA"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.I)
SIZE = re.compile(rf"^([wl])=({NUMBER})u$", re.I)
COUPLING = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.I)
# Magic ties its floating substrate node to ground through two resistors of its own.
SKIP = re.compile(r"^\s*(\*|\.subckt|\.ends|R(float|substrate)\S*\s+untied_substrate\s|$)", re.I)


class NetlistError(ValueError):
    """The extracted netlist is missing or holds a line that can't be read."""


class DesignError(ValueError):
    """The design file lacks an entry that the check needs."""


@dataclass(frozen=True)
class Device:
    """One cap_cmim of the netlist, with its sizes in um."""

    line: int
    name: str
    top: str
    bottom: str
    w: float
    l: float

    def where(self):
        return f"line {self.line}: {self.name} from {self.top} to {self.bottom}"


@dataclass
class Group:
    """Capacitors of the design on one (top, bottom) pair of nets, and what the netlist holds for them."""

    names: list
    top: str
    bottom: str
    units: float
    sizes: Counter
    devices: list

    @property
    def name(self):
        return "+".join(self.names)


@dataclass
class Row:
    """One line of the table, in fF; None where the netlist gave no value."""

    name: str
    top: str
    bottom: str
    designed: float
    device: float
    parallel: float
    designed_ratio: float = None
    ratio: float = None

    @property
    def error_pct(self):
        if self.ratio is None or self.designed_ratio is None:
            return None
        return 100 * (self.ratio / self.designed_ratio - 1)


def read(path):
    """MIM devices and couplings {(net, net): farad} of a Magic netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"extracted netlist {path} can't be read: {error}") from None
    devices, couplings = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if SKIP.match(line):
            continue
        device, coupling = DEVICE.match(line), COUPLING.match(line)
        if device:
            sizes = {}
            for word in device.group(4).split():
                size = SIZE.match(word)
                if not size or size.group(1).lower() in sizes:
                    raise NetlistError(f"{path}:{number}: a cap_cmim with other parameters than w and l in um: "
                                       f"{line.strip()}")
                sizes[size.group(1).lower()] = float(size.group(2))
            if set(sizes) != {"w", "l"}:
                raise NetlistError(f"{path}:{number}: a cap_cmim without w and l in um: {line.strip()}")
            devices.append(Device(number, device.group(1), device.group(2), device.group(3), sizes["w"], sizes["l"]))
        elif coupling:
            key = tuple(sorted((coupling.group(1), coupling.group(2))))
            couplings[key] = couplings.get(key, 0.0) + float(coupling.group(3))
        else:
            raise NetlistError(f"{path}:{number}: can't read this line: {line.strip()}")
    if not devices:
        raise NetlistError(f"{path} holds no cap_cmim")
    return devices, couplings


def size_key(w, l):
    """Both sides in nm, longer first, so that a rotated plate keeps its key."""
    return tuple(sorted((round(w * 1000), round(l * 1000)), reverse=True))


def size_text(key):
    return f"{key[0] / 1000:g} x {key[1] / 1000:g} um"


def groups(design):
    """The design's capacitors grouped by their (top, bottom) pair, with the plate sizes each pair must hold."""
    laid_out = design.get("laid_out", {})
    missing = [key for key in ("unit_side_um", "unit_ff", "capacitor") if key not in laid_out]
    if missing:
        raise DesignError(f"the design has no {', '.join(missing)} under [laid_out]")
    side, entries = laid_out["unit_side_um"], laid_out["capacitor"]
    found = {}
    for name, entry in entries.items():
        missing = [key for key in ("top", "bottom", "units", "whole", "rectangle_um") if key not in entry]
        if missing:
            raise DesignError(f"capacitor {name} of the design has no {', '.join(missing)}")
        pair = (entry["top"], entry["bottom"])
        group = found.setdefault(pair, Group([], *pair, 0.0, Counter(), []))
        group.names.append(name)
        group.units += entry["units"]
        group.sizes[size_key(side, side)] += entry["whole"]
        if entry["rectangle_um"]:
            group.sizes[size_key(*entry["rectangle_um"])] += 1
    if REFERENCE not in entries:
        raise DesignError(f"the design has no capacitor {REFERENCE}, the reference of every ratio")
    return list(found.values())


def account(devices, design):
    """Give every device to its capacitor's group or to the dummies; a sentence for each that fits neither."""
    found = groups(design)
    by_pair = {(group.top, group.bottom): group for group in found}
    dummies, problems = [], []
    for device in devices:
        pair = (device.top, device.bottom)
        if pair in by_pair:
            by_pair[pair].devices.append(device)
        elif pair == (RAIL, RAIL):
            dummies.append(device)
        elif pair[::-1] in by_pair:
            problems.append(f"{device.where()} is {by_pair[pair[::-1]].name} with its plates reversed")
        elif RAIL in pair:
            problems.append(f"{device.where()} has one plate on the dummy rail {RAIL}")
        else:
            problems.append(f"{device.where()} is no (top, bottom) pair of the design")

    # counts and sizes against the design
    for group in found:
        if not group.devices:
            problems.append(f"{group.name}: no cap_cmim from {group.top} to {group.bottom} in the netlist")
            continue
        drawn = Counter(size_key(device.w, device.l) for device in group.devices)
        for key in sorted(group.sizes | drawn, reverse=True):
            if drawn[key] != group.sizes[key]:
                lines = [str(device.line) for device in group.devices if size_key(device.w, device.l) == key]
                lines = "" if group.sizes[key] else f" ({'line' if len(lines) == 1 else 'lines'} {', '.join(lines)})"
                problems.append(f"{group.name}: {drawn[key]} cap_cmim of {size_text(key)} from {group.top} to "
                                f"{group.bottom}{lines}, the design has {group.sizes[key]}")
    return found, dummies, problems


def table(found, couplings, design):
    """One row a group: designed value, extracted device and parallel parasitic in fF, and ratios to CA.

    Magic finds wiring capacitance between the two plate nets of every capacitor of the array, so
    a missing or non-positive one means the netlist lost its parasitics and fails.
    """
    mim = kit.mim_capacitor()
    unit = design["laid_out"]["unit_ff"]
    rows, problems = [], []
    for group in found:
        device = None
        if group.devices:
            device = sum(mim["area"] * d.w * d.l + mim["edge"] * 2 * (d.w + d.l) for d in group.devices) * 1e15
        parallel = couplings.get(tuple(sorted((group.top, group.bottom))))
        if parallel is None:
            problems.append(f"{group.name}: no coupling between its plates {group.top} and {group.bottom} "
                            "in the netlist")
        elif not parallel > 0:
            problems.append(f"{group.name}: the coupling between its plates {group.top} and {group.bottom} is "
                            f"{parallel * 1e15:.3g} fF, not above zero")
            parallel = None
        else:
            parallel *= 1e15
        rows.append(Row(group.name, group.top, group.bottom, group.units * unit, device, parallel))

    # ratios to the reference
    reference = next(row for row, group in zip(rows, found) if REFERENCE in group.names)
    if reference.name != REFERENCE:
        problems.append(f"{reference.name} share their plates, so {REFERENCE} can't be the reference of the ratios")
        return rows, problems
    for row in rows:
        row.designed_ratio = row.designed / reference.designed
        if None not in (row.device, row.parallel, reference.device, reference.parallel):
            row.ratio = (row.device + row.parallel) / (reference.device + reference.parallel)
    return rows, problems


def bound(rows, limit=RATIO_LIMIT_PCT):
    """A sentence for every ratio more than `limit` % off its designed ratio."""
    problems = []
    for row in rows:
        error = row.error_pct
        if error is not None and not abs(error) <= limit:
            problems.append(f"{row.name}: ratio to {REFERENCE} {row.ratio:.5f} is {error:+.3f} % off its designed "
                            f"{row.designed_ratio:.5f}, beyond {limit} %")
    return problems


def worst(rows):
    """The row whose ratio is furthest off its designed ratio, or None when no ratio was found."""
    measured = [row for row in rows if row.name != REFERENCE and row.error_pct is not None]
    return max(measured, key=lambda row: abs(row.error_pct), default=None)


def check(devices, couplings, design):
    """Rows, dummies and every problem of an extracted array against its design."""
    found, dummies, problems = account(devices, design)
    rows, more = table(found, couplings, design)
    return rows, dummies, problems + more + bound(rows)


def foreign(couplings, design, smallest=0.5e-15):
    """Couplings of at least `smallest` from a top-plate net to a bottom-plate net of another capacitor."""
    caps = design["laid_out"]["capacitor"].values()
    tops = {entry["top"] for entry in caps}
    bottoms = {entry["bottom"] for entry in caps}
    own = {tuple(sorted((entry["top"], entry["bottom"]))) for entry in caps}
    return sorted(((a, b), value) for (a, b), value in couplings.items()
                  if value >= smallest and ((a in tops and b in bottoms) or (a in bottoms and b in tops))
                  and (a, b) not in own)


def figure(value, spec):
    return f"{value:{spec}}" if value is not None else f"{'-':>{spec.split('.')[0]}}"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m quagen.capnet EXTRACTED.spice design/sc_biquad.toml")
    try:
        design = tomllib.loads(Path(argv[1]).read_text())
        devices, couplings = read(argv[0])
        rows, dummies, problems = check(devices, couplings, design)
    except (OSError, tomllib.TOMLDecodeError, NetlistError, DesignError) as error:
        sys.exit(f"capnet: {error}")

    # table
    width = max(5, *(len(row.name) for row in rows))
    tops = max(4, *(len(row.top) for row in rows))
    bottoms = max(6, *(len(row.bottom) for row in rows))
    print(f"{'cap':{width}} {'top':{tops}} {'bottom':{bottoms}} {'designed fF':>12} {'device fF':>10} "
          f"{'parallel fF':>12} {'to CA designed':>15} {'to CA extracted':>16} {'error %':>8}")
    for row in rows:
        print(f"{row.name:{width}} {row.top:{tops}} {row.bottom:{bottoms}} {row.designed:12.2f} "
              f"{figure(row.device, '10.2f')} {figure(row.parallel, '12.2f')} {figure(row.designed_ratio, '15.5f')} "
              f"{figure(row.ratio, '16.5f')} {figure(row.error_pct, '8.3f')}")
    print(f"dummies with both plates on {RAIL}: {len(dummies)}")
    print("plate nets: coupling to every other node, the parallel parasitics above included")
    for net in sorted({row.top for row in rows} | {row.bottom for row in rows}):
        total = sum(value for pair, value in couplings.items() if net in pair)
        print(f"  {net:4} {total * 1e15:8.2f} fF")
    print("couplings from a top plate to another capacitor's bottom plate, 0.5 fF and above:")
    for (a, b), value in foreign(couplings, design):
        print(f"  {a}-{b} {value * 1e15:.2f} fF")

    # verdict
    furthest = worst(rows)
    if furthest is not None:
        print(f"worst ratio: {furthest.name} {furthest.error_pct:+.3f} % off its designed ratio, "
              f"bound {RATIO_LIMIT_PCT} %")
    if problems:
        print(f"{len(problems)} problems:")
        for problem in problems:
            print(f"  {problem}")
        sys.exit(f"capnet: FAIL, {len(problems)} problems in {argv[0]}")
    print(f"capnet: PASS, every cap_cmim accounted for ({len(devices) - len(dummies)} in {len(rows)} capacitors, "
          f"dummies {len(dummies)}) and every ratio within {RATIO_LIMIT_PCT} %")


if __name__ == "__main__":
    main(sys.argv[1:])
