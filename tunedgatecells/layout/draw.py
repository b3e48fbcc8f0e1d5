"""Geometry of a placed and routed plan in the kit's template."""

import klayout.db as db

from tunedgatecells.layout import gdsread, template
from tunedgatecells.layout.gdsread import LayoutError
from tunedgatecells.layout.placer import GRID, OUTPUT, SUPPLY, Plan, end_reach, gate_poly, on_strip

LAYERS = {
    "active": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "contact": "Cont.drawing",
    "metal": "Metal1.drawing",
    "pin": "Metal1.pin",
    "text": "Metal1.text",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "boundary": "prBoundary.boundary",
}


class Drawing:
    def __init__(self, plan: Plan):
        self.plan = plan
        self.rules = template.kit_rules()
        self.geometry = template.geometry(plan.nmos_lanes)
        self.shapes = {key: db.Region() for key in LAYERS}
        self.metal = {}
        self.poly = {}
        self.labels = []

    def box(self, key, left, bottom, right, top, net=None):
        shape = db.Box(left, bottom, right, top)
        self.shapes[key].insert(shape)
        if key == "metal":
            self.metal.setdefault(net, db.Region()).insert(shape)
        if key == "poly":
            self.poly.setdefault(net, db.Region()).insert(shape)

    def contact(self, x, bottom):
        half = self.rules.contact // 2
        self.box("contact", x - half, bottom, x + half, bottom + self.rules.contact)

    def draw(self):
        self.template()
        self.rows()
        self.gates()
        self.wiring()
        return self

    def template(self):
        width, height = self.plan.width, template.HEIGHT
        rail = template.RAIL_WIDTH // 2
        tap = template.TAP_HALF_HEIGHT
        psd_tap = template.TAP_PSD_HALF_HEIGHT
        overhang = template.PSD_OVERHANG

        self.box("boundary", 0, 0, width, height)
        self.box("metal", 0, -rail, width, rail, "VSS")
        self.box("metal", 0, height - rail, width, height + rail, "VDD")
        self.box("pin", 0, -rail, width, rail)
        self.box("pin", 0, height - rail, width, height + rail)
        self.labels += [("VSS", width // 2, 0), ("VDD", width // 2, height)]

        # taps under the rails
        for centre in (0, height):
            self.box("active", 0, centre - tap, width, centre + tap)
            for site in range(self.plan.sites):
                self.contact(site * template.SITE + template.SITE // 2, centre - self.rules.contact // 2)
        self.box("psd", -overhang, -psd_tap, width + overhang, psd_tap)

        # wells and implant
        self.box("nwell", -template.NWELL_OVERHANG, template.NWELL[0], width + template.NWELL_OVERHANG, template.NWELL[1])
        self.box("psd", -overhang, template.PMOS_PSD[0], width + overhang, template.PMOS_PSD[1])

    def rows(self):
        reach = end_reach(self.rules)
        for kind, (bottom, top) in (("n", template.NMOS_ACTIVE), ("p", template.PMOS_ACTIVE)):
            first = None
            for region in self.plan.rows[kind].regions:
                if region.left is None:
                    first = region.right
                if region.right is None:
                    left = self.plan.centres[first] - reach
                    right = self.plan.centres[region.left] + reach
                    self.box("active", left, bottom, right, top)

    def gates(self):
        rules = self.rules
        bottom = template.NMOS_ACTIVE[0] - rules.poly_endcap
        top = template.PMOS_ACTIVE[1] + rules.poly_endcap
        half = rules.gate_length // 2
        strip, strip_half = self.geometry.pin_strip, self.geometry.pin_half_width
        pad, poly_contact = self.geometry.poly_pad, self.geometry.poly_contact
        contact_half = rules.contact // 2
        for index, (gate, centre, contact_x) in enumerate(zip(self.plan.gates, self.plan.centres, self.plan.poly_x)):
            track_x = self.plan.tracks[gate] * template.SITE
            pad_left, pad_right = gate_poly(centre, contact_x, rules, self.geometry)
            # a gate with a device in one row only stops at its pad
            low = bottom if self.plan.rows["n"].has(index) else pad[0]
            high = top if self.plan.rows["p"].has(index) else pad[1]
            self.box("poly", centre - half, low, centre + half, high, gate)
            self.box("poly", pad_left, pad[0], pad_right, pad[1], gate)
            self.contact(contact_x, poly_contact[0])
            self.box("metal", track_x - strip_half, strip[0], track_x + strip_half, strip[1], gate)
            self.box("pin", track_x - strip_half, strip[0], track_x + strip_half, strip[1])
            if abs(contact_x - track_x) > on_strip(rules, self.geometry):
                patch = (contact_x - contact_half, poly_contact[0] - rules.metal_endcap,
                         contact_x + contact_half, poly_contact[1] + rules.metal_endcap)
                self.box("metal", *patch, gate)
                self.box("pin", *patch)
            self.labels.append((gate, track_x, template.PIN_ROW))

    def wiring(self):
        plan, rules = self.plan, self.rules
        half = rules.contact // 2
        output_x = plan.tracks[OUTPUT] * template.SITE
        levels_of = self.geometry.levels
        strip_half = self.geometry.pin_half_width

        # output strip, down or up to every lane that ends on it
        bottom, top = levels_of["n"]["inner"][0], levels_of["p"]["inner"][1]
        for kind in plan.rows:
            for net, lane, left, right in plan.lanes[kind]:
                if net == OUTPUT and output_x in (left, right):
                    bottom = min(bottom, levels_of[kind][lane][0])
                    top = max(top, levels_of[kind][lane][1])
        self.box("metal", output_x - strip_half, bottom, output_x + strip_half, top, OUTPUT)
        self.box("pin", output_x - strip_half, bottom, output_x + strip_half, top)
        self.labels.append((OUTPUT, output_x, template.PIN_ROW))

        for kind, row in plan.rows.items():
            levels = levels_of[kind]
            wires = plan.lanes[kind]
            two_lanes = len(plan.lane_names(kind)) == 2
            for net, lane, left, right in wires:
                lane_bottom, lane_top = levels[lane]
                self.box("metal", left - half, lane_bottom, right + half, lane_top, net)

            for position, region in enumerate(row.regions):
                if not region.contact:
                    continue
                net = region.net
                x = plan.contact_x[(kind, position)]
                used = {lane for other, lane, left, right in wires if other == net and x in (left, right)}
                if not two_lanes:
                    contact = levels["inner_contact"]
                    spans = [levels["inner"]]
                else:
                    crossed = any(other != net and lane == "inner" and left < x < right
                                  for other, lane, left, right in wires)
                    inner = (net == OUTPUT and (x == output_x or not used)) or "inner" in used \
                        or (net == SUPPLY[kind] and not crossed)
                    contact = levels["inner_contact"] if inner else levels["outer_contact"]
                    spans = [(contact[0] - rules.metal_endcap, contact[1] + rules.metal_endcap)]
                    spans += [levels[lane] for lane in used]
                if net == SUPPLY[kind]:
                    spans.append((-template.RAIL_WIDTH // 2, contact[1]) if kind == "n" else (contact[0], template.HEIGHT))
                span_bottom = min(span[0] for span in spans)
                span_top = max(span[1] for span in spans)
                self.box("metal", x - half, span_bottom, x + half, span_top, net)
                self.contact(x, contact[0])

    def check(self):
        """Grid, spacing, shorts and opens of Metal1 nets, spacing of gate poly and uncontacted regions, before the kit's deck sees them."""
        problems = []
        for kind, row in self.plan.rows.items():
            nets = row.nets
            for region in row.regions:
                series = nets.count(region.net) == 1 and region.left is not None and region.right is not None
                if not region.contact and (not series or region.net in (SUPPLY[kind], OUTPUT)):
                    problems.append(f"{kind.upper()}MOS region of {region.net} has no contact")
        for key, region in sorted(self.shapes.items()):
            for polygon in region.each():
                if any(point.x % GRID or point.y % GRID for point in polygon.each_point_hull()):
                    problems.append(f"{LAYERS[key]} has an edge off the {GRID} nm grid at {polygon}")
                    break
        for key, space, nets in (("Metal1", self.rules.metal_space, self.metal),
                                 ("GatPoly", self.rules.poly_space, self.poly)):
            names = sorted(nets)
            merged = {name: nets[name].merged() for name in names}
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    if not merged[first].interacting(merged[second]).is_empty():
                        problems.append(f"{key} of {first} touches {second}")
                    elif not merged[first].separation_check(merged[second], space).is_empty():
                        problems.append(f"{key} of {first} is closer than {space} nm to {second}")
            if key == "Metal1":
                for name in names:
                    pieces = merged[name].count()
                    if pieces > 1:
                        problems.append(f"Metal1 of {name} is in {pieces} pieces")
            union = db.Region()
            for name in names:
                union += merged[name]
            if not union.merged().space_check(space).is_empty():
                problems.append(f"{key} has a notch or gap under {space} nm")
        return problems

    def write(self, path, cell_name):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        for key, name in LAYERS.items():
            if key == "text":
                continue
            index = layout.layer(*gdsread.layer(name))
            cell.shapes(index).insert(self.shapes[key].merged())
        text_index = layout.layer(*gdsread.layer(LAYERS["text"]))
        for name, x, y in sorted(self.labels):
            cell.shapes(text_index).insert(db.Text(name, db.Trans(x, y)))
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(path), options)


def draw(plan: Plan) -> Drawing:
    drawing = Drawing(plan).draw()
    return drawing


def first_clean(candidates, limit: int = 5000):
    """The first plan whose drawing passes the self-check, within a fixed count."""
    tried = 0
    for plan in candidates:
        drawing = draw(plan)
        if not drawing.check():
            return drawing
        tried += 1
        if tried >= limit:
            break
    raise LayoutError(f"none of {tried} routed placements passes the spacing and grid self-check")
