"""Outline, Metal1, Metal2 and labels of one cell in a GDS file."""

import functools
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

SUPPLIES = ("VDD", "VSS")


class LayoutError(Exception):
    """A layout or technology input that cannot be used."""


def kit_root() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise LayoutError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def layer_properties_path() -> Path:
    return kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@functools.lru_cache(maxsize=None)
def layer_table(lyp_path: Path | None = None) -> dict[str, tuple[int, int]]:
    """Map of names such as Metal1.drawing to (layer, datatype) from a .lyp file."""
    path = Path(lyp_path) if lyp_path else layer_properties_path()
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"cannot read layer properties {path}: {error}") from error

    table = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source") or ""
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if name and match:
            table.setdefault(name.strip(), (int(match.group(1)), int(match.group(2))))
    if not table:
        raise LayoutError(f"no layers in {path}")
    return table


def layer(name: str) -> tuple[int, int]:
    table = layer_table()
    if name not in table:
        raise LayoutError(f"layer {name} is not in {layer_properties_path()}")
    return table[name]


@dataclass(frozen=True)
class Label:
    name: str
    x: int
    y: int


@dataclass
class CellLayout:
    name: str
    dbu: float
    boundary: db.Box
    metal1: db.Region
    labels: list[Label]
    metal2: db.Region = field(default_factory=db.Region)

    def to_dbu(self, microns: float) -> int:
        units = microns / self.dbu
        if abs(units - round(units)) > 1e-6:
            raise LayoutError(f"{microns} um is off the {self.dbu} um database grid")
        return round(units)

    def to_microns(self, units: int) -> float:
        return round(units * self.dbu, 6)

    def pin_regions(self) -> dict[str, db.Region]:
        """Merged Metal1 touching each label, by label name."""
        owners: dict[int, str] = {}
        regions: dict[str, db.Region] = {}
        polygons = list(self.metal1.each())

        for label in self.labels:
            point = db.Point(label.x, label.y)
            touched = [i for i, polygon in enumerate(polygons) if polygon.inside(point)]
            if not touched:
                raise LayoutError(
                    f"{self.name}: label {label.name} at ({self.to_microns(label.x)}, "
                    f"{self.to_microns(label.y)}) is on no Metal1"
                )
            for i in touched:
                if owners.setdefault(i, label.name) != label.name:
                    raise LayoutError(
                        f"{self.name}: labels {owners[i]} and {label.name} are on one Metal1 shape"
                    )
                regions.setdefault(label.name, db.Region()).insert(polygons[i])

        return {name: regions[name].merged() for name in sorted(regions)}


def read_cell(gds_path, cell_name: str | None = None) -> CellLayout:
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name the cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")

    def shapes(name: str) -> db.RecursiveShapeIterator | None:
        layer_number, datatype = layer(name)
        index = layout.find_layer(layer_number, datatype)
        if index is None:
            return None
        return cell.begin_shapes_rec(index)

    outline = shapes("prBoundary.boundary")
    boundary = db.Region(outline).merged() if outline is not None else db.Region()
    if boundary.count() != 1 or not boundary.is_box():
        raise LayoutError(f"{cell.name}: prBoundary is not one rectangle")

    drawing = shapes("Metal1.drawing")
    metal1 = db.Region(drawing).merged() if drawing is not None else db.Region()
    upper = shapes("Metal2.drawing")
    metal2 = db.Region(upper).merged() if upper is not None else db.Region()

    text = shapes("Metal1.text")
    labels = []
    if text is not None:
        for item in db.Texts(text).each():
            name = item.string.strip()
            if not name:
                raise LayoutError(f"{cell.name}: empty label at ({item.x}, {item.y})")
            labels.append(Label(name, item.x, item.y))
    labels.sort(key=lambda label: (label.name, label.x, label.y))

    return CellLayout(cell.name, layout.dbu, boundary.bbox(), metal1, labels, metal2)
