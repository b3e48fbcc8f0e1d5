"""lclayout 0.0.18 technology for IHP SG13G2 in the tunedgatecells template."""

import json
import math
import os
import xml.etree.ElementTree as ElementTree

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter
from lclayout.writer.lef_writer import LefWriter


# Kit files
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech", "klayout", "tech")
RULE_FILE = os.path.join(KLAYOUT_TECH, "drc", "rule_decks", "sg13g2_tech_default.json")
LAYER_FILE = os.path.join(KLAYOUT_TECH, "sg13g2.lyp")


def load_rules(path):
    with open(path) as stream:
        rules = json.load(stream)["drc_rules"]
    return rules


def load_layers(path):
    layers = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(number), int(datatype))
    return layers


RULES = load_rules(RULE_FILE)
LAYERS = load_layers(LAYER_FILE)

# Physical size of one database unit in metres
db_unit = 1e-9


def rule(name):
    """A rule value in database units, raising KeyError for a rule the deck lacks."""
    value = RULES[name]
    if not isinstance(value, (int, float)):
        raise ValueError(f"rule {name} has no number: {value!r}")
    return round(value * 1e-6 / db_unit)


def area_rule(name):
    value = RULES[name]
    return round(value * 1e-12 / db_unit ** 2)


def kit_layer(name):
    if name not in LAYERS:
        raise KeyError(f"layer {name} is not in {LAYER_FILE}")
    return LAYERS[name]


def snap_up(value):
    grid = rule("grid")
    return grid * math.ceil(value / grid)


# Template
TRACK_PITCH = 420
TRACKS = 9
RAIL_WIDTH = 440
TAP_PSD_HALF_HEIGHT = 180
SITE_NAME = "CoreSite"

unit_cell_height = TRACKS * TRACK_PITCH
power_rail_width = RAIL_WIDTH
power_layer = [l_metal1]
pin_layer = l_metal1

# Gate pitch
# Cells are drawn on the contacted gate pitch, which is wider than a site.
# The post-processing pads the width up to the site grid.
unit_cell_width = rule("Gat_a") + 2 * rule("Cnt_f") + rule("Cnt_a")
routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = TRACK_PITCH
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 0

# Transistors
transistor_channel_width_sizing = 1
minimum_gate_width_nfet = rule("Act_a")
minimum_gate_width_pfet = rule("Act_a")
gate_extension = rule("Gat_c")

# Contact pads
# lclayout takes one Metal1 enclosure per contact, so the end-cap value is used on
# every side, widened until a lone contact pad meets the Metal1 minimum area.
contact_pad_enclosure = max(
    rule("M1_c1"),
    snap_up((math.sqrt(area_rule("M1_d")) - rule("Cnt_a")) / 2),
)
contact_pad_half = rule("Cnt_a") // 2 + contact_pad_enclosure
via1_pad_half = rule("V1_a") // 2 + rule("V1_c1")

# Routing rows
# lclayout spaces new routing only from fixed shapes on other layers, so nothing
# kept a wire or a pad on the row next to a rail clear of that rail, or of the
# Metal2 pad of a supply via on it. Track rows nearer a rail than M1.e to a wire,
# M1.b to the widest pad or M2.b between Metal2 pads are left out, and the rail
# rows stay as the supplies' terminals. No row is added instead: one at the
# keep-out would lie just inside the NMOS diffusion, and a contact there grows
# the diffusion towards the next gate.
metal2_pad_half = rule("V1_a") // 2 + rule("Vn_c1")
rail_keepout = max(
    RAIL_WIDTH // 2 + rule("M1_e") + rule("M1_a") // 2,
    RAIL_WIDTH // 2 + rule("M1_b") + max(contact_pad_half, via1_pad_half),
    rule("Mn_b") + 2 * metal2_pad_half,
)


def routing_rows(keepout, pitch=TRACK_PITCH, tracks=TRACKS):
    """The rails and the track rows at least KEEPOUT from both."""
    height = pitch * tracks
    return [y for y in (pitch * k for k in range(tracks + 1)) if y in (0, height) or keepout <= y <= height - keepout]


grid_ys = routing_rows(rail_keepout)

