# ----------------------------------------------------------------------------
# rules.py  rule table and kit rule values loader
# ----------------------------------------------------------------------------
import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rhbd import ROOT, RhbdError, kit_dir

KIT_RULES = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
KIT_PARAMS = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
LIMITS = ROOT / "signoff" / "rhbd.limits.toml"

REQUIRED = {
    "site": ["name", "width", "height", "metal1_pitch", "metal2_pitch", "metal2_offset"],
    "rails": ["vss_y", "vdd_y"],
    "rings": ["width", "side_inset", "cross_width", "cross_max_spacing", "solid_below_width",
              "p_lower_y", "p_upper_y", "n_lower_y", "n_upper_y"],
    "zones": ["nmos_y", "pmos_y", "nmos_pad_y", "pmos_pad_y", "first_activ_x"],
    "wells": ["nwell_y", "nwell_overhang", "psd_lower_y", "psd_upper_y", "psd_side_x",
              "psd_pmos_y", "psd_pmos_inset"],
    "pins": ["min_width", "min_length", "band_y"],
    "metal": ["signal_layers", "flipflop_layers", "flipflop_cells", "two_layer_cells", "wire_width",
              "route_grid"],
    "hardening": ["device_to_ring", "gate_pitch_contacted", "gate_space_stacked",
                  "gate_pad_to_activ", "contact_to_gate", "ring_tie_reach"],
    "topology": ["sharing_rule_cells", "separation_cells", "pair_spacing_spec"],
}

KIT_USED = ["Act_a", "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b",
            "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "M1_e_w",
            "Mn_a", "Mn_b", "Mn_c", "Mn_d", "Mn_e", "Mn_e_w", "V1_a", "V1_b", "V1_c",
            "V1_c1", "NW_a", "NW_e", "NW_f", "pSD_a", "pSD_b", "pSD_c", "pSD_d", "LU_d", "grid"]

# The deck's rule values lack the Metal2 endcap enclosure of Via1 (M2.c1),
# which the deck holds as a literal, so it is read from the kit's device
# generator parameters, which give every shared rule the same value.
KIT_PARAMS_USED = ["Mn_c1"]

TERM = re.compile(r"^\s*(?:(\d+(?:\.\d*)?)\s*\*\s*)?([A-Za-z][A-Za-z0-9_]*)\s*$")


@dataclass
class Rules:
    table: dict
    kit: dict
    hard: dict
    pair_spacing: float
    source: Path

    def __getitem__(self, section):
        return self.table[section]

    def value(self, dotted):
        node = self.table
        for part in dotted.split("."):
            node = node[part]
        return node


def _read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RhbdError(f"{what}: file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RhbdError(f"{what}: {path} is garbled ({error})") from None


def _read_kit_table(path, what, table, keys):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise RhbdError(f"{what}: cannot read {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RhbdError(f"{what}: {path} is garbled ({error})") from None
    found = data.get(table) if isinstance(data, dict) else None
    if not isinstance(found, dict):
        raise RhbdError(f"{what}: {path} has no {table} table")
    for key in keys:
        if not isinstance(found.get(key), (int, float)):
            raise RhbdError(f"{what}: {path} lacks a number for {key}")
    return found


def read_kit_rules(path=None):
    path = Path(path) if path else kit_dir() / KIT_RULES
    return _read_kit_table(path, "kit rule values", "drc_rules", KIT_USED)


def read_kit_params(path=None):
    path = Path(path) if path else kit_dir() / KIT_PARAMS
    params = _read_kit_table(path, "kit device parameters", "techParams", KIT_PARAMS_USED)
    return {key: params[key] for key in KIT_PARAMS_USED}


def kit_expression(text, kit):
    total = 0.0
    for term in str(text).split("+"):
        match = TERM.match(term)
        if not match:
            raise RhbdError(f"rule table: cannot read kit expression '{text}'")
        factor, key = match.groups()
        if not isinstance(kit.get(key), (int, float)):
            raise RhbdError(f"rule table: kit rule {key} in '{text}' is not a number in the kit file")
        total += float(factor or 1) * kit[key]
    return round(total, 6)


def read_pair_spacing(path=LIMITS, spec="pair_spacing"):
    limits = _read_toml(path, "locked limits")
    for row in limits.get("spec", []):
        if row.get("name") == spec:
            if not isinstance(row.get("min"), (int, float)):
                raise RhbdError(f"locked limits: spec {spec} in {path} has no numeric min")
            return float(row["min"])
    raise RhbdError(f"locked limits: spec {spec} not found in {path}")


def load(path=None, kit_path=None, limits_path=LIMITS, params_path=None):
    path = Path(path) if path else ROOT / "rules" / "rhbd.toml"
    table = _read_toml(path, "rule table")
    for section, keys in REQUIRED.items():
        if not isinstance(table.get(section), dict):
            raise RhbdError(f"rule table {path}: missing section [{section}]")
        for key in keys:
            if key not in table[section]:
                raise RhbdError(f"rule table {path}: missing key {section}.{key}")

    kit = read_kit_rules(kit_path)
    for key, value in read_kit_params(params_path).items():
        kit.setdefault(key, value)
    hard = {}
    for name in REQUIRED["hardening"]:
        entry = table["hardening"][name]
        if not isinstance(entry, dict) or not isinstance(entry.get("value"), (int, float)):
            raise RhbdError(f"rule table {path}: hardening.{name}.value must be a number")
        if "kit" not in entry:
            raise RhbdError(f"rule table {path}: missing key hardening.{name}.kit")
        bound = kit_expression(entry["kit"], kit)
        value = float(entry["value"])
        if entry.get("limit", "min") == "max":
            if value > bound + 1e-9:
                raise RhbdError(f"rule table {path}: hardening.{name} = {value} exceeds the kit maximum "
                                f"{entry['kit']} = {bound}")
        elif value < bound - 1e-9:
            raise RhbdError(f"rule table {path}: hardening.{name} = {value} is below the kit minimum "
                            f"{entry['kit']} = {bound}")
        hard[name] = value

    for key, rule in (("rings.width", "Act_a"), ("rings.side_inset", "Act_a"),
                      ("pins.min_width", "M1_a"), ("metal.wire_width", "M1_a")):
        section, name = key.split(".")
        value = table[section][name]
        if not isinstance(value, (int, float)):
            raise RhbdError(f"rule table {path}: {key} must be a number")
        if value < kit[rule] - 1e-9:
            raise RhbdError(f"rule table {path}: {key} = {value} is below the kit minimum "
                            f"{rule} = {kit[rule]}")

    for key in ("signal_layers", "flipflop_layers", "flipflop_cells"):
        names = table["metal"][key]
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise RhbdError(f"rule table {path}: metal.{key} must be a list of names")
    names = table["metal"]["two_layer_cells"]
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise RhbdError(f"rule table {path}: metal.two_layer_cells must be a list of names")

    spacing = read_pair_spacing(limits_path, table["topology"]["pair_spacing_spec"])
    return Rules(table=table, kit=kit, hard=hard, pair_spacing=spacing, source=path)
