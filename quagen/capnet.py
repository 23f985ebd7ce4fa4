"""Capacitor values and plate parasitics from an extracted array netlist"""

import re
import sys
import tomllib
from pathlib import Path

from quagen import kit

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([\d.eE+-]+)u\b", re.I)
COUPLING = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)\s*$", re.I)
# Magic ties its floating substrate node to ground through two resistors of its own.
SKIP = re.compile(r"^\s*(\*|\.subckt|\.ends|R(float|substrate)\S*\s+untied_substrate\s|$)", re.I)


class NetlistError(ValueError):
    """The extracted netlist is missing or holds a line that can't be read."""


def read(path):
    """MIM devices as (top, bottom, w, l) in um, and couplings {(net, net): farad}, of a Magic netlist."""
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
            sizes = {key.lower(): float(value) for key, value in SIZE.findall(device.group(3))}
            if set(sizes) != {"w", "l"}:
                raise NetlistError(f"{path}:{number}: a cap_cmim without w and l in um: {line.strip()}")
            devices.append((device.group(1), device.group(2), sizes["w"], sizes["l"]))
        elif coupling:
            key = tuple(sorted((coupling.group(1), coupling.group(2))))
            couplings[key] = couplings.get(key, 0.0) + float(coupling.group(3))
        else:
            raise NetlistError(f"{path}:{number}: can't read this line: {line.strip()}")
    if not devices:
        raise NetlistError(f"{path} holds no cap_cmim")
    return devices, couplings


def table(devices, couplings, design):
    """One row a capacitor of the design: designed, extracted device and parallel parasitic, in fF."""
    mim = kit.mim_capacitor()
    unit = design["laid_out"]["unit_ff"]
    rows = []
    for name, entry in design["laid_out"]["capacitor"].items():
        top, bottom = entry["top"], entry["bottom"]
        drawn = [(w, l) for t, b, w, l in devices if (t, b) == (top, bottom)]
        if not drawn:
            raise NetlistError(f"{name}: no cap_cmim from {top} to {bottom} in the extracted netlist")
        device = sum(mim["area"] * w * l + mim["edge"] * 2 * (w + l) for w, l in drawn) * 1e15
        parallel = couplings.get(tuple(sorted((top, bottom))), 0.0) * 1e15
        rows.append({"name": name, "top": top, "bottom": bottom, "designed": entry["realised_units"] * unit,
                     "device": device, "parallel": parallel})
    return rows


def foreign(couplings, design, smallest=0.5e-15):
    """Couplings of at least `smallest` from a top-plate net to a bottom-plate net of another capacitor."""
    caps = design["laid_out"]["capacitor"].values()
    tops = {entry["top"] for entry in caps}
    bottoms = {entry["bottom"] for entry in caps}
    own = {tuple(sorted((entry["top"], entry["bottom"]))) for entry in caps}
    return sorted(((a, b), value) for (a, b), value in couplings.items()
                  if value >= smallest and ((a in tops and b in bottoms) or (a in bottoms and b in tops))
                  and (a, b) not in own)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m quagen.capnet EXTRACTED.spice design/sc_biquad.toml")
    try:
        design = tomllib.loads(Path(argv[1]).read_text())
        devices, couplings = read(argv[0])
        rows = table(devices, couplings, design)
    except (OSError, tomllib.TOMLDecodeError, KeyError, NetlistError) as error:
        sys.exit(f"capnet: {error}")
    reference = next(row for row in rows if row["name"] == "CA")
    print(f"{'cap':5} {'top':4} {'bottom':6} {'designed fF':>12} {'device fF':>10} {'parallel fF':>12} "
          f"{'to CA designed':>15} {'to CA extracted':>16} {'error %':>8}")
    for row in rows:
        designed = row["designed"] / reference["designed"]
        extracted = (row["device"] + row["parallel"]) / (reference["device"] + reference["parallel"])
        print(f"{row['name']:5} {row['top']:4} {row['bottom']:6} {row['designed']:12.2f} {row['device']:10.2f} "
              f"{row['parallel']:12.2f} {designed:15.5f} {extracted:16.5f} {100 * (extracted / designed - 1):8.3f}")
    print("plate nets: coupling to every other node, the parallel parasitics above included")
    for net in sorted({row["top"] for row in rows} | {row["bottom"] for row in rows}):
        total = sum(value for pair, value in couplings.items() if net in pair)
        print(f"  {net:4} {total * 1e15:8.2f} fF")
    print("couplings from a top plate to another capacitor's bottom plate, 0.5 fF and above:")
    for (a, b), value in foreign(couplings, design):
        print(f"  {a}-{b} {value * 1e15:.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
