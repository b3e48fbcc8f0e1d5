"""The cell template shared with sg13g2_stdcell, in nanometres."""

import json
from dataclasses import dataclass
from functools import cache

from tunedgatecells.layout import gdsread

# template
HEIGHT = 3780
SITE = 480
ROW_PITCH = 420
RAIL_WIDTH = 440
NWELL = (1750, 4170)
NWELL_OVERHANG = 240
TAP_HALF_HEIGHT = 150
TAP_PSD_HALF_HEIGHT = 180
PMOS_PSD = (1760, 3600)
PSD_OVERHANG = 70
NMOS_ACTIVE = (610, 1350)
PMOS_ACTIVE = (2130, 3250)

# pin rows
NMOS_METAL_TOP = 935
PMOS_METAL_BOTTOM = 2425
PIN_ROW = 1680


def sites_for(width: int) -> int:
    """Whole sites that hold a cell WIDTH nanometres wide."""
    if width <= 0:
        raise gdsread.LayoutError(f"cell width {width} nm is not positive")
    return -(-width // SITE)


def rules_path():
    return gdsread.kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@cache
def rules() -> dict[str, int]:
    """Rule values of the kit's DRC deck, in nanometres."""
    path = rules_path()
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise gdsread.LayoutError(f"cannot read the kit's rule values from {path}: {error}") from None
    return {name: round(value * 1000) for name, value in table.items() if isinstance(value, (int, float))}


@dataclass(frozen=True)
class Rules:
    gate_length: int
    poly_space: int
    poly_endcap: int
    poly_to_active: int
    contact: int
    contact_space: int
    contact_in_active: int
    contact_in_poly: int
    contact_to_gate: int
    poly_contact_to_active: int
    metal_width: int
    metal_space: int
    metal_wide_space: int
    metal_endcap: int
    active_space: int
    psd_enclosure: int
    psd_tie_enclosure: int
    psd_to_nfet_gate: int

    @property
    def gate_pitch(self) -> int:
        return self.gate_length + 2 * self.contact_to_gate + self.contact


@cache
def kit_rules() -> Rules:
    table = rules()
    try:
        return Rules(
            gate_length=table["Gat_a"],
            poly_space=table["Gat_b"],
            poly_endcap=table["Gat_c"],
            poly_to_active=table["Gat_d"],
            contact=table["Cnt_a"],
            contact_space=table["Cnt_b"],
            contact_in_active=table["Cnt_c"],
            contact_in_poly=table["Cnt_d"],
            contact_to_gate=table["Cnt_f"],
            poly_contact_to_active=table["Cnt_e"],
            metal_width=table["M1_a"],
            metal_space=table["M1_b"],
            metal_wide_space=table["M1_e"],
            metal_endcap=table["M1_c1"],
            active_space=table["Act_b"],
            psd_enclosure=table["pSD_c"],
            psd_tie_enclosure=table["pSD_c1"],
            psd_to_nfet_gate=table["pSD_j"],
        )
    except KeyError as error:
        raise gdsread.LayoutError(f"the kit's rule data lacks {error}") from None


@dataclass(frozen=True)
class Geometry:
    """Metal1 lanes, contact rows, pin strips and poly pads, derived from the template and the rules."""

    levels: dict
    pin_strip: tuple[int, int]
    pin_half_width: int
    poly_pad: tuple[int, int]
    poly_contact: tuple[int, int]
    poly_contact_shift: int


@cache
def geometry(nmos_lanes: int = 1) -> Geometry:
    """With two NMOS lanes the contacts rise into the lowest pin row, so the input strips start at the middle one."""
    from tunedgatecells.layout import pin_access

    if nmos_lanes not in (1, 2):
        raise gdsread.LayoutError(f"the NMOS side has one or two Metal1 lanes, not {nmos_lanes}")
    rules = kit_rules()
    left, bottom, right, top = (round(value * 1000) for value in pin_access.read_access_rule().enclosure)
    long_half = max(right - left, top - bottom) // 2
    short_half = min(right - left, top - bottom) // 2
    contact_metal = rules.contact + 2 * rules.metal_endcap

    # PMOS: inner lane level with the low contacts, outer lane under the VDD rail
    pmos_inner = (PMOS_METAL_BOTTOM, PMOS_METAL_BOTTOM + contact_metal)
    outer_top = HEIGHT - RAIL_WIDTH // 2 - rules.metal_wide_space
    pmos_outer = (outer_top - 2 * short_half, outer_top)
    pmos = {
        "inner": pmos_inner,
        "outer": pmos_outer,
        "inner_contact": (pmos_inner[0] + rules.metal_endcap, pmos_inner[1] - rules.metal_endcap),
        "outer_contact": (pmos_outer[0] - rules.contact, pmos_outer[0]),
    }

    strip_top = PIN_ROW + ROW_PITCH + long_half
    if nmos_lanes == 1:
        nmos_inner = (NMOS_METAL_TOP - contact_metal, NMOS_METAL_TOP)
        nmos = {"inner": nmos_inner,
                "inner_contact": (nmos_inner[0] + rules.metal_endcap, nmos_inner[1] - rules.metal_endcap)}
        strip_bottom = PIN_ROW - ROW_PITCH - long_half
    else:
        # NMOS: outer lane over the VSS rail, inner lane level with the high contacts
        outer_bottom = RAIL_WIDTH // 2 + rules.metal_wide_space
        nmos_outer = (outer_bottom, outer_bottom + 2 * short_half)
        outer_contact = (NMOS_ACTIVE[0] + rules.contact_in_active, NMOS_ACTIVE[0] + rules.contact_in_active + rules.contact)
        inner_bottom = outer_contact[1] + rules.metal_endcap + rules.metal_space
        nmos_inner = (inner_bottom, inner_bottom + contact_metal)
        nmos = {
            "inner": nmos_inner,
            "outer": nmos_outer,
            "inner_contact": (nmos_inner[0] + rules.metal_endcap, nmos_inner[1] - rules.metal_endcap),
            "outer_contact": outer_contact,
        }
        strip_bottom = PIN_ROW - long_half
        if nmos_inner[1] + rules.metal_space > strip_bottom or nmos["inner_contact"][1] + rules.contact_in_active > NMOS_ACTIVE[1]:
            raise gdsread.LayoutError("two NMOS lanes do not fit under the middle pin row")

    # pin strips cross the rows beside the channel track
    pad_half = rules.contact // 2 + rules.contact_in_poly
    # A poly contact pushed off its strip gets Metal1 of its own, spaced from a Via1 pad on the next track.
    contact_shift = SITE - long_half - rules.metal_space - rules.contact // 2
    return Geometry(
        levels={"p": pmos, "n": nmos},
        pin_strip=(strip_bottom, strip_top),
        pin_half_width=short_half,
        poly_pad=(PIN_ROW - pad_half, PIN_ROW + pad_half),
        poly_contact=(PIN_ROW - rules.contact // 2, PIN_ROW + rules.contact // 2),
        poly_contact_shift=contact_shift,
    )
