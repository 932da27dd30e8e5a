# ----------------------------------------------------------------------------
# lclayout_tech.py  lclayout technology file for the row template
# ----------------------------------------------------------------------------
from pathlib import Path
from pprint import pformat

from rhbd import RhbdError
from rhbd import rules as rule_table
from rhbd.layers import LAYERS as KIT_LAYERS

# No nSD is drawn. Every Activ outside pSD is n+ in this kit, and the kit's
# own cells carry no nSD either. The pwell layer of lclayout has no kit
# counterpart and is dropped.
OUTPUT = {
    "ndiffusion":    ["Activ"],
    "pdiffusion":    ["Activ", "pSD"],
    "nplus":         ["Activ"],
    "pplus":         ["Activ", "pSD"],
    "nwell":         ["NWell"],
    "poly":          ["GatPoly"],
    "poly_contact":  ["Cont"],
    "ndiff_contact": ["Cont"],
    "pdiff_contact": ["Cont"],
    "metal1":        ["Metal1"],
    "metal1_pin":    ["Metal1.pin"],
    "metal1_label":  ["Metal1.label"],
    "via1":          ["Via1"],
    "metal2":        ["Metal2"],
    "metal2_pin":    ["Metal2.pin"],
    "metal2_label":  ["Metal2.label"],
    "abutment_box":  ["prBoundary"],
}

# LEF layer names of the lclayout routing layers
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2"}

DB_UNIT = 1e-9


def nm(value):
    return int(round(value * 1000))


def midpoint(span):
    return (span[0] + span[1]) / 2


# ----------------------------------------------------------------------------
# Template geometry
# ----------------------------------------------------------------------------

def template(rules, unit=None):
    site, zones, rails = rules["site"], rules["zones"], rules["rails"]
    height = site["height"]
    unit = site["width"] if unit is None else unit
    steps = unit / site["width"]
    if unit <= 0 or abs(steps - round(steps)) > 1e-9:
        raise RhbdError(f"lclayout unit width {unit} is not a whole number of {site['width']} um sites")

    nmos_offset = zones["nmos_y"][0]
    pmos_offset = round(height - zones["pmos_y"][1], 6)
    if abs(nmos_offset - pmos_offset) > 1e-9:
        raise RhbdError(f"lclayout needs one Activ offset for both rows, the template has "
                        f"{nmos_offset} (NMOS) and {pmos_offset} (PMOS)")

    # The gate end meets the pad centre for a device that fills its zone.
    nmos_reach = round(midpoint(zones["nmos_pad_y"]) - zones["nmos_y"][1], 6)
    pmos_reach = round(zones["pmos_y"][0] - midpoint(zones["pmos_pad_y"]), 6)
    extension = max(nmos_reach, pmos_reach, rules.kit["Gat_c"])

    # lclayout centres every gate on a multiple of the unit width, which is a
    # whole number of sites. Half a site keeps both the gates and the Metal2
    # tracks on the routing grid.
    pitch_x = site["width"] / 2

    pitch_y = site["metal1_pitch"]
    rows = {nm(pitch_y * step) for step in range(int(round(height / pitch_y)) + 1)}
    rows |= {nm(midpoint(zones["nmos_pad_y"])), nm(midpoint(zones["pmos_pad_y"]))}

    return {
        "height":    nm(height),
        "offset":    nm(nmos_offset),
        "extension": nm(extension),
        "rail":      nm(rails["vss_y"][1] - rails["vss_y"][0]),
        "unit":      nm(unit),
        "pitch_x":   nm(pitch_x),
        "pitch_y":   nm(pitch_y),
        "rows":      sorted(rows),
    }


# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------

