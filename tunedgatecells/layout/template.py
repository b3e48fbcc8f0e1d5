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