# Diffusion offset from the rails
# The lowest contact pad must clear the rail, and the gate end cap must clear a
# contacted tap strip centred under the rail. The template's pSD ends as far from
# each rail as the tap's pSD, which the NFET gate must clear by pSD.j and which
# must enclose the PFET gate by pSD.i.
tap_half_height = rule("Cnt_a") // 2 + rule("Cnt_c")
transistor_offset_y = snap_up(max(
    RAIL_WIDTH // 2 + rule("M1_b") + contact_pad_enclosure - rule("Cnt_c"),
    tap_half_height + rule("Gat_d") + rule("Gat_c"),
    tap_half_height + rule("Act_b"),
    TAP_PSD_HALF_HEIGHT + max(rule("pSD_i"), rule("pSD_j")),
))

# Routing layers
# One row of poly contacts fills the channel at the contacted gate pitch, so no
# Metal1 wire can cross it. Vertical Metal2 carries nets across.
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_nplus: "",
    l_pplus: "",
    l_poly: "v",
    l_metal1: "hv",
    l_metal2: "v",
}

wire_width = {
    l_ndiffusion: rule("Act_a"),
    l_pdiffusion: rule("Act_a"),
    l_poly: rule("Gat_a"),
    l_metal1: rule("M1_a"),
    l_metal2: rule("Mn_a"),
}
wire_width_horizontal = dict(wire_width)

# lclayout spaces a Via1 from a Metal1 node of another net as if that node held a
# bare wire, so a Via1 pad came 0.125 um from a contact pad on the next row. It
# reads the width of a cut layer for that spacing alone, so Via1 gets twice a
# contact pad's excess over a wire. The launcher lists these conflicts from both
# nodes, because lclayout's single-net pass reads them from the Metal1 side.
wire_width[l_via1] = 2 * (contact_pad_half - rule("M1_a") // 2)
minimum_pin_width = rule("M1_a")

via_size = {
    l_ndiff_contact: rule("Cnt_a"),
    l_pdiff_contact: rule("Cnt_a"),
    l_poly_contact: rule("Cnt_a"),
    l_via1: rule("V1_a"),
}

# Spacing
# N+ and P+ diffusion meet only across the NWell edge.
min_spacing = {
    (l_ndiffusion, l_ndiffusion): rule("Act_b"),
    (l_pdiffusion, l_pdiffusion): rule("Act_b"),
    (l_ndiffusion, l_pdiffusion): rule("NW_c") + rule("NW_d"),
    (l_ndiffusion, l_pplus): rule("Act_b"),
    (l_pdiffusion, l_nplus): rule("Act_b"),
    (l_nwell, l_nwell): rule("NW_b"),
    (l_nwell, l_pwell): 0,  # read by lclayout's well split, the kit draws no PWell
    (l_nwell, l_pplus): rule("NW_f"),
    (l_nwell, l_ndiffusion): rule("NW_d"),
    (l_poly, l_poly): rule("Gat_b"),
    (l_poly, l_ndiffusion): rule("Gat_d"),
    (l_poly, l_pdiffusion): rule("Gat_d"),
    (l_poly, l_ndiff_contact): rule("Cnt_f"),
    (l_poly, l_pdiff_contact): rule("Cnt_f"),
    (l_poly_contact, l_ndiffusion): rule("Cnt_e"),
    (l_poly_contact, l_pdiffusion): rule("Cnt_e"),
    (l_ndiff_contact, l_ndiff_contact): rule("Cnt_b"),
    (l_pdiff_contact, l_pdiff_contact): rule("Cnt_b"),
    (l_ndiff_contact, l_pdiff_contact): rule("Cnt_b"),
    (l_poly_contact, l_poly_contact): rule("Cnt_b"),
    (l_poly_contact, l_ndiff_contact): rule("Cnt_b"),
    (l_poly_contact, l_pdiff_contact): rule("Cnt_b"),
    (l_metal1, l_metal1): rule("M1_b"),
    (l_via1, l_via1): rule("V1_b"),
    (l_metal2, l_metal2): rule("Mn_b"),
    # lclayout holds a via only to the fixed shapes of layers named with it here,
    # among them a halo around the outline at half the layer's largest spacing.
    # Naming Metal2 at M2.b beyond the Metal2 end cap keeps every Via1 0.225 um
    # inside the outline, so none sits on a rail, where its cut and pad crossed
    # into the next row and met that row's supply vias.
    (l_via1, l_metal2): rule("Mn_b") + rule("Vn_c1"),
}

# Enclosure
# The deck data has no key for the Metal2 end cap over Via1; Vn_c1 is the same
# end-cap rule one via level up.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rule("Cnt_c"),
    (l_pdiffusion, l_pdiff_contact): rule("Cnt_c"),
    (l_poly, l_poly_contact): rule("Cnt_d"),
    (l_metal1, l_ndiff_contact): contact_pad_enclosure,
    (l_metal1, l_pdiff_contact): contact_pad_enclosure,
    (l_metal1, l_poly_contact): contact_pad_enclosure,
    (l_metal1, l_via1): rule("V1_c1"),
    (l_metal2, l_via1): rule("Vn_c1"),
    (l_nwell, l_pdiffusion): rule("NW_c"),
    (l_nwell, l_nplus): rule("NW_e"),
    (l_nplus, l_ndiff_contact): rule("Cnt_c"),
    (l_pplus, l_pdiff_contact): max(rule("Cnt_c") + rule("pSD_c1"), rule("Cnt_g2")),
}