def rule_values(rules):
    kit = {key: nm(value) for key, value in rules.kit.items() if isinstance(value, (int, float))}
    # Metal1 wires are drawn at pin width, since lclayout cuts its pins from them.
    wire = nm(max(rules["metal"]["wire_width"], rules["pins"]["min_width"]))
    diffusion_space = max(kit["Act_b"], kit["pSD_d"])

    # lclayout looks up the poly to contact pairs in exactly this order.
    spacing = {
        ("ndiffusion", "ndiffusion"):       kit["Act_b"],
        ("pdiffusion", "pdiffusion"):       kit["Act_b"],
        ("ndiffusion", "pdiffusion"):       kit["Act_b"],
        ("ndiffusion", "pplus"):            diffusion_space,
        ("nplus", "pdiffusion"):            diffusion_space,
        ("ndiffusion", "poly_contact"):     kit["Cnt_e"],
        ("pdiffusion", "poly_contact"):     kit["Cnt_e"],
        ("ndiffusion", "nwell"):            kit["NW_d"],
        ("nwell", "pplus"):                 kit["NW_f"],
        ("nwell", "nwell"):                 kit["NW_b"],
        ("nwell", "pwell"):                 0,
        ("poly", "poly"):                   kit["Gat_b"],
        ("ndiffusion", "poly"):             kit["Gat_d"],
        ("pdiffusion", "poly"):             kit["Gat_d"],
        ("nplus", "poly"):                  kit["Gat_d"],
        ("poly", "pplus"):                  kit["Gat_d"],
        ("poly", "ndiff_contact"):          kit["Cnt_f"],
        ("poly", "pdiff_contact"):          kit["Cnt_f"],
        ("ndiff_contact", "ndiff_contact"): kit["Cnt_b"],
        ("pdiff_contact", "pdiff_contact"): kit["Cnt_b"],
        ("poly_contact", "poly_contact"):   kit["Cnt_b"],
        ("metal1", "metal1"):               kit["M1_b"],
        ("via1", "via1"):                   kit["V1_b"],
        ("metal2", "metal2"):               kit["Mn_b"],
    }

    # Enclosures are drawn square, so the endcap value is used on every side.
    enclosure = {
        ("ndiffusion", "ndiff_contact"): kit["Cnt_c"],
        ("pdiffusion", "pdiff_contact"): kit["Cnt_c"],
        ("nplus", "ndiff_contact"):      kit["Cnt_c"],
        ("pplus", "pdiff_contact"):      kit["Cnt_c"],
        ("nwell", "nplus"):              kit["NW_e"],
        ("pwell", "pplus"):              kit["NW_f"],
        ("nwell", "pdiffusion"):         kit["NW_c"],
        ("poly", "poly_contact"):        kit["Cnt_d"],
        ("metal1", "ndiff_contact"):     kit["M1_c1"],
        ("metal1", "pdiff_contact"):     kit["M1_c1"],
        ("metal1", "poly_contact"):      kit["M1_c1"],
        ("metal1", "via1"):              kit["V1_c1"],
        ("metal2", "via1"):              kit["V1_c1"],
    }

    return {
        "min_spacing":        spacing,
        "minimum_enclosure":  enclosure,
        "via_size":           {"poly_contact": kit["Cnt_a"], "ndiff_contact": kit["Cnt_a"],
                               "pdiff_contact": kit["Cnt_a"], "via1": kit["V1_a"]},
        "minimum_width":      {"poly": kit["Gat_a"], "metal1": kit["M1_a"], "metal2": kit["Mn_a"]},
        "wire_width":         {"metal1": wire, "metal2": kit["Mn_a"]},
        "wire_width_horizontal": {"metal1": wire, "metal2": kit["Mn_a"]},
        "minimum_notch":      {"ndiffusion": kit["Act_b"], "pdiffusion": kit["Act_b"],
                               "poly": kit["Gat_b"], "metal1": kit["M1_b"],
                               "metal2": kit["Mn_b"], "nwell": kit["NW_b"]},
        "min_area":           {"metal1": nm(rules.kit["M1_d"] * 1000),
                               "metal2": nm(rules.kit["Mn_d"] * 1000)},
        "minimum_gate_width_nfet": kit["Act_a"],
        "minimum_gate_width_pfet": kit["Act_a"],
        "minimum_pin_width":  nm(rules["pins"]["min_width"]),
    }


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def settings(rules, unit=None):
    shape = template(rules, unit)
    values = rule_values(rules)

    # Poly is kept out of the routing layers. Gates are reached only through
    # their pad contact, and every join between gates is made in Metal1.
    routing = {"ndiffusion": "", "pdiffusion": "", "metal1": "hv"}

    return {
        "db_unit":                         DB_UNIT,
        "transistor_channel_width_sizing": 1,
        "output_map":                      {layer: [KIT_LAYERS[name] for name in names]
                                            for layer, names in OUTPUT.items()},
        "routing_layers":                  routing,
        "pin_layer":                       "metal1",
        "power_layer":                     ["metal1"],
        "connectable_layers":              {"nwell"},
        "unit_cell_width":                 shape["unit"],
        "unit_cell_height":                shape["height"],
        "gate_extension":                  shape["extension"],
        "transistor_offset_y":             shape["offset"],
        "routing_grid_pitch_x":            shape["pitch_x"],
        "routing_grid_pitch_y":            shape["pitch_y"],
        "grid_offset_x":                   0,
        "grid_offset_y":                   0,
        "grid_ys":                         shape["rows"],
        "power_rail_width":                shape["rail"],
        **values,
        "orientation_change_penalty":      100,
        "weights_horizontal":              {"metal1": 1, "metal2": 1},
        "weights_vertical":                {"metal1": 1, "metal2": 2},
        "via_weights":                     {("metal1", "ndiffusion"): 500, ("metal1", "pdiffusion"): 500,
                                            ("metal1", "nplus"): 1, ("metal1", "pplus"): 1,
                                            ("metal1", "poly"): 500, ("metal1", "metal2"): 400},
        "multi_via":                       {("metal1", "poly"): 1, ("metal1", "metal2"): 1},
    }


def write(path, rules=None, unit=None):
    rules = rules or rule_table.load()
    lines = [
        "# lclayout technology for IHP SG13G2, rhbd row template",
        "# Written by rhbd.lclayout_tech from the rule table and the kit rule values.",
        "# Lengths in database units of 1 nm.",
        "from lclayout.layout.layers import layermap, via_layers",
        "from lclayout.writer.gds_writer import GdsWriter",
        "from lclayout.writer.lef_writer import LefWriter",
        "",
    ]
    for name, value in settings(rules, unit).items():
        lines.append(f"{name} = {pformat(value, width=100, sort_dicts=True)}")
        lines.append("")

    # LefWriter scales by its db_unit over the layout's dbu in um, so 1e-6
    # turns the 1 nm database units into um.
    lines += [
        f"lef_layers = {pformat(LEF_LAYERS, width=100, sort_dicts=True)}",
        "",
        "output_writers = [",
        "    GdsWriter(db_unit=db_unit, output_map=output_map),",
        "    LefWriter(db_unit=1e-6, output_map=lef_layers, obstruction_layers=[],",
        f"              site={rules['site']['name']!r}, use_rectangles_only=True),",
        "]",
    ]

    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path
