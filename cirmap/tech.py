"""IHP SG13G2 technology data: layers, rule values, device limits and models."""

import json
import math
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class TechError(Exception):
    pass


def kit_root():
    named = os.environ.get("PDK")
    if named not in (None, "", KIT):
        raise TechError(f"PDK is {named}, but CIRMAP is drawn for {KIT} alone; "
                        f"run with PDK={KIT} or with PDK unset")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not root.is_dir():
        raise TechError(f"the {KIT} kit is not at {root}; set PDK_ROOT")
    return root


def klayout_path():
    return kit_root() / "libs.tech" / "klayout"


# kit files, overridable so that tests can hand in their own copies
def rule_table_path():
    return Path(os.environ.get(
        "CIRMAP_RULE_TABLE",
        klayout_path() / "tech/drc/rule_decks/sg13g2_tech_default.json"))


def device_table_path():
    return Path(os.environ.get(
        "CIRMAP_DEVICE_TABLE",
        klayout_path() / "python/sg13g2_pycell_lib/sg13g2_tech.json"))


@lru_cache(maxsize=None)
def _load(path, section):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TechError(f"cannot read the kit table {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get(section), dict):
        raise TechError(f"the kit table {path} has no '{section}' section")
    return data[section]


def rule(name):
    """A DRC rule value in um, by its name in the kit's rule table (NW_e1, M1_a, ...)."""
    path = rule_table_path()
    rules = _load(str(path), "drc_rules")
    if name not in rules:
        raise TechError(f"rule {name} is not in the kit's rule table {path}")
    value = rules[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TechError(f"rule {name} in {path} is not a number: {value!r}")
    return float(value)


def _si_length(text):
    # the kit writes lengths in metres with an SI prefix, so "1m" is a millimetre
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3}
    text = str(text).strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def device_param(name):
    """A device parameter of the kit's PCell table (pmosHV_minW, ...), as the kit writes it."""
    path = device_table_path()
    params = _load(str(path), "techParams")
    if name not in params:
        raise TechError(f"parameter {name} is not in the kit's device table {path}")
    return params[name]


def device_length(name):
    """A length of the kit's device table, in um."""
    value = device_param(name)
    try:
        return _si_length(value)
    except ValueError:
        raise TechError(f"parameter {name} is not a length: {value!r}") from None


def snap(value):
    """Round a length in um to the kit's manufacturing grid."""
    grid = rule("grid")
    return round(round(value / grid) * grid, 6)


def snap_up(value):
    """Round a length in um up to the kit's grid."""
    grid = rule("grid")
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def layer_table_path():
    return Path(os.environ.get("CIRMAP_LAYER_TABLE", klayout_path() / "tech/sg13g2.lyp"))


@lru_cache(maxsize=None)
def _layer_table(path):
    """Layer names of the kit's KLayout layer properties (Activ.drawing, Metal1.pin, ...)."""
    import xml.etree.ElementTree as ElementTree

    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TechError(f"cannot read the kit's layer properties {path}: {error}") from None
    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name is None and source is None:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source or "")
        if not name or not match:
            raise TechError(f"{path}: layer entry {name!r} has no number/datatype source: {source!r}")
        pair = (int(match.group(1)), int(match.group(2)))
        if table.setdefault(name.strip(), pair) != pair:
            raise TechError(f"{path} gives layer {name} twice, as {table[name.strip()]} and {pair}")
    if not table:
        raise TechError(f"{path} names no layers")
    return table


def layer(name):
    """GDS layer and datatype by the kit's name. A bare name stands for its drawing purpose."""
    path = layer_table_path()
    table = _layer_table(str(path))
    full = name if "." in name else f"{name}.drawing"
    if full not in table:
        raise TechError(f"the kit's layer properties {path} have no layer {full}")
    return table[full]


# ngspice model names of the kit's devices
MODELS = {
    "pmosHV": "sg13_hv_pmos",
    "nmosHV": "sg13_hv_nmos",
    "pmos": "sg13_lv_pmos",
    "nmos": "sg13_lv_nmos",
}


def model(kind):
    """The model name of a PCell, checked against the kit's own device table."""
    if kind not in MODELS:
        raise TechError(f"no model for device kind {kind}")
    kit_name = device_param(f"{kind}_model")
    if kind in ("pmosHV", "nmosHV", "nmos") and kit_name != MODELS[kind]:
        raise TechError(f"the kit names the {kind} model {kit_name}, not {MODELS[kind]}")
    return MODELS[kind]


def pcell_library():
    """The SG13_dev PCell library.

    It is only present inside klayout with KLAYOUT_PATH set.
    """
    import klayout.db as db

    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise TechError(
            f"the PCell library {PCELL_LIBRARY} is not loaded; run under klayout -zz -r "
            f"with KLAYOUT_PATH={klayout_path()}")
    return library


def new_layout():
    import klayout.db as db

    pcell_library()
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = DBU
    return layout
