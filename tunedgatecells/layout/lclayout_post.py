"""lclayout's GDS of one cell, placed in the kit's template."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tunedgatecells.layout import draw, gdsread, template
from tunedgatecells.layout.gdsread import LayoutError
from tunedgatecells.layout.placer import Plan

DBU = 0.001

# lclayout layers taken as drawn
KEPT = {
    "active": "Activ.drawing",
    "psd": "pSD.drawing",
    "poly": "GatPoly.drawing",
    "contact": "Cont.drawing",
    "metal": "Metal1.drawing",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
}
# lclayout layers replaced by the template's
REPLACED = ("NWell.drawing", "Metal1.pin", "Metal1.text", "prBoundary.boundary")
# Ports on Metal2 would not reach our LEF, which has Metal1 pins only.
REFUSED = ("Metal2.pin", "Metal2.text")


@dataclass
class Placed:
    name: str
    sites: int
    source_width: int
    shift: int
    signals: list[str]


def read_source(gds_path, name: str) -> tuple[db.Layout, db.Cell]:
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutError(f"lclayout wrote no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read lclayout's GDS {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"lclayout's GDS {path} has no cell {name}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise LayoutError(f"lclayout's GDS {path} has a database unit of {layout.dbu} um, not {DBU}")
    return layout, cell


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*gdsread.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout: db.Layout, cell: db.Cell, name: str) -> list[tuple[str, int, int]]:
    index = layout.find_layer(*gdsread.layer(name))
    if index is None:
        return []
    return sorted((text.string.strip(), text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())


def known_layers() -> set[tuple[int, int]]:
    return {gdsread.layer(name) for name in (*KEPT.values(), *REPLACED, *REFUSED)}


def place(gds_in, gds_out, name: str) -> Placed:
    """Write lclayout's cell NAME from GDS_IN padded to the site grid in the template."""
    layout, cell = read_source(gds_in, name)
    path = Path(gds_in)

    # layers lclayout drew
    known = known_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not cell.begin_shapes_rec(index).at_end():
            raise LayoutError(f"{path}: layer {info.layer}/{info.datatype} is not one the post-processing knows")
    for refused in REFUSED:
        if not region(layout, cell, refused).is_empty() or texts(layout, cell, refused):
            raise LayoutError(f"{path}: lclayout drew {refused}; ports must be on Metal1")

    # outline
    outline = region(layout, cell, "prBoundary.boundary")
    if outline.count() != 1 or not outline.is_box():
        raise LayoutError(f"{path}: prBoundary is not one rectangle")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0 or box.height() != template.HEIGHT:
        raise LayoutError(f"{path}: prBoundary {box} does not start at the origin with the template's "
                          f"height of {template.HEIGHT} nm")

    # The template's pSD overhangs the outline by less than pSD.c, so P+ diffusion
    # nearer the side than the difference moves in and the width grows.
    margin = template.kit_rules().psd_enclosure - template.PSD_OVERHANG
    p_plus = region(layout, cell, "pSD.drawing") & region(layout, cell, "Activ.drawing")
    shift = right = 0
    if not p_plus.is_empty():
        shift = max(0, margin - p_plus.bbox().left)
        right = max(0, margin - (box.right - p_plus.bbox().right))
    sites = template.sites_for(shift + box.width() + right)

    def moved(layer):
        return region(layout, cell, layer).moved(shift, 0)

    # template
    frame = draw.Drawing(Plan(gates=[], rows={}, sites=sites))
    frame.template()
    well = moved("NWell.drawing")
    if not (well - frame.shapes["nwell"]).is_empty():
        raise LayoutError(f"{path}: lclayout's NWell reaches outside the template's NWell")

    # labels: signals from lclayout, supplies from the template
    labels = [(label, x + shift, y) for label, x, y in texts(layout, cell, "Metal1.text")
              if label not in gdsread.SUPPLIES]
    names = [label[0] for label in labels]
    if "" in names:
        raise LayoutError(f"{path}: lclayout wrote an empty label")
    repeated = sorted({label for label in names if names.count(label) > 1})
    if repeated:
        raise LayoutError(f"{path}: lclayout labelled {' '.join(repeated)} more than once")
    labels += [(label, x, y) for label, x, y in frame.labels]

    shapes = {key: moved(layer) for key, layer in KEPT.items()}

    # lclayout's own well taps would sit under the wrong implant; the template has its own
    loose = shapes["active"].merged().not_interacting(shapes["poly"]) - frame.shapes["active"]
    if not loose.is_empty():
        place = loose.bbox().moved(-shift, 0)
        raise LayoutError(f"{path}: lclayout drew diffusion without a gate at {place}, outside the template's taps")
    for key in ("active", "psd", "poly", "contact", "metal"):
        shapes[key] = (shapes[key] + frame.shapes[key]).merged()
    shapes["nwell"] = frame.shapes["nwell"].merged()
    shapes["boundary"] = frame.shapes["boundary"]

    # pins: rails from the template, each signal the Metal1 under its label
    pins = frame.shapes["pin"].dup()
    for label, x, y in labels:
        if label in gdsread.SUPPLIES:
            continue
        touched = db.Region([polygon for polygon in shapes["metal"].each() if polygon.inside(db.Point(x, y))])
        if touched.is_empty():
            raise LayoutError(f"{path}: label {label} at ({x - shift}, {y}) is on no Metal1")
        pins += touched
    shapes["pin"] = pins.merged()

    # output
    out = db.Layout()
    out.dbu = DBU
    top = out.create_cell(name)
    layers = {**KEPT, **{key: draw.LAYERS[key] for key in ("nwell", "pin", "boundary")}}
    for key, layer in layers.items():
        top.shapes(out.layer(*gdsread.layer(layer))).insert(shapes[key])
    text_index = out.layer(*gdsread.layer("Metal1.text"))
    for label, x, y in sorted(labels):
        top.shapes(text_index).insert(db.Text(label, db.Trans(x, y)))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    out.write(str(gds_out), options)

    signals = [label for label, x, y in sorted(labels, key=lambda item: (item[1], item[0]))
               if label not in gdsread.SUPPLIES]
    return Placed(name, sites, box.width(), shift, signals)
