# Residue stage layout

import argparse
import os

import klayout.db as db


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

# Layers of sky130A (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# Cut size and spacing in nm
CUTS = {
    "licon": (170, 170),
    "mcon": (170, 190),
    "via": (150, 170),
    "via2": (200, 200),
    "via3": (200, 200),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
PAD = {"li": 330, "met1": 330, "met2": 400, "met3": 500, "met4": 500}

# Device rules in nm
STRIP = 290        # contacted source or drain strip
ENDCAP = 130       # poly past the diffusion
BAR = 350          # poly bar that joins gates, with its contacts
BAR_GAP = 350      # diffusion edge to the poly bar
BUS_GAP = 400      # last bar to the first bus
BUS = 400          # met2 bus width
BUS_PITCH = 800
IMPLANT = 130      # select implant past the diffusion
LVT = 180          # lvtn past the gate
WELL = 180         # nwell past p diffusion and n tap
TAP = 290          # tap strip width

# MIM unit, 3.1 x 3.1 um of capm on a metal3 plate that encloses it by 0.14 um
UNIT = 3100
PLATE = UNIT // 2 + 140


def snap(value):
    return int(5 * round(value / 5))


class Drawing:
    """Shapes of one cell, merged per layer when committed."""

    def __init__(self, layout, name, cell=None):
        self.layout = layout
        self.cell = cell or (layout.create_cell(name) if name else None)
        self.regions = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.regions.setdefault(layer, db.Region()).insert(box)
        return box

    def cuts(self, layer, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred in it."""
        size, space = CUTS[layer]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 + space) // (size + space)))
        rows = max(1, int((y2 - y1 + space) // (size + space)))
        x0 = snap((x1 + x2) / 2 - ((columns - 1) * (size + space) + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((rows - 1) * (size + space) + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def cut(self, layer, x, y):
        """One cut centred on (x, y)."""
        self.cuts(layer, x, y, x, y)

    def via(self, x, y, lower, upper, width=None, height=None):
        """Stacked pads from lower to upper, centred on (x, y), with as many cuts as fit."""
        levels = METALS[METALS.index(lower): METALS.index(upper) + 1]
        for metal in levels:
            w, h = width or PAD[metal], height or PAD[metal]
            self.rect(metal, x - w // 2, y - h // 2, x + w // 2, y + h // 2)
        for metal, above in zip(levels, levels[1:]):
            w = (width or min(PAD[metal], PAD[above])) // 2 - 100
            h = (height or min(PAD[metal], PAD[above])) // 2 - 100
            self.cuts(CUT_ABOVE[metal], x - w, y - h, x + w, y + h)

    def hwire(self, layer, x1, x2, y, width):
        return self.rect(layer, x1, y - width // 2, x2, y + width // 2)

    def vwire(self, layer, x, y1, y2, width):
        return self.rect(layer, x - width // 2, y1, x + width // 2, y2)

    def subtract(self, layer, region):
        self.regions[layer] = self.regions.get(layer, db.Region()) - region

    def bbox(self):
        box = db.Box()
        for region in self.regions.values():
            box += region.bbox()
        return box

    def commit(self):
        for layer, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region.merged())
        return self.cell


class Row:
    """A row of gate fingers on one diffusion, lower left corner at (x, y).

    strips holds the net of each source or drain strip and gates the net of
    each gate. A gate of None is a dummy: it is tied to the strip outside it,
    whose net must equal the strip inside it. A gate of "poly" at an end is a
    dummy line over the field, with None for the strip outside it. The gates
    of a net join a poly bar on the side that bars names, and the strips of a
    net rise on met1 to a met2 bus, buses naming its side and its place
    counted from the row.
    """

    def __init__(self, drawing, x, y, width, length, strips, gates, kind, bars, buses,
                 lvt=False, dummy_side="bottom", strip=STRIP):
        assert len(strips) == len(gates) + 1
        self.drawing = d = drawing
        self.x, self.y, self.width, self.length = x, y, width, length
        self.strips, self.gates = strips, gates
        self.pitch = length + strip
        self.right = x + len(gates) * self.pitch + strip
        self.top = y + width
        self.strip_x = [x + i * self.pitch + strip // 2 for i in range(len(strips))]
        self.gate_x = [x + strip + i * self.pitch for i in range(len(gates))]

        # Diffusion and implants, which stop short of poly dummies
        x1 = x + (self.pitch if gates[0] == "poly" else 0)
        x2 = self.right - (self.pitch if gates[-1] == "poly" else 0)
        d.rect("diff", x1, y, x2, self.top)
        implant = "nsdm" if kind == "n" else "psdm"
        d.rect(implant, x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, self.top + IMPLANT)
        if kind == "p":
            d.rect("nwell", x1 - WELL, y - WELL, x2 + WELL, self.top + WELL)

        # Contacts up to met1 on every strip
        for sx in [sx for sx, net in zip(self.strip_x, strips) if net is not None]:
            d.rect("li", sx - 85, y - 100, sx + 85, self.top + 100)
            d.cuts("licon", sx - 85, y + 60, sx + 85, self.top - 60)
            d.cuts("mcon", sx - 85, y + 60, sx + 85, self.top - 60)
            d.rect("met1", sx - 130, y, sx + 130, self.top)

        # Bar levels
        self.npc = []

        def level(side):
            return self.top + BAR_GAP if side == "top" else y - BAR_GAP - BAR
        self.bars = {net: (level(side), level(side) + BAR) for net, side in bars.items()}
        self.bar_side = dict(bars)

        # Gates, each to its bar
        for i, (gx, net) in enumerate(zip(self.gate_x, gates)):
            low, high = y - ENDCAP, self.top + ENDCAP
            if net == "poly":
                shift = -100 if i == 0 else 100
                d.rect("poly", gx + shift, low, gx + length + shift, high)
                continue
            if net is None:
                bar = level(dummy_side)
            elif net in self.bars:
                bar = self.bars[net][0]
            else:
                bar = None
            if bar is not None:
                low, high = min(low, bar), max(high, bar + BAR)
            d.rect("poly", gx, low, gx + length, high)

        # Bars with contacts, widened to hold a contact on short gates
        self.bar_boxes = {}
        for net, (low, high) in self.bars.items():
            fingers = [gx for gx, g in zip(self.gate_x, gates) if g == net]
            x1, x2 = min(fingers), max(fingers) + length
            if x2 - x1 < 270:
                x1, x2 = x1 - (270 - (x2 - x1)) // 2, x1 - (270 - (x2 - x1)) // 2 + 270
            self.contact_bar(x1, low, x2, high)
            self.bar_boxes[net] = db.Box(snap(x1), low + 40, snap(x2), high - 40)

        # Tie each dummy to the strip outside it
        for i, net in enumerate(gates):
            if net is not None:
                continue
            assert strips[i] == strips[i + 1]
            outer = 0 if i == 0 else len(strips) - 1
            gx, sx = self.gate_x[i], self.strip_x[outer]
            low = level(dummy_side)
            self.contact_bar(gx, low, gx + length, low + BAR)
            d.rect("li", min(sx - 85, gx), low, max(sx + 85, gx + length), low + BAR)
            if dummy_side == "top":
                d.rect("li", sx - 85, self.top - 100, sx + 85, low + 100)
            else:
                d.rect("li", sx - 85, low + BAR - 100, sx + 85, y + 100)

        # Cover the bar contacts of each side with one npc shape
        for low in sorted({box[1] for box in self.npc}):
            boxes = [box for box in self.npc if box[1] == low]
            d.rect("npc", min(b[0] for b in boxes) - 100, low - 50, max(b[2] for b in boxes) + 100,
                   max(b[3] for b in boxes) + 50)

        if lvt:
            gates_box = db.Box(self.gate_x[0], y - ENDCAP, self.gate_x[-1] + length, self.top + ENDCAP)
            d.rect("lvtn", gates_box.left - LVT, gates_box.bottom - LVT, gates_box.right + LVT, gates_box.top + LVT)

        # Strips rise to their buses, beyond every bar on their side
        tops, bottoms = [self.top], [y]
        for side, (low, high) in [(bars[n], self.bars[n]) for n in bars]:
            (tops if side == "top" else bottoms).append(high if side == "top" else low)
        if None in gates:
            (tops if dummy_side == "top" else bottoms).append(
                level("top") + BAR if dummy_side == "top" else level("bottom"))
        self.buses = {}
        self.bus_side = {net: side for net, (side, _) in buses.items()}
        for net, (side, index) in buses.items():
            if side == "top":
                low = max(tops) + BUS_GAP + index * BUS_PITCH
            else:
                low = min(bottoms) - BUS_GAP - index * BUS_PITCH - BUS
            columns = [sx for sx, s in zip(self.strip_x, strips) if s == net]
            self.buses[net] = d.rect("met2", min(columns) - 130, low, max(columns) + 130, low + BUS)
            for sx in columns:
                if side == "top":
                    d.rect("met1", sx - 130, self.top - 200, sx + 130, low + BUS)
                else:
                    d.rect("met1", sx - 130, low, sx + 130, y + 200)
                d.rect("via", sx - 75, low + 125, sx + 75, low + 275)

    def contact_bar(self, x1, low, x2, high):
        d = self.drawing
        d.rect("poly", x1, low, x2, high)
        d.rect("li", x1, low, x2, high)
        d.cuts("licon", x1 + 50, low + 90, x2 - 50, high - 90)
        self.npc.append((x1, low, x2, high))

    def lift(self, net, gate):
        """Contact the bar of a net up to a metal beside a gate, clear of the risers."""
        low, high = self.bars[net]
        side = self.bar_side[net]
        crossing = [sx for sx, strip in zip(self.strip_x, self.strips)
                    if strip in self.bus_side and self.bus_side[strip] == side]
        gx = self.gate_x[gate] + self.length // 2
        left = max([sx + 130 for sx in crossing if sx < gx], default=gx - 10000) + 140
        right = min([sx - 130 for sx in crossing if sx > gx], default=gx + 10000) - 140
        assert right - left >= 330, f"no room to lift {net} at gate {gate}"
        x = snap(min(max(gx, left + 165), right - 165))
        y = (low + high) // 2
        self.drawing.rect("li", x - 200, low, x + 200, high)
        self.drawing.via(x, y, "li", "met2")
        return x, y


def lift_side(row, net, x):
    """Carry the bar of a net on li to x, beside the row, and contact it up there."""
    box = row.bar_boxes[net]
    low, high = row.bars[net]
    row.drawing.rect("li", min(x - 165, box.left), low, max(x + 165, box.right), high)
    row.drawing.via(x, (low + high) // 2, "li", "met2")
    return x, (low + high) // 2


def row_extent(**spec):
    """Box of a row drawn with its diffusion corner at the origin."""
    scratch = Drawing(None, None)
    Row(scratch, 0, 0, **spec)
    return scratch.bbox()


def mim_unit(drawing, x, y, columns=(-200, 200)):
    """One MIM unit centred on (x, y): capm and rows of via3 in the given columns."""
    half = UNIT // 2
    drawing.rect("capm", x - half, y - half, x + half, y + half)
    for dx in columns:
        for k in range(-3, 4):
            drawing.cut("via3", x + dx, y + k * 400)


def tap(drawing, x1, y1, x2, y2, kind, contacts=True):
    """Substrate (p) or well (n) tap strip, contacted up to met1."""
    d = drawing
    d.rect("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    d.rect(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if kind == "n":
        d.rect("nwell", x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)
    d.rect("li", x1, y1, x2, y2)
    d.rect("met1", x1, y1, x2, y2)
    if contacts:
        d.cuts("licon", x1 + 120, y1 + 60, x2 - 120, y2 - 60)
        d.cuts("mcon", x1 + 120, y1 + 60, x2 - 120, y2 - 60)


def ring(drawing, box, kind, width=TAP):
    """Tap ring just inside a box, contacted along each side."""
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    tap(drawing, x1, y1, x2, y1 + width, kind)
    tap(drawing, x1, y2 - width, x2, y2, kind)
    for x in (x1, x2 - width):
        tap(drawing, x, y1 + width, x + width, y2 - width, kind, contacts=False)
        drawing.cuts("licon", x + 60, y1 + width + 200, x + width - 60, y2 - width - 200)
        drawing.cuts("mcon", x + 60, y1 + width + 200, x + width - 60, y2 - width - 200)


def label(layout, cell, name, layer, box):
    """Pin shape and text of a port, on the port's own metal."""
    number, _ = layer
    cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(box)
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(
        db.Text(name, db.Trans(box.center().x, box.center().y)))


# ---------------------------------------------------------------------------
# OTA
# ---------------------------------------------------------------------------

# Finger pitch of the L = 1 rows
P1 = 1000 + STRIP

# Pitch and via3 columns of the CMFB's MIM units
MIM_PITCH = 4000
FULL = range(-1200, 1201, 400)


def paired(nets, rail):
    """Strips of a row of finger pairs, each pair around the drain of its net."""
    strips = [rail, rail]
    for net in nets:
        strips += [net, rail]
    return strips + [rail]


def cascode(source, drain, fingers):
    """Strips of a cascode row that starts on its source and ends on its drain."""
    strips = [None]
    for i in range(fingers + 1):
        strips.append(source if i % 2 == 0 else drain)
    return strips + [None]


def sink_strips():
    """Strips of the sinks, nine fingers each, interdigitated.

    Each side gets one end finger and four pairs, and pairs 1, 3, 5 and 7 of
    the eight go to side p, which puts both centroids within 0.12 of a finger
    pitch of the row's centre.
    """
    strips = ["sink_p", "sink_p"]
    for j in range(8):
        strips += ["vss", "sink_p" if j % 2 else "sink_n"]
    return strips + ["vss", "sink_n", "sink_n"]


class Core:
    """Input pair, tail, sources, cascodes and sinks, centred on x = 0."""

    def __init__(self, drawing, top):
        d = self.d = drawing

        # Place the PMOS sources interdigitated in pairs, ABBA by pair, with a
        # dummy tied to vdda at each end
        order = ["fold_p", "fold_n", "fold_n", "fold_p", "fold_p",
                 "fold_n", "fold_n", "fold_p", "fold_p", "fold_n"]
        strips = paired(order, "vdda")
        gates = [None] + ["vbp"] * 20 + [None]
        spec = dict(width=30000, length=1000, strips=strips, gates=gates, kind="p",
                    bars={"vbp": "bottom"}, buses={"vdda": ("top", 0), "fold_p": ("bottom", 0),
                                                   "fold_n": ("bottom", 1)}, dummy_side="top")
        extent = row_extent(**spec)
        x0 = -(len(gates) * P1 + STRIP) // 2
        self.sources = Row(d, x0, top - extent.top, **spec)

        # Place the PMOS cascodes under them, one row a side, mirrored, with
        # poly dummies at the ends, which load neither the outputs nor the
        # folding nodes
        strips = cascode("fold_p", "outp", 9)
        gates = ["poly"] + ["vbpc"] * 9 + ["poly"]
        spec = dict(width=24000, length=500, gates=gates, kind="p", bars={"vbpc": "bottom"},
                    dummy_side="top")
        extent = row_extent(strips=strips, buses={"fold_p": ("top", 0), "outp": ("bottom", 0)}, **spec)
        y = self.sources.buses["fold_n"].bottom - 1500 - extent.top
        length = len(gates) * 790 + STRIP
        self.pcas_p = Row(d, -4000 - length, y, strips=strips,
                          buses={"fold_p": ("top", 0), "outp": ("bottom", 0)}, **spec)
        strips = [{"fold_p": "fold_n", "outp": "outn", None: None}[s] for s in reversed(strips)]
        self.pcas_n = Row(d, 4000, y, strips=strips,
                          buses={"fold_n": ("top", 0), "outn": ("bottom", 0)}, **spec)
        self.pmos_bottom = y + extent.bottom

        # Place the input pair common-centroid, ABBA by finger pair, with a
        # dummy tied to the tail at each end
        strips = paired(["fold_n", "fold_p", "fold_p", "fold_n"], "tail")
        gates = [None, "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", None]
        spec = dict(width=24000, length=1000, strips=strips, gates=gates, kind="n", lvt=True,
                    bars={"inp": "bottom", "inn": "top"}, dummy_side="top",
                    buses={"fold_n": ("top", 0), "fold_p": ("top", 1), "tail": ("bottom", 0)})
        extent = row_extent(**spec)
        self.nmos_top = self.pmos_bottom - 3000
        x0 = -(len(gates) * P1 + STRIP) // 2
        self.pair = Row(d, x0, self.nmos_top - extent.top, **spec)

        # Place the tail under the pair, on the same tail bus, with dummies
        # tied to vss
        strips = paired(["tail"] * 6, "vss")
        gates = [None] + ["vbn"] * 12 + [None]
        spec = dict(width=4000, length=1000, strips=strips, gates=gates, kind="n",
                    bars={"vbn": "bottom"}, buses={"tail": ("top", 0), "vss": ("bottom", 0)})
        extent = row_extent(**spec)
        bus = row_extent(**dict(spec, buses={"tail": ("top", 0)}))
        x0 = -(len(gates) * P1 + STRIP) // 2
        self.tail = Row(d, x0, self.pair.buses["tail"].top - bus.top, **spec)

        # Place the NMOS cascodes beside the pair, mirrored, with poly dummies
        # at the ends
        strips = cascode("sink_p", "outp", 9)
        gates = ["poly"] + ["vbnc"] * 9 + ["poly"]
        spec = dict(width=10000, length=1000, gates=gates, kind="n", bars={"vbnc": "top"})
        extent = row_extent(strips=strips, buses={"outp": ("top", 0), "sink_p": ("bottom", 0)}, **spec)
        y = self.nmos_top - extent.top
        length = len(gates) * P1 + STRIP
        self.ncas_p = Row(d, self.pair.x - 2500 - length, y, strips=strips,
                          buses={"outp": ("top", 0), "sink_p": ("bottom", 0)}, **spec)
        strips = [{"sink_p": "sink_n", "outp": "outn", None: None}[s] for s in reversed(strips)]
        self.ncas_n = Row(d, self.pair.right + 2500, y, strips=strips,
                          buses={"outn": ("top", 0), "sink_n": ("bottom", 0)}, **spec)

        # Place the sinks interdigitated under the tail, with dummies tied to
        # the end strips
        strips = sink_strips()
        gates = [None] + ["cmfb"] * 18 + [None]
        spec = dict(width=4000, length=1000, strips=strips, gates=gates, kind="n",
                    bars={"cmfb": "top"}, buses={"sink_p": ("top", 0), "sink_n": ("top", 1),
                                                 "vss": ("bottom", 0)})
        extent = row_extent(**spec)
        low = min(self.tail.buses["vss"].bottom, self.ncas_p.buses["sink_p"].bottom)
        x0 = -(len(gates) * P1 + STRIP) // 2
        self.sinks = Row(d, x0, low - 1500 - extent.top, **spec)

        # Place the fold clamps at the ends of the sources
        spec = dict(width=1000, length=150, gates=["pd_b"], kind="p", bars={"pd_b": "bottom"})
        y = self.sources.buses["fold_p"].top + 2000
        self.clamp_p = Row(d, self.sources.x - 2500, y, strips=["fold_p", "vdda"],
                           buses={"vdda": ("top", 0), "fold_p": ("bottom", 0)}, **spec)
        self.clamp_n = Row(d, self.sources.right + 2500 - (STRIP * 2 + 150), y, strips=["vdda", "fold_n"],
                           buses={"vdda": ("top", 0), "fold_n": ("bottom", 0)}, **spec)

        self.route()

    def route(self):
        d = self.d

        def middle(box):
            return (box.bottom + box.top) // 2

        def riser(net, x, y1, y2):
            """met3 vertical of a net with cuts down to met2 at each end."""
            d.vwire("met3", x, min(y1, y2) - 250, max(y1, y2) + 250, 300)
            for y in (y1, y2):
                d.via(x, y, "met2", "met3")

        # Join the folding nodes
        s, pair = self.sources, self.pair
        riser("fold_p", -8500, middle(self.pcas_p.buses["fold_p"]), middle(s.buses["fold_p"]))
        riser("fold_n", 8500, middle(self.pcas_n.buses["fold_n"]), middle(s.buses["fold_n"]))
        riser("fold_p", -700, middle(pair.buses["fold_p"]), middle(s.buses["fold_p"]))
        riser("fold_n", 700, middle(pair.buses["fold_n"]), middle(s.buses["fold_n"]))
        for row, net, sign in ((self.clamp_p, "fold_p", -1), (self.clamp_n, "fold_n", 1)):
            bus = row.buses[net]
            x = (bus.left + bus.right) // 2
            riser(net, x, middle(bus), middle(s.buses[net]))
            d.hwire("met2", min(x, s.buses[net].left), max(x, s.buses[net].right), middle(s.buses[net]), BUS)

        # Join the outputs and the sink nodes
        riser("outp", -10200, middle(self.ncas_p.buses["outp"]), middle(self.pcas_p.buses["outp"]))
        riser("outn", 10200, middle(self.ncas_n.buses["outn"]), middle(self.pcas_n.buses["outn"]))
        riser("sink_p", -12400, middle(self.sinks.buses["sink_p"]), middle(self.ncas_p.buses["sink_p"]))
        riser("sink_n", 12400, middle(self.sinks.buses["sink_n"]), middle(self.ncas_n.buses["sink_n"]))

        # Join the tail's ground to the sinks' ground
        for x in (-3000, 3000):
            riser("vss", x, middle(self.tail.buses["vss"]), middle(self.sinks.buses["vss"]))

        # Bring the bias gates out to the sides
        def jog(net, row, gate, x):
            gx, y = row.lift(net, gate)
            d.hwire("met2", min(gx, x), max(gx, x), y, 400)
            return y

        self.ends = []
        self.ends.append(("vbp", -15200, jog("vbp", s, 1, -15200)))
        _, y = self.pcas_p.lift("vbpc", 1)
        xn, _ = self.pcas_n.lift("vbpc", 9)
        d.hwire("met2", -16000, xn, y, 400)
        self.ends.append(("vbpc", -16000, y))
        self.ends.append(("vbnc", -24800, jog("vbnc", self.ncas_p, 1, -24800)))
        self.ends.append(("vbnc", 24800, jog("vbnc", self.ncas_n, 9, 24800)))
        self.ends.append(("vbn", 15200, jog("vbn", self.tail, 12, 15200)))
        self.ends.append(("cmfb", 16000, jog("cmfb", self.sinks, 18, 16000)))

        # Bring the inputs out on the left, between grounded met3 shields
        self.ends.append(("inp", -8000, jog("inp", pair, 1, -8000)))
        self.ends.append(("inn", -7300, jog("inn", pair, 3, -7300)))
        self.shield_top = self.ends[-1][2] + 1500
        for x in (-6550, -8750):
            d.vwire("met3", x, self.sinks.buses["vss"].bottom - 2000, self.shield_top, 300)
            d.via(x, middle(self.sinks.buses["vss"]), "met2", "met3")

        # Bring the clamp gates out at the sides
        for row, sign in ((self.clamp_p, -1), (self.clamp_n, 1)):
            box = row.bar_boxes["pd_b"]
            x = sign * 17600
            d.rect("li", min(x, box.left), box.bottom, max(x, box.right), box.top)
            y = (box.bottom + box.top) // 2
            d.via(x, y, "li", "met4")
        d.hwire("met4", -17600, 17600, y, 500)
        d.via(17600, y, "met2", "met3")
        self.ends.append(("pd_b", 17600, y))

        # Tap beside the tall rows, so every diffusion lies within 15 um of a tap
        for x in (s.x - 400 - TAP, s.right + 400):
            tap(d, x, s.y, x + TAP, s.top, "n")
        for x in (pair.x - 400 - TAP, pair.right + 400):
            tap(d, x, pair.y, x + TAP, pair.top, "p")

        # Enclose the PMOS in one well with a vdda guard ring
        self.nring = db.Box(-18500, self.pmos_bottom - 800, 18500, s.buses["vdda"].top + 800)
        d.rect("nwell", self.nring.left - WELL, self.nring.bottom - WELL,
               self.nring.right + WELL, self.nring.top + WELL)
        ring(d, self.nring, "n")
        y = middle(s.buses["vdda"])
        d.hwire("met2", self.nring.left, self.nring.right, y, BUS)
        sides = {-1: self.nring.left + TAP // 2, 1: self.nring.right - TAP // 2}
        for x in sides.values():
            d.cut("via", x, y)
        for row, sign in ((self.clamp_p, -1), (self.clamp_n, 1)):
            bus = row.buses["vdda"]
            x = sides[sign]
            d.hwire("met2", min(x - 200, bus.left), max(x + 200, bus.right), middle(bus), BUS)
            d.cut("via", x, middle(bus))

        # Enclose the NMOS in a vss guard ring, which also parts it from the PMOS
        self.pring = db.Box(-26000, self.sinks.buses["vss"].bottom - 1000, 26000, self.nring.bottom - 600)
        ring(d, self.pring, "p")
        vss = self.sinks.buses["vss"]
        for x in (-11500, 11500):
            d.rect("met2", x - 400, self.pring.bottom, x + 400, vss.top)
            d.hwire("met2", min(x, vss.left), max(x, vss.right), middle(vss), BUS)
            d.cuts("via", x - 300, self.pring.bottom + 60, x + 300, self.pring.bottom + TAP - 60)
        self.ends.append(("outp", -10200, middle(self.ncas_p.buses["outp"])))
        self.ends.append(("outn", 10200, middle(self.ncas_n.buses["outn"])))
        y = self.nring.bottom + 2000
        d.via(self.nring.left + TAP // 2, y, "met1", "met2")
        d.hwire("met2", -19600, self.nring.left + TAP // 2, y, 400)
        self.ends.append(("vdda", -19600, y))


SLOT = 700         # pitch of the met3 drops beside the CMFB switches
N_STRIP = STRIP + 200   # n switch strips, which put their pitch on the p switches'


class Cmfb:
    """Switches and capacitors of the common-mode feedback, from x rightwards.

    Each slice holds an n switch row under a p switch row of the same strips,
    and every pin of a slice drops on met3 at a slot of its own beside the
    rows. ends collects the pins for the channel below.
    """

    def __init__(self, drawing, x, y_n, y_p):
        self.d = drawing
        self.x, self.y_n, self.y_p = x, y_n, y_p
        self.ends = []
        self.rows = []
        self.slots = {}
        self.cursor = x

        def tg(name, strips, wn, wp, gn, gp, bars_n="split"):
            """Slice of one transmission gate row pair."""
            if bars_n == "split":
                bn, bp = {gn[0]: "bottom", gn[1]: "top"}, {gp[0]: "bottom", gp[1]: "top"}
            else:
                bn, bp = {gn[0]: "bottom"}, {gp[0]: "bottom"}
            if len(strips) == 3:
                buses_n = {strips[0]: ("top", 0), strips[2]: ("top", 1), strips[1]: ("bottom", 0)}
                buses_p = {strips[0]: ("bottom", 0), strips[2]: ("bottom", 1), strips[1]: ("top", 0)}
            else:
                buses_n = {strips[0]: ("top", 0), strips[1]: ("bottom", 0)}
                buses_p = {strips[0]: ("bottom", 0), strips[1]: ("top", 0)}
            self.slice(name, strips, dict(width=wn, length=150, gates=gn, kind="n", bars=bn,
                                          buses=buses_n, lvt=True, strip=N_STRIP),
                       dict(width=wp, length=350, gates=gp, kind="p", bars=bp, buses=buses_p, lvt=True))

        tg("top_p", ["vcm", "top_p", "outp"], 420, 420, ["cm1", "cm2"], ["cm1_b", "cm2_b"])
        tg("bottom_p", ["vbn", "bottom_p", "cmfb"], 420, 420, ["cm1", "cm2"], ["cm1_b", "cm2_b"])
        tg("reset", ["outp", "vcm", "outn"], 20000, 20000, ["cmfb_reset"] * 2, ["cmfb_reset_b"] * 2,
           bars_n="one")
        tg("reset_c", ["cmfb", "vbn"], 2000, 2000, ["cmfb_reset"], ["cmfb_reset_b"], bars_n="one")
        self.slice("clamp", ["cmfb", "vss"], dict(width=1000, length=150, gates=["pd"], kind="n",
                                                  bars={"pd": "bottom"}, strip=N_STRIP,
                                                  buses={"cmfb": ("top", 0), "vss": ("bottom", 0)}), None)
        tg("bottom_n", ["cmfb", "bottom_n", "vbn"], 420, 420, ["cm2", "cm1"], ["cm2_b", "cm1_b"])
        tg("top_n", ["outn", "top_n", "vcm"], 420, 420, ["cm2", "cm1"], ["cm2_b", "cm1_b"])
        self.right = self.cursor

    def slice(self, name, strips, n_spec, p_spec):
        """Place one slice at the cursor and give each of its nets a slot."""
        d = self.d
        x = self.cursor
        pins = []
        nets = list(dict.fromkeys(strips))
        gates = list(dict.fromkeys([g for g in n_spec["gates"]] + ([g for g in p_spec["gates"]] if p_spec else [])))
        slots = {}
        for i, net in enumerate(nets + gates):
            slots[net] = x + i * SLOT
        rows_x = x + len(nets + gates) * SLOT + 300
        n_row = Row(d, rows_x - (N_STRIP - STRIP) // 2, self.y_n, strips=strips, **n_spec)
        rows = [n_row]
        if p_spec:
            rows.append(Row(d, rows_x, self.y_p, strips=strips, **p_spec))
        right = max(row.right for row in rows)
        for row in rows:
            for net, bus in row.buses.items():
                y = (bus.bottom + bus.top) // 2
                d.hwire("met2", slots[net] - 200, bus.right, y, BUS)
                pins.append((net, slots[net], y))
            for net in row.bars:
                pins.append((net,) + lift_side(row, net, slots[net]))
        self.rows.append((name, rows, slots))
        self.slots[name] = slots
        self.ends += pins
        self.cursor = right + 1000

    def finish(self, ring_bottom):
        """Wells, guard rings, capacitors and the capacitors' drops."""
        d = self.d
        n_rows = [row for _, pair, _ in self.rows for row in pair[:1]]
        p_rows = [row for _, pair, _ in self.rows for row in pair[1:]]
        left, right = self.x - 1200, self.right

        # Guard the n switches with a vss ring and the p switches with a vdda ring
        n_top = max(max(r.buses[n].top for n in r.buses) for r in n_rows)
        n_top = max(n_top, max(r.top for r in n_rows))
        p_bottom = min(min(r.buses[n].bottom for n in r.buses) for r in p_rows)
        self.pring = db.Box(left, ring_bottom, right, n_top + 1000)
        ring(d, self.pring, "p")
        p_top = max(max(r.buses[n].top for n in r.buses) for r in p_rows)
        self.nring = db.Box(left, p_bottom - 1000, right, p_top + 1000)
        assert self.nring.bottom - WELL - 600 > self.pring.top, "switch rings overlap"
        d.rect("nwell", self.nring.left - WELL, self.nring.bottom - WELL,
               self.nring.right + WELL, self.nring.top + WELL)
        ring(d, self.nring, "n")

        # Tap beside the tall reset switches, so they lie within 15 um of a tap
        for _, pair, _ in self.rows:
            if pair[0].width > 10000:
                for row, kind in zip(pair, "pn"):
                    for x in (row.x - 600 - TAP, row.right + 600):
                        tap(d, x, row.y, x + TAP, row.top, kind)

        # Join the pins that share a slot
        columns = {}
        for net, x, y in self.ends:
            columns.setdefault((net, x), []).append(y)
        for (net, x), ys in columns.items():
            for y in ys:
                d.via(x, y, "met2", "met3")
            if len(ys) > 1:
                d.vwire("met3", x, min(ys), max(ys), 300)

        self.mim_bottom = self.nring.top + 2500
        self.capacitors()

    def pin(self, net, slice_name):
        """Topmost pin of a net in a slice, as (x, y)."""
        x = self.slots[slice_name][net]
        return x, max(y for n, px, y in self.ends if n == net and px == x)

    def capacitors(self):
        d = self.d
        half = UNIT // 2
        row_y = self.mim_bottom + 1500 + PLATE

        def drop(net, slice_name, y):
            """Carry a slot's met3 up from its topmost pin to y."""
            x, low = self.pin(net, slice_name)
            d.vwire("met3", x, low, y, 300)
            return x

        # Place the sense capacitors common-centroid: outp, outn, outn, outp
        # by column, two units each, on one cmfb bottom plate
        space = 1600
        left = self.slots["bottom_p"]["bottom_p"] + space
        right = self.slots["bottom_n"]["bottom_n"] - space
        width = 3 * MIM_PITCH + 2 * PLATE
        assert right - left >= width, f"sense capacitors need {width - (right - left)} nm more"
        columns = [(left + right - width) // 2 + PLATE + k * MIM_PITCH for k in range(4)]
        rows = [row_y, row_y + MIM_PITCH]
        for cx in columns:
            for cy in rows:
                mim_unit(d, cx, cy, FULL)
            d.rect("met4", cx - half, rows[0] - half, cx + half, rows[1] + half)
        d.rect("met4", columns[1], rows[0] - half, columns[2], rows[1] + half)
        sense = d.rect("met3", columns[0] - PLATE, rows[0] - PLATE, columns[3] + PLATE, rows[1] + PLATE)

        # Join the outp columns over the block and bring both nets down
        strap = rows[1] + half + 800
        d.rect("met4", columns[0] - half, rows[1], columns[0] + half, strap + 250)
        d.rect("met4", columns[3] - half, rows[1], columns[3] + half, strap + 250)
        d.hwire("met4", columns[0] - half, columns[3] + half, strap, 500)
        self.top = strap + 250
        below = sense.bottom - 1700
        x = drop("outp", "reset", below)
        d.rect("met4", x - 250, below - 250, columns[0] - half + 500, rows[0])
        d.via(x, below, "met3", "met4")
        x = drop("outn", "reset", below - 900)
        d.rect("met4", x - 250, below - 900 - 250, columns[1] + half, below - 900 + 250)
        d.rect("met4", columns[1] - half, below - 900 - 250, columns[1] + half, rows[0])
        d.via(x, below - 900, "met3", "met4")
        drop("cmfb", "reset_c", sense.bottom)

        # Place each side's refresh capacitors, two units on their own bottom plate
        for side in "pn":
            top_x = self.slots["top_" + side]["top_" + side]
            bottom_x = self.slots["bottom_" + side]["bottom_" + side]
            sign = 1 if bottom_x > top_x else -1
            centres = [bottom_x - sign * (PLATE + k * MIM_PITCH) for k in (0, 1)]
            for cx in centres:
                mim_unit(d, cx, row_y, FULL)
            d.rect("met4", min(centres) - half, row_y - half, max(centres) + half, row_y + half)
            d.rect("met3", min(centres) - PLATE, row_y - PLATE, max(centres) + PLATE, row_y + PLATE)
            drop("bottom_" + side, "bottom_" + side, row_y)
            x = drop("top_" + side, "top_" + side, row_y - PLATE - 1700)
            far = centres[1]
            d.rect("met4", min(x, far) - 250, row_y - PLATE - 1700 - 250, max(x, far) + 250, row_y - PLATE - 1700 + 250)
            d.rect("met4", far - 250, row_y - PLATE - 1700, far + 250, row_y)
            d.via(x, row_y - PLATE - 1700, "met3", "met4")


def channel(drawing, ends, tracks, ports, top):
    """Join the ends of each net on met2 tracks and bring the ports down.

    ends lists (net, x, y) on met2. A met3 vertical drops from each end to its
    net's track, and for the end at the port's x on to the bottom edge.
    Returns the bottom edge and the port boxes.
    """
    d = drawing
    level = {net: top - 400 - k * 800 for k, net in enumerate(tracks)}
    bottom = top - 400 - len(tracks) * 800 - 1500
    spans, boxes = {}, {}
    for net, x, y in ends:
        port = ports.get(net) == x
        if net not in level and not port:
            continue
        low = bottom if port else level[net]
        d.vwire("met3", x, low, y + 250, 300)
        d.via(x, y, "met2", "met3")
        if net in level:
            d.via(x, level[net], "met2", "met3")
            spans.setdefault(net, []).append(x)
        if port:
            boxes[net] = (LAYERS["met3"], db.Box(x - 150, bottom, x + 150, bottom + 1000))
    for net, xs in spans.items():
        d.hwire("met2", min(xs) - 200, max(xs) + 200, level[net], 400)
    missing = set(ports) - set(boxes)
    assert not missing, f"no end at the port of {missing}"
    return bottom, boxes


def draw_ota(layout):
    d = Drawing(layout, "ota")
    core = Core(d, 100000)

    # Place the CMFB right of the core, its n switches level with the sinks
    y_n = core.pring.bottom + 3000
    cmfb = Cmfb(d, core.pring.right + 2500, y_n, y_n + 27000)
    cmfb.finish(core.pring.bottom)

    # Tie the CMFB clamp's source to the switches' vss ring
    x, y = cmfb.pin("vss", "clamp")
    d.vwire("met3", x, cmfb.pring.bottom + TAP // 2, y, 300)
    d.via(x, y, "met2", "met3")
    d.via(x, cmfb.pring.bottom + TAP // 2, "met1", "met3")

    # Feed the CMFB's vdda ring from the channel
    x = cmfb.nring.left + TAP // 2
    d.via(x, cmfb.nring.bottom + 1500, "met1", "met2")
    ends = core.ends + cmfb.ends + [("vdda", x, cmfb.nring.bottom + 1500)]

    # Join every net that leaves a block in the channel and bring the ports down
    tracks = ["vdda", "vbnc", "outp", "outn", "cmfb", "vbn", "vcm", "cm1", "cm2", "cm1_b", "cm2_b",
              "cmfb_reset", "cmfb_reset_b"]
    slots = cmfb.slots
    ports = {"inp": -8000, "inn": -7300, "outp": -10200, "outn": 10200, "vbp": -15200,
             "vbpc": -16000, "vbnc": -24800, "vbn": 15200, "pd_b": 17600,
             "vdda": -19600, "vcm": slots["top_p"]["vcm"], "pd": slots["clamp"]["pd"],
             "cm1": slots["top_p"]["cm1"], "cm2": slots["top_p"]["cm2"],
             "cm1_b": slots["top_p"]["cm1_b"], "cm2_b": slots["top_p"]["cm2_b"],
             "cmfb_reset": slots["reset"]["cmfb_reset"], "cmfb_reset_b": slots["reset"]["cmfb_reset_b"]}
    bottom, boxes = channel(d, ends, tracks, ports, min(core.pring.bottom, cmfb.pring.bottom) - 1000)

    # Guard the whole OTA with a vss ring and tie the inner vss rings to it
    outer = db.Box(-28000, bottom - 1500, cmfb.pring.right + 1500, max(core.nring.top, cmfb.top) + 1500)
    ring(d, outer, "p")
    for inner, x in ((core.pring, outer.left + TAP // 2), (cmfb.pring, outer.right - TAP // 2)):
        edge = inner.left + TAP // 2 if x < 0 else inner.right - TAP // 2
        y = inner.bottom + TAP // 2
        d.via(x, y, "met1", "met2")
        d.via(edge, y, "met1", "met2")
        d.hwire("met2", min(x, edge), max(x, edge), y, 400)

    # Label vss on met4 at the top edge, where the array's ground comes down
    d.via(0, outer.top - 250, "met1", "met4", width=2000, height=500)
    boxes["vss"] = (LAYERS["met4"], db.Box(-1000, outer.top - 500, 1000, outer.top))
    cell = d.commit()
    return cell, boxes


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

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
GROUND_STRIP = 1200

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


def draw_array(layout):
    plan = plan_array()
    drawing = Drawing(layout, "capacitor_array")
    ring_x = RING_COLUMN * PITCH_X
    ring_y = RING_ROW * PITCH_Y
    left, right = -ring_x - PLATE, ring_x + PLATE
    edge = ring_y + UNIT // 2

    # Draw the active units and their bottom-plate tabs
    tabs = {}
    for (column, row), (_, bottom) in plan.items():
        x, y = column * PITCH_X, row * PITCH_Y
        mim_unit(drawing, x, y)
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
            x, y = column * PITCH_X, row * PITCH_Y
            if abs(row) == RING_ROW and column in {c for cs in COLUMNS.values() for c in cs}:
                # Tie a ring dummy's top plate sideways, because a live strap crosses its centre
                mim_unit(drawing, x, y, (-1050, 1050))
                for sign in (-1, 1):
                    drawing.rect("met4", x + sign * 885, y - 1400, x + sign * (PITCH_X // 2 + 250), y + 1400)
            else:
                mim_unit(drawing, x, y)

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
        drawing.rect("met2", x - GROUND_STRIP, -reach, x + GROUND_STRIP, reach)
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


def count_shapes(cell, *layers):
    """Merged shapes where the given layers overlap, in a cell and its children."""
    layout = cell.layout()
    region = None
    for name in layers:
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        region = shapes if region is None else region & shapes
    return region.merged().count()


def draw_stage(layout):
    array, ports = draw_array(layout)
    ota, ota_ports = draw_ota(layout)
    top = layout.create_cell("residue_stage")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))

    # Place the OTA under the array, centred on x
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
    drawing.via(pad.center().x, pad.center().y, name, "met4", pad.width(), pad.height())
    drawing.commit()


def main():
    parser = argparse.ArgumentParser(description="Draw the residue stage")
    parser.add_argument("output", nargs="?", default="build/layout/residue_stage.gds")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top, ports = draw_stage(layout)

    # Report what was drawn
    ota, array = layout.cell("ota"), layout.cell("capacitor_array")
    print(f"layout: ota has {count_shapes(ota, 'poly', 'diff')} gate fingers "
          f"and {count_shapes(ota, 'capm')} MIM units")
    plan = plan_array()
    print(f"layout: {len(plan)} units in {len(COLUMNS)} top plates, "
          f"{count_shapes(array, 'capm') - len(plan)} dummies, {count_shapes(array, 'capm')} MIM units in all")
    for name, (x, y, count) in centroids(plan).items():
        print(f"layout: {name} {count} units, centroid ({x:+.3f}, {y:+.3f}) um")
    box = top.dbbox()
    print(f"layout: {top.name} is {box.width():.2f} x {box.height():.2f} um, {len(ports)} ports labelled")

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    layout.write(arguments.output)
    print(f"layout: wrote {arguments.output}")


if __name__ == "__main__":
    main()
