"""Process kit access"""

import json
import os
import re
import sys
import tempfile
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KITS = {
    "ihp-sg13g2": {
        "technology": "sg13g2",
        "library": "SG13_dev",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "pcells": "libs.tech/klayout/python",
        "pcell_api": "libs.tech/klayout/python/pycell4klayout-api/source/python",
        "mos_parameters": "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "cap_corners": "libs.tech/ngspice/models/cornerCAP.lib",
        "cap_model": "libs.tech/ngspice/models/capacitors_mod.lib",
        "cap_mismatch": "libs.tech/ngspice/models/capacitors_mod_mismatch.lib",
    }
}
DEFAULT_KIT = "ihp-sg13g2"
LENGTHS = ("w", "l")
DBU = 0.001


class KitError(RuntimeError):
    """The kit is missing, unknown or unreadable."""


def kit_root(name=DEFAULT_KIT):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': quagen knows {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds the kit ihp-sg13g2")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist: is PDK_ROOT right?")
    return root


def kit_file(key, name=DEFAULT_KIT):
    path = kit_root(name) / KITS[name][key]
    if not path.exists():
        raise KitError(f"kit file {path} is missing")
    return path


def layers(name=DEFAULT_KIT):
    """Map 'Layer.purpose' to (layer, datatype), from the kit's KLayout layer properties."""
    return _read_layers(kit_file("layers", name))


@lru_cache(maxsize=None)
def _read_layers(path):
    text = path.read_text(errors="replace")
    table = {}
    for entry in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        label = re.search(r"<name>([^<]*)</name>", entry)
        source = re.search(r"<source>\s*(\d+)/(\d+)", entry)
        if label and source and "." in label.group(1):
            table[label.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Metal1.drawing" not in table or "Activ.drawing" not in table:
        raise KitError(f"{path} gives no Activ.drawing or Metal1.drawing layer: the file is not a layer table")
    return table


def rules(name=DEFAULT_KIT):
    """Every rule value of the kit's DRC deck, in um, keyed as the deck keys them (Cnt_a, M1_b)."""
    return _read_rules(kit_file("rules", name))


@lru_cache(maxsize=None)
def _read_rules(path):
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path} can't be read as the deck's rule table: {error}") from None
    if not isinstance(values, dict):
        raise KitError(f"{path} holds no table of rules")
    # Keep the numbers only. The deck gives a few rules as words ('No value').
    numbers = {key: value for key, value in values.items() if isinstance(value, (int, float)) and not isinstance(value, bool)}
    if not numbers:
        raise KitError(f"{path} holds no rule value")
    return numbers


def rule(key, name=DEFAULT_KIT):
    table = rules(name)
    if key not in table:
        raise KitError(f"the kit's rule table has no numeric rule {key}")
    return table[key]


def rule_dbu(key, name=DEFAULT_KIT):
    """A rule in database units, rounded up to the grid so that it is never eased."""
    return -(-round(rule(key, name) / DBU * 1000) // 1000)


def load_pcells(name=DEFAULT_KIT):
    """Register the kit's PCell library with klayout.db and return its name."""
    spec = KITS[name] if name in KITS else None
    if spec is None:
        raise KitError(f"unknown kit '{name}': quagen knows {', '.join(sorted(KITS))}")
    if db.Library.library_by_name(spec["library"]) is not None:
        return spec["library"]
    for key in ("pcell_api", "pcells"):
        folder = str(kit_file(key, name))
        if folder not in sys.path:
            sys.path.insert(0, folder)
    # The kit's loader writes and deletes <tempdir>/<module>_pre.py under a fixed name, so two
    # processes importing it at once delete each other's files. Give the import a folder of its own.
    saved = tempfile.tempdir
    try:
        with tempfile.TemporaryDirectory(prefix="quagen-pcells-") as private:
            tempfile.tempdir = private
            import sg13g2_pycell_lib  # noqa: F401  (registers the library)
    except ImportError as error:
        raise KitError(f"the kit's PCell library does not load: {error}") from None
    finally:
        tempfile.tempdir = saved
    if db.Library.library_by_name(spec["library"]) is None:
        raise KitError(f"the PCell library {spec['library']} did not register")
    return spec["library"]


def new_layout(name=DEFAULT_KIT):
    load_pcells(name)
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = KITS[name]["technology"]
    return layout


def layer(layout, key, name=DEFAULT_KIT):
    """The layout's layer index for 'Metal1.drawing' and the like."""
    table = layers(name)
    if key not in table:
        raise KitError(f"the kit's layer table has no layer {key}")
    number, datatype = table[key]
    return layout.layer(number, datatype)


def um(value):
    """A PCell length as the kit wants it, such as '0.5u'."""
    return f"{value:g}u"


def pcell(layout, device, name=DEFAULT_KIT, **params):
    """A variant of one of the kit's PCells, with parameters given in um or as strings."""
    library = load_pcells(name)
    # Widths and lengths are in um; a bare number would reach the PCell as metres.
    given = {key: um(float(value)) if key in LENGTHS and isinstance(value, (int, float)) else str(value)
             for key, value in params.items()}
    cell = layout.create_cell(device, library, given)
    if cell is None:
        raise KitError(f"the kit's library {library} has no PCell {device}")
    return cell


def mim_capacitor(name=DEFAULT_KIT):
    """cap_cmim at the typical corner: F per um2 of area, F per um of edge, and the mismatch
    sigma of one capacitor of 1 um2 as a fraction (it falls as one over the root of the area)."""
    return _read_mim(kit_file("cap_corners", name), kit_file("cap_model", name), kit_file("cap_mismatch", name))


@lru_cache(maxsize=None)
def _read_mim(corners, model, mismatch):
    typical = re.search(r"\.LIB\s+cap_typ\s*\n(.*?)\.ENDL", corners.read_text(errors="replace"), re.S | re.I)
    area = typical and re.search(r"cap_carea\s*=\s*([-+.\dEe]+)", typical.group(1))
    edge = re.search(r"model\s+cmim_core\s+C\s*\([^)]*CJSW\s*=\s*([-+.\dEe]+)", model.read_text(errors="replace"), re.I)
    spread = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([-+.\dEe]+)", mismatch.read_text(errors="replace"))
    missing = [label for label, found in (("cap_carea of cap_typ", area), ("CJSW of cmim_core", edge),
                                          ("cap_carea_mm", spread)) if not found]
    if missing:
        raise KitError(f"the kit's capacitor models give no {', '.join(missing)}")
    # The model takes l and w in um (l/sf with sf = 1e-6), so CJ is per um2 and CJSW per um.
    return {"area": float(area.group(1)), "edge": float(edge.group(1)), "mismatch": float(spread.group(1))}