minimum_width = {
    l_ndiffusion: rule("Act_a"),
    l_pdiffusion: rule("Act_a"),
    l_poly: rule("Gat_a"),
    l_metal1: rule("M1_a"),
    l_metal2: rule("Mn_a"),
    l_nwell: rule("NW_a"),
}

minimum_notch = {
    l_ndiffusion: rule("Act_b"),
    l_pdiffusion: rule("Act_b"),
    l_poly: rule("Gat_b"),
    l_metal1: rule("M1_b"),
    l_metal2: rule("Mn_b"),
    l_nwell: rule("NW_b"),
}

min_area = {
    l_metal1: area_rule("M1_d"),
    l_metal2: area_rule("Mn_d"),
}

connectable_layers = {l_nwell}

# Routing costs
orientation_change_penalty = 100
weights_horizontal = {
    l_ndiffusion: 10000,
    l_pdiffusion: 10000,
    l_poly: 20,
    l_metal1: 1,
    l_metal2: 2,
}
weights_vertical = dict(weights_horizontal)
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

# Output layers
# pSD follows the P+ Activ exactly, which breaks pSD.c, pSD.i and Cnt.g2 until the
# template's pSD is drawn over it.
output_map = {
    l_ndiffusion: kit_layer("Activ.drawing"),
    l_pdiffusion: [kit_layer("Activ.drawing"), kit_layer("pSD.drawing")],
    l_nplus: kit_layer("Activ.drawing"),
    l_pplus: [kit_layer("Activ.drawing"), kit_layer("pSD.drawing")],
    l_nwell: kit_layer("NWell.drawing"),
    l_poly: kit_layer("GatPoly.drawing"),
    l_ndiff_contact: kit_layer("Cont.drawing"),
    l_pdiff_contact: kit_layer("Cont.drawing"),
    l_poly_contact: kit_layer("Cont.drawing"),
    l_metal1: kit_layer("Metal1.drawing"),
    l_metal1_pin: kit_layer("Metal1.pin"),
    l_metal1_label: kit_layer("Metal1.text"),
    l_via1: kit_layer("Via1.drawing"),
    l_metal2: kit_layer("Metal2.drawing"),
    l_metal2_pin: kit_layer("Metal2.pin"),
    l_metal2_label: kit_layer("Metal2.text"),
    l_abutment_box: kit_layer("prBoundary.boundary"),
}

lef_layer_names = {
    l_poly: "GatPoly",
    l_metal1: "Metal1",
    l_via1: "Via1",
    l_metal2: "Metal2",
}
obstruction_layers = [l_metal1, l_via1, l_metal2]

output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
    LefWriter(
        output_map=lef_layer_names,
        obstruction_layers=obstruction_layers,
        site=SITE_NAME,
        db_unit=1e-6,
        use_rectangles_only=True,
    ),
]
