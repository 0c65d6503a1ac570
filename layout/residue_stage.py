# Residue stage layout

import argparse
import importlib.util
import os

import klayout.db as db


# ---------------------------------------------------------------------------
# Shared primitives
# ---------------------------------------------------------------------------

# Layers of sky130A (GDS layer, datatype)
LAYERS = {
    "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
    "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "capm": (89, 44),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# Cut sizes and spacings in nm
CUTS = {"via": (150, 170), "via2": (200, 200), "via3": (200, 200)}


class Drawing:
    """Shapes of one cell, merged per layer when committed."""

    def __init__(self, layout, name, cell=None):
        self.layout = layout
        self.cell = cell or layout.create_cell(name)
        self.regions = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.regions.setdefault(layer, db.Region()).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, x, y):
        """One square cut centred on (x, y)."""
        half = CUTS[layer][0] // 2
        x, y = 5 * round(x / 5), 5 * round(y / 5)
        self.rect(layer, x - half, y - half, x + half, y + half)

    def cuts(self, layer, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred in it."""
        size, space = CUTS[layer]
        columns = max(1, (abs(x2 - x1) + space) // (size + space))
        rows = max(1, (abs(y2 - y1) + space) // (size + space))
        x0 = (x1 + x2) // 2 - ((columns - 1) * (size + space)) // 2
        y0 = (y1 + y2) // 2 - ((rows - 1) * (size + space)) // 2
        for i in range(columns):
            for j in range(rows):
                self.cut(layer, x0 + i * (size + space), y0 + j * (size + space))

    def stack(self, lower, upper, box):
        """Metal on every level from lower to upper, joined by cuts, over box."""
        metals = ["met1", "met2", "met3", "met4"]
        levels = metals[metals.index(lower): metals.index(upper) + 1]
        for metal in levels:
            self.rect(metal, box.left, box.bottom, box.right, box.top)
        for metal in levels[1:]:
            via = {"met2": "via", "met3": "via2", "met4": "via3"}[metal]
            self.cuts(via, box.left + 100, box.bottom + 100, box.right - 100, box.top - 100)

    def subtract(self, layer, region):
        self.regions[layer] = self.regions.get(layer, db.Region()) - region

    def commit(self):
        for layer, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region.merged())
        return self.cell


def label(layout, cell, name, layer, box):
    """Pin shape and text of a port, on the port's own metal."""
    number, _ = layer
    cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(box)
    text = db.Text(name, db.Trans(box.center().x, box.center().y))
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(text)


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

# MIM unit, 3.1 x 3.1 um of capm on a metal3 plate that encloses it by 0.14 um
UNIT = 3100
PLATE = 1690

# Set the pitch by the kit's MIM rules alone. Across, a bottom-plate tab sits
# between the units and must stay 1.34 um from the neighbour's capm (Magic's
# capm.11). Along a column, bottom plates must be 1.2 um apart and 1.34 um
# from the neighbour's capm.
PITCH_X = 4850
PITCH_Y = 4600

# Tab of a bottom plate, with its via2 onto a met2 track, measured from the
# unit's centre. The via2 keeps 0.14 um from capm (capm.8 in Magic, after its
# 0.04 um growth).
TAB_INNER = 1550 + 140
TAB_OUTER = 1550 + 405
TAB_VIA = TAB_INNER + 100
TRACK = 185

# Top-plate strap and the grounded met2 strip under it
STRAP = 400
STRIP = 1200

# Ring of dummies at column +-7 and row +-5; column 0 is a line of inner dummies
RING_COLUMN = 7
RING_ROW = 5

# Columns of each top plate, interleaved across the array. Every top plate takes
# three whole columns whose positions sum to zero, so each is centred on the
# array. Because 27 is odd, the centre column can belong to none of them and
# holds dummies.
COLUMNS = {
    "top_a_p": (-6, 2, 4),
    "top_a_n": (-3, -2, 5),
    "top_b_p": (-4, 1, 3),
    "top_b_n": (-5, -1, 6),
}

# Cs units per column, in the order above. Both the Cs and the Cf units of a top
# plate then have their centroid on the centre column (common centroid).
CS_COUNTS = {
    "top_a_p": (4, 6, 3),
    "top_a_n": (2, 7, 4),
    "top_b_p": (5, 2, 6),
    "top_b_n": (2, 8, 3),
}

# Distances outward from the ring's outer capm edge, in each band. The top-plate
# buses are 0.6 um wide and keep 0.6 um from their shields, which took 4 fF off
# each top plate's extracted capacitance against 1 um buses at 0.3 um.
BAND = {
    "strip_via": (300, 500),
    "dip_island": (1400, 1900),
    "ground_1": (2300, 2800),
    "inner_bus": (3400, 4000),
    "ground_2": (4600, 5100),
    "outer_bus": (5700, 6300),
    "rise_island": (5750, 6250),
    "ground_3": (6900, 7400),
    "bottom_bus": 7800,
}
BOTTOM_BUS = 600
BOTTOM_BUS_SPACE = 300
HOLE = 400


def cs_rows(count):
    """Rows of a column's Cs units, mirrored about row 0 and interleaved with Cf."""
    rows = [0] if count % 2 else []
    order = (2, 4, 1, 3) if count % 2 else (1, 3, 2, 4)
    for magnitude in order[: count // 2]:
        rows += [-magnitude, magnitude]
    return sorted(rows)


def plan_array():
    """Group of every unit: {(column, row): (top plate, bottom plate)}."""
    plan = {}
    for top, columns in COLUMNS.items():
        bank_side = top[len("top_"):]
        for column, count in zip(columns, CS_COUNTS[top]):
            chosen = cs_rows(count)
            for row in range(-RING_ROW + 1, RING_ROW):
                kind = "cs" if row in chosen else "cf"
                plan[(column, row)] = (top, f"{kind}_{bank_side}")
    return plan


def centroids(plan):
    """Centroid of each bottom-plate group in um, and its unit count."""
    groups = {}
    for (column, row), (_, bottom) in plan.items():
        groups.setdefault(bottom, []).append((column * PITCH_X, row * PITCH_Y))
    return {name: (sum(x for x, _ in units) / len(units) / 1000,
                   sum(y for _, y in units) / len(units) / 1000, len(units))
            for name, units in sorted(groups.items())}


def draw_unit(drawing, x, y, vias="centre"):
    """One MIM unit: capm and its via3 to the top plate's metal4."""
    half = UNIT // 2
    drawing.rect("capm", x - half, y - half, x + half, y + half)
    columns = (-200, 200) if vias == "centre" else (-1050, 1050)
    for dx in columns:
        for k in range(-3, 4):
            drawing.cut("via3", x + dx, y + k * 400)
    if vias == "sides":
        # Tie a ring dummy's top plate sideways, because a live strap crosses its centre
        for sign in (-1, 1):
            drawing.rect("met4", x + sign * 885, y - 1400, x + sign * (PITCH_X // 2 + 250), y + 1400)


def draw_array(layout):
    plan = plan_array()
    drawing = Drawing(layout, "capacitor_array")
    ring_x = RING_COLUMN * PITCH_X
    ring_y = RING_ROW * PITCH_Y
    left, right = -ring_x - PLATE, ring_x + PLATE
    edge = ring_y + UNIT // 2

    # Draw the active units and their bottom-plate tabs
    tabs = {}
    for (column, row), (top, bottom) in plan.items():
        x, y = column * PITCH_X, row * PITCH_Y
        draw_unit(drawing, x, y)
        drawing.rect("met3", x - PLATE, y - PLATE, x + PLATE, y + PLATE)
        sign = -1 if bottom.startswith("cs") else 1
        drawing.rect("met3", x + sign * TAB_INNER, y - 165, x + sign * TAB_OUTER, y + 165)
        drawing.cut("via2", x + sign * TAB_VIA, y)
        tabs.setdefault((column, bottom), []).append(y)

    # Tie both plates of the dummy ring and the centre column to vss. The ring
    # gives every active unit the same neighbours, and the centre column keeps
    # the groups symmetric about it.
    for column in range(-RING_COLUMN, RING_COLUMN + 1):
        for row in range(-RING_ROW, RING_ROW + 1):
            if (column, row) in plan:
                continue
            live = abs(row) == RING_ROW and column in {c for cs in COLUMNS.values() for c in cs}
            draw_unit(drawing, column * PITCH_X, row * PITCH_Y, "sides" if live else "centre")

    # Join the dummy bottom plates in one met3 frame
    for row in (-RING_ROW, RING_ROW):
        drawing.rect("met3", left, row * PITCH_Y - PLATE, right, row * PITCH_Y + PLATE)
    for column in (-RING_COLUMN, 0, RING_COLUMN):
        drawing.rect("met3", column * PITCH_X - PLATE, -ring_y, column * PITCH_X + PLATE, ring_y)

    # Shield every top-plate strap with grounded met4 between the columns
    ground_1 = BAND["ground_1"]
    for column in range(-RING_COLUMN, RING_COLUMN):
        x = column * PITCH_X + PITCH_X // 2
        drawing.rect("met4", x - 250, -edge - ground_1[1], x + 250, edge + ground_1[1])

    # Ground the straps over the dummy columns
    for column in (-RING_COLUMN, 0, RING_COLUMN):
        x = column * PITCH_X
        drawing.rect("met4", x - STRAP, -edge - ground_1[1], x + STRAP, edge + ground_1[1])

    ports = {}
    for bank, direction in (("a", 1), ("b", -1)):
        ports.update(draw_band(drawing, plan, tabs, bank, direction, edge, left, right))
    # Label vss on the outer shield of bank B, which faces the OTA
    ports["vss"] = ports.pop("vss_b")
    ports.pop("vss_a")

    # Shield the straps from below with grounded met2 under every column. It
    # stops short of the dips, where its side lines go on.
    via_d = sum(BAND["strip_via"]) // 2
    reach = edge + BAND["dip_island"][0] - HOLE
    for column in range(-RING_COLUMN, RING_COLUMN + 1):
        x = column * PITCH_X
        drawing.rect("met2", x - STRIP, -reach, x + STRIP, reach)
        for sign in (-1, 1):
            for y in (edge + via_d, -edge - via_d):
                drawing.cut("via2", x + sign * 600, y)

    cell = drawing.commit()
    return cell, ports


def draw_band(drawing, plan, tabs, bank, direction, edge, left, right):
    """Top-plate buses and bottom-plate buses of one bank, outside one edge."""

    def box(layer, x1, x2, d1, d2):
        drawing.rect(layer, x1, direction * (edge + d1), x2, direction * (edge + d2))

    def cut(layer, x, d):
        drawing.cut(layer, x, direction * (edge + d))

    inner, outer = f"top_{bank}_p", f"top_{bank}_n"
    ports = {}

    # Shield the buses from below with grounded met3, joined to the dummy frame
    holes, islands = db.Region(), []
    box("met3", left, right, -PLATE + 140, BAND["ground_3"][1])

    # Shield the buses beside with grounded met4, leaving gaps for the inner straps
    for name in ("ground_2", "ground_3"):
        box("met4", left, right, *BAND[name])
    gaps = sorted(column * PITCH_X for column in COLUMNS[inner])
    start = left
    for x in gaps + [right + 700]:
        box("met4", start, x - 700, *BAND["ground_1"])
        start = x + 700
    for column in range(-RING_COLUMN, RING_COLUMN):
        x = column * PITCH_X + PITCH_X // 2
        for name in ("ground_1", "ground_2", "ground_3"):
            d1, d2 = BAND[name]
            cut("via3", x, (d1 + d2) // 2)

    def strap(column, d):
        """Top-plate strap over a whole column, out to distance d in the band."""
        rows = [row for (c, row) in plan if c == column]
        far = min(rows) if direction > 0 else max(rows)
        x = column * PITCH_X
        drawing.rect("met4", x - STRAP, far * PITCH_Y - direction * (UNIT // 2),
                     x + STRAP, direction * (edge + d))

    # Reach the inner bus with its straps on met4
    box("met4", left, right, *BAND["inner_bus"])
    for column in COLUMNS[inner]:
        strap(column, BAND["inner_bus"][1])

    # Reach the outer bus with straps that pass under the inner bus on met2,
    # between grounded met1, met2 and met3 (shielded crossing)
    box("met4", left, right, *BAND["outer_bus"])
    for column in COLUMNS[outer]:
        strap(column, BAND["dip_island"][1])
        x = column * PITCH_X
        for island in ("dip_island", "rise_island"):
            d1, d2 = BAND[island]
            islands.append((x, d1, d2))
            holes.insert(db.Box(x - 250 - HOLE, direction * (edge + d1 - HOLE),
                                x + 250 + HOLE, direction * (edge + d2 + HOLE)))
            cut("via3", x, (d1 + d2) // 2)
            cut("via2", x, (d1 + d2) // 2)
        box("met2", x - 250, x + 250, BAND["dip_island"][0], BAND["rise_island"][1])
        for sign in (-1, 1):
            box("met2", x + sign * 600, x + sign * 900, 0, BAND["outer_bus"][1])
            for d in range(1500, BAND["outer_bus"][1], 1000):
                cut("via", x + sign * 750, d)
        box("met1", x - 900, x + 900, 1200, BAND["outer_bus"][1])
    drawing.subtract("met3", holes)
    for x, d1, d2 in islands:
        box("met3", x - 250, x + 250, d1, d2)

    # Bring the bottom plates out on met3 buses beyond the shield
    names = [f"{kind}_{bank}_{side}" for side in "pn" for kind in ("cs", "cf")]
    for index, name in enumerate(names):
        d1 = BAND["bottom_bus"] + index * (BOTTOM_BUS + BOTTOM_BUS_SPACE)
        d2 = d1 + BOTTOM_BUS
        box("met3", left, right, d1, d2)
        end = (left, left + 1000) if name.endswith("_p") else (right - 1000, right)
        ports[name] = ("met3", end, (d1, d2))
        for (column, bottom), ys in tabs.items():
            if bottom != name:
                continue
            x = column * PITCH_X + (-1 if bottom.startswith("cs") else 1) * TAB_VIA
            far = min(ys) if direction > 0 else max(ys)
            drawing.rect("met2", x - TRACK, far - direction * TRACK,
                         x + TRACK, direction * (edge + (d1 + d2) // 2 + TRACK))
            cut("via2", x, (d1 + d2) // 2)

    # Put the ports at the ends of the buses
    ports[inner] = ("met4", (left, left + 1000), BAND["inner_bus"])
    ports[outer] = ("met4", (right - 1000, right), BAND["outer_bus"])
    ports[f"vss_{bank}"] = ("met4", (left, right), BAND["ground_3"])
    return {name: (LAYERS[layer], db.Box(x1, min(direction * (edge + d1), direction * (edge + d2)),
                                         x2, max(direction * (edge + d1), direction * (edge + d2))))
            for name, (layer, (x1, x2), (d1, d2)) in ports.items()}


# ---------------------------------------------------------------------------
# Residue stage
# ---------------------------------------------------------------------------

# OTA ports under their names in the residue stage
OTA_NETS = {"inp": "sumn", "inn": "sump"}
GAP = 10000


def load_ota():
    """draw_ota from ota.py beside this script, or None while it is not there."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ota.py")
    if not os.path.exists(path):
        return None
    spec = importlib.util.spec_from_file_location("ota", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "draw_ota"):
        raise SystemExit("layout: layout/ota.py has no draw_ota(layout)")
    return module.draw_ota


def count_devices(cell):
    """Units of capm in a cell and its children, by shape."""
    layout = cell.layout()
    capm = layout.layer(*LAYERS["capm"])
    return db.Region(cell.begin_shapes_rec(capm)).merged().count()


def draw_stage(layout, draw_ota):
    array, array_ports = draw_array(layout)
    top = layout.create_cell("residue_stage")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    ports = dict(array_ports)

    # Place the OTA under the array, centred on x
    if draw_ota is not None:
        ota, ota_ports = draw_ota(layout)
        array_box, ota_box = array.bbox(), ota.bbox()
        shift = db.Trans(-ota_box.center().x, array_box.bottom - GAP - ota_box.top)
        top.insert(db.CellInstArray(ota.cell_index(), shift))
        for name, (layer, box) in ota_ports.items():
            name = OTA_NETS.get(name, name)
            if name == "vss":
                connect_ground(layout, top, ports["vss"], (layer, box.transformed(shift)))
                continue
            ports[name] = (layer, box.transformed(shift))

    for name, (layer, box) in ports.items():
        label(layout, top, name, layer, box)
    return top, ports


def connect_ground(layout, top, array_ground, ota_ground):
    """Join the array's vss to the OTA's, which taps the substrate."""
    drawing = Drawing(layout, None, top)
    (_, shield), (layer, target) = array_ground, ota_ground
    name = next(key for key, value in LAYERS.items() if value == layer)

    # Drop from the array's outer shield straight down onto the OTA's ground,
    # then through a via stack to its layer
    x = min(max(target.center().x, shield.left + 1000), shield.right - 1000)
    pad = db.Box(target.center().x - 500, target.center().y - 500,
                 target.center().x + 500, target.center().y + 500)
    drawing.rect("met4", x - 500, pad.bottom, x + 500, shield.top)
    drawing.rect("met4", min(x, pad.left), pad.bottom, max(x, pad.right), pad.top)
    drawing.stack(name, "met4", pad)
    drawing.commit()


def main():
    parser = argparse.ArgumentParser(description="Draw the residue stage")
    parser.add_argument("output", nargs="?", default="build/layout/residue_stage.gds")
    parser.add_argument("--cell", choices=("residue_stage", "capacitor_array"), default="residue_stage")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001

    if arguments.cell == "capacitor_array":
        top, ports = draw_array(layout)
        for name, (layer, box) in ports.items():
            label(layout, top, name, layer, box)
    else:
        draw_ota = load_ota()
        if draw_ota is None:
            print("layout: layout/ota.py is not there yet, so the stage holds the array alone")
        top, ports = draw_stage(layout, draw_ota)

    # Report what was drawn
    plan = plan_array()
    print(f"layout: {len(plan)} units in {len(COLUMNS)} top plates, "
          f"{count_devices(top) - len(plan)} dummies, {count_devices(top)} MIM units in all")
    for name, (x, y, count) in centroids(plan).items():
        print(f"layout: {name} {count} units, centroid ({x:+.3f}, {y:+.3f}) um")
    box = top.dbbox()
    print(f"layout: {top.name} is {box.width():.2f} x {box.height():.2f} um, {len(ports)} ports labelled")

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    layout.write(arguments.output)
    print(f"layout: wrote {arguments.output}")


if __name__ == "__main__":
    main()
