"""SKY130 devices and contacts drawn straight into klayout.db cells. Coordinates are integer nm."""

import dataclasses
import math

import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
NSDM, PSDM, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (89, 44)
LAYERS = {"poly": POLY, "li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
LABELS = {name: (number, 5) for name, (number, _) in LAYERS.items()}
CONDUCTORS = ["li", "met1", "met2", "met3", "met4"]


@dataclasses.dataclass(frozen=True)
class Cut:
    layer: tuple
    size: int
    space: int
    below: tuple  # enclosure by the lower conductor: (all round, at the two ends of one direction)
    above: tuple


CUTS = {
    "li": Cut((67, 44), 170, 190, (0, 0), (30, 60)),
    "met1": Cut((68, 44), 150, 170, (55, 85), (55, 85)),
    "met2": Cut((69, 44), 200, 200, (40, 85), (65, 65)),
    "met3": Cut((70, 44), 200, 200, (60, 90), (65, 65)),
}
WIDTH = {"poly": 150, "li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}

# front end, from the kit's rules
LICON_SIZE, LICON_SPACE = 170, 170
LICON_TO_GATE = 55
DIFF_END = 290  # outer source or drain, as the schematics' ad and pd assume
DIFF_INNER = 280
ENDCAP = 130
TAP_ENCLOSURE = 120
IMPLANT, WELL = 125, 180


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def snap(value, grid=5):
    return int(round(value / grid) * grid)


class Canvas:
    """A cell being drawn. Shapes collect in regions and are merged when the cell is finished.
    Diffusion is kept by type, so that the implants and wells can be made from it."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.regions, self.texts = {}, []
        self.diffusion = {kind: db.Region() for kind in ("ndiff", "pdiff", "ntap", "ptap")}
        self.wells, self.no_well = db.Region(), db.Region()

    def rect(self, layer, shape):
        self.regions.setdefault(layer, db.Region()).insert(shape)
        return shape

    def conductor(self, name, shape):
        return self.rect(LAYERS[name], shape)

    def active(self, kind, shape):
        """kind is ndiff, pdiff, ntap or ptap."""
        self.diffusion[kind].insert(shape)
        return shape

    def label(self, name, text, x, y):
        self.texts.append((LABELS[name], db.Text(text, db.Trans(x, y))))

    def view(self, trans):
        return View(self, trans)

    def place(self, child, x, y, turn=db.Trans.R0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y) * db.Trans(turn)))

    def finish(self):
        """Implants from the diffusion, wells around p diffusion and n taps, then the shapes."""
        ndiff, pdiff, ntap, ptap = (self.diffusion[kind] for kind in ("ndiff", "pdiff", "ntap", "ptap"))
        n_type, p_type = ndiff + ntap, pdiff + ptap
        self.rect(DIFF, ndiff + pdiff)
        self.rect(TAP, ntap + ptap)
        for layer, own, other in ((NSDM, n_type, p_type), (PSDM, p_type, n_type)):
            implant = closed(own.sized(IMPLANT) + self.regions.get(layer, db.Region()), 380) - other.sized(IMPLANT)
            self.regions[layer] = grown_to(implant, 380)
        if NPC in self.regions:
            self.regions[NPC] = closed(self.regions[NPC], 270)
        wells = closed((pdiff + ntap).sized(WELL) + self.wells, 1270) - self.no_well
        self.rect(NWELL, grown_to(wells, 840))
        for layer, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*layer)).insert(region.merged())
        for layer, text in self.texts:
            self.cell.shapes(self.layout.layer(*layer)).insert(text)
        return self.cell


class View:
    """A canvas seen through a transformation: drawing functions work in their own coordinates and get
    their shapes back untransformed, while the cell receives them moved, turned or mirrored."""

    def __init__(self, canvas, trans):
        self.canvas, self.trans = canvas, trans

    def rect(self, layer, shape):
        self.canvas.rect(layer, self.trans * shape)
        return shape

    def conductor(self, name, shape):
        self.canvas.conductor(name, self.trans * shape)
        return shape

    def active(self, kind, shape):
        self.canvas.active(kind, self.trans * shape)
        return shape

    def label(self, name, text, x, y):
        point = self.trans * db.Point(x, y)
        self.canvas.label(name, text, point.x, point.y)

    def view(self, trans):
        return View(self.canvas, self.trans * trans)


def closed(region, gap):
    """Fill notches and gaps narrower than gap."""
    half = gap // 2 + 5
    return region.sized(half).sized(-half).merged() + region


def grown_to(region, width):
    """Widen pieces narrower than width about their centres."""
    out = db.Region()
    for polygon in region.merged().each():
        bound = polygon.bbox()
        grow_x, grow_y = max(0, width - bound.width()), max(0, width - bound.height())
        out.insert(db.Region(polygon).sized((grow_x + 1) // 2, (grow_y + 1) // 2) if grow_x or grow_y else polygon)
    return out.merged()


def centred(length, size, space, margin):
    """Offsets of as many cuts as fit in length, centred, with margin at each end."""
    count = max(1, (length - 2 * margin + space) // (size + space))
    start = (length - count * size - (count - 1) * space) // 2
    return [snap(start + n * (size + space), 5) for n in range(count)]


def cut_array(canvas, layer, area, size, space, margin_x=0, margin_y=0):
    cuts = []
    for x in centred(area.width(), size, space, margin_x):
        for y in centred(area.height(), size, space, margin_y):
            cuts.append(canvas.rect(layer, db.Box(area.left + x, area.bottom + y, area.left + x + size, area.bottom + y + size)))
    return cuts


def pad(name, x, y, cut, side, shape=None):
    """The least square pad of conductor name around one cut at (x, y), its area included. A "tall" pad
    is narrow along x, with the longer enclosure along y, and a "wide" one the other way round."""
    rule = CUTS[cut]
    enclosure = rule.below if side == "below" else rule.above
    side_size = rule.size + 2 * max(enclosure)
    side_size = max(side_size, WIDTH[name], math.ceil(math.sqrt(AREA.get(name, 0)) / 10) * 10)
    if shape is None:
        return box(x - side_size // 2, y - side_size // 2, x + side_size - side_size // 2, y + side_size - side_size // 2)
    narrow = max(rule.size + 2 * min(enclosure), WIDTH[name])
    long = max(rule.size + 2 * max(enclosure), math.ceil(AREA.get(name, 0) / narrow / 10) * 10)
    width, height = (narrow, long) if shape == "tall" else (long, narrow)
    return box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def via(canvas, x, y, bottom, top, bottom_pad=True, shape=None):
    """One cut at each level from conductor bottom up to conductor top, stacked at (x, y), with legal pads.
    Where bottom_pad is unset, the wire below must cover the lowest cut by itself."""
    low, high = CONDUCTORS.index(bottom), CONDUCTORS.index(top)
    pads = {}
    for level in range(low, high):
        name, above = CONDUCTORS[level], CONDUCTORS[level + 1]
        rule = CUTS[name]
        half = rule.size // 2
        canvas.rect(rule.layer, box(x - half, y - half, x + half, y + half))
        for conductor, side in ((name, "below"), (above, "above")):
            if conductor == bottom and not bottom_pad:
                continue
            piece = pad(conductor, x, y, name, side, shape.get(conductor) if isinstance(shape, dict) else shape)
            pads[conductor] = pads[conductor] + piece if conductor in pads else piece
    for conductor, shape in pads.items():
        canvas.conductor(conductor, shape)
    return pads


def via_array(canvas, area, bottom, top):
    """Cuts filling area at each level from bottom up to top, with area covered on every level between."""
    low, high = CONDUCTORS.index(bottom), CONDUCTORS.index(top)
    for level in range(low, high + 1):
        canvas.conductor(CONDUCTORS[level], area)
    for level in range(low, high):
        rule = CUTS[CONDUCTORS[level]]
        margin = max(*rule.below, *rule.above)
        cut_array(canvas, rule.layer, area, rule.size, rule.space, margin, margin)


@dataclasses.dataclass
class Mos:
    """A drawn transistor: its diffusion, each source or drain's strips and each gate's poly."""

    diff: db.Box
    strips: list  # per source or drain: {"li": Box, "met1": Box or None}
    gates: list  # poly of each finger, within the diffusion plus its end caps
    kind: str


def mos(canvas, kind, x, y, width, length, fingers=1, regions=None, metal=True, left_cap=ENDCAP, right_cap=ENDCAP):
    """A transistor of fingers gates, each width wide, stacked upwards from (x, y) with the channel's width along x.
    regions gives the height of each source or drain from the bottom. Each gets a row of diffusion contacts
    under a strip of li, and of met1 where metal is set. The gates run along x past the diffusion by the caps."""
    regions = regions or [DIFF_END] + [DIFF_INNER] * (fingers - 1) + [DIFF_END]
    assert len(regions) == fingers + 1
    height = sum(regions) + fingers * length
    diff = box(x, y, x + width, y + height)
    canvas.active("ndiff" if kind == "n" else "pdiff", diff)
    strips, gates, bottom = [], [], y
    for n, region in enumerate(regions):
        if n == 0 and fingers and region <= DIFF_END:
            low = bottom + region - LICON_TO_GATE - LICON_SIZE
        elif n == fingers and fingers and region <= DIFF_END:
            low = bottom + LICON_TO_GATE
        else:
            low = bottom + (region - LICON_SIZE) // 2
        low = snap(low)
        cuts = cut_array(canvas, LICON, box(x, low, x + width, low + LICON_SIZE), LICON_SIZE, LICON_SPACE, 60, 0)
        li = canvas.conductor("li", box(cuts[0].left - 85, low, cuts[-1].right + 85, low + LICON_SIZE))
        strip = {"li": li, "met1": None, "y": low + LICON_SIZE // 2}
        if metal:
            mcons = cut_array(canvas, CUTS["li"].layer, li, 170, 190, 0, 0)
            met1 = box(mcons[0].left - 60, low - 30, mcons[-1].right + 60, low + LICON_SIZE + 30)
            short = max(0, math.ceil(AREA["met1"] / met1.width()) - met1.height())
            strip["met1"] = canvas.conductor("met1", met1.enlarged(0, 5 * math.ceil(short / 10)))
        strips.append(strip)
        bottom += region
        if n < fingers:
            gates.append(canvas.rect(POLY, box(x - left_cap, bottom, x + width + right_cap, bottom + length)))
            bottom += length
    return Mos(diff, strips, gates, kind)


def poly_contact(canvas, x, y, along_x=False, metal=True):
    """A poly pad centred at (x, y) with its contact, nitride cut and li, and an mcon and met1 where metal
    is set. The longer enclosures of poly and li lie along y, or along x where along_x is set."""
    half = LICON_SIZE // 2
    cut = canvas.rect(LICON, box(x - half, y - half, x + half, y + half))
    long_x, long_y = (80, 0) if along_x else (0, 80)
    poly = canvas.rect(POLY, cut.enlarged(max(50, long_x), max(50, long_y)))
    canvas.rect(NPC, cut.enlarged(100, 100))
    result = {"poly": poly, "li": canvas.conductor("li", cut.enlarged(long_x, long_y))}
    if metal:
        canvas.rect(CUTS["li"].layer, cut)
        result["met1"] = canvas.conductor("met1", cut.enlarged(60, 60))
    return result


def tap(canvas, kind, area, metal=False):
    """A substrate (p) or well (n) tap filling area, with contacts along it under li, and met1 where metal is set."""
    canvas.active("ptap" if kind == "p" else "ntap", area)
    long_x = area.width() >= area.height()
    along, across = TAP_ENCLOSURE, 60
    cuts = cut_array(canvas, LICON, area, LICON_SIZE, LICON_SPACE, along if long_x else across, across if long_x else along)
    hull = sum((db.Region(cut) for cut in cuts), db.Region()).bbox()
    li = canvas.conductor("li", hull.enlarged(80, 0) if long_x else hull.enlarged(0, 80))
    result = {"li": li}
    if metal:
        mcons = cut_array(canvas, CUTS["li"].layer, li, 170, 190, 0, 0)
        result["met1"] = canvas.conductor("met1", sum((db.Region(one) for one in mcons), db.Region()).bbox().enlarged(60, 60))
    return result


def res_high_po(canvas, x, y, length, width=350):
    """A straight res_high_po body of length (the schematic's l) and width, running up from (x, y) between
    its two contact heads. Magic counts l from the resistor marker, which is drawn l long, and a head is
    2.16 um of poly under one 0.19 x 2.0 um contact. Returns the li of the bottom and top heads."""
    head, slot = 2080, 2000
    poly = canvas.rect(POLY, box(x, y - head, x + width, y + length + head))
    canvas.rect(POLYRES, box(x, y, x + width, y + length))
    canvas.rect(NPC, poly.enlarged(95, 95))
    canvas.rect(PSDM, poly.enlarged(110, 110))
    canvas.rect(RPM, poly.enlarged(200, 200))
    gap = (width - 190) // 2
    heads = []
    for bottom in (y - slot, y + length):
        cut = canvas.rect(LICON, box(x + gap, bottom, x + width - gap, bottom + slot))
        heads.append(canvas.conductor("li", box(x, cut.bottom, x + width, cut.top)))
    return heads


def mim(canvas, x, y, width, length):
    """A cap_mim_m3_1 of width x length um2 of capm with its lower left corner at (x, y). The top plate is
    met4 over the capm, through via3 cuts; the bottom plate is the met3 under it, 0.14 um round. Returns
    (top plate met4, bottom plate met3)."""
    plate = canvas.rect(CAPM, box(x, y, x + width, y + length))
    bottom = canvas.conductor("met3", plate.enlarged(140, 140))
    cut_array(canvas, CUTS["met3"].layer, plate, 200, 200, 140, 140)
    top = canvas.conductor("met4", plate.enlarged(-75, -75))
    return top, bottom


def contact_row(canvas, y, left, right, metal_left=None, metal_right=None):
    """A strip of li from left to right centred at y, with mcons along it and met1 over them, the met1
    stretched to metal_left and metal_right where given. Returns the met1."""
    li = canvas.conductor("li", box(left, y - 85, right, y + 85))
    mcons = cut_array(canvas, CUTS["li"].layer, li, 170, 190, 0, 0)
    met1 = box(mcons[0].left - 60, y - 115, mcons[-1].right + 60, y + 115)
    met1 = box(min(met1.left, metal_left if metal_left is not None else met1.left), met1.bottom,
               max(met1.right, metal_right if metal_right is not None else met1.right), met1.top)
    return canvas.conductor("met1", met1)


@dataclasses.dataclass
class Lanes:
    """Columns across a stack of logic gates drawn as in gate_stack: taps at the sides, n devices, a gap
    holding two columns of gate pads, p devices. Each p finger is p_width wide and each n finger n_width."""

    ptap: tuple = (140, 430)
    n_left: int = 960
    n_width: int = 420
    pads: tuple = (1675, 2195)
    p_left: int = 2520
    p_width: int = 840
    ntap: tuple = (3640, 3930)

    @property
    def n_right(self):
        return self.n_left + self.n_width


CROSSING = 550  # a source or drain whose li crosses the gap beside a gate pad


def gate_stack(canvas, lanes, y, strips, gates, length=150, regions=None):
    """Gates along x crossing an nfet on the left and a pfet on the right, stacked upwards from y.
    strips lists each source or drain from the bottom as (n net, p net): a strip whose two nets are equal
    crosses the gap in li, and one of vss or vdd runs in li to its tap. gates lists the pad column (0 or 1)
    of each gate. regions, where given, is the height of each source or drain.
    Returns ({strip index: y}, [(pad x, pad y)], n Mos, p Mos)."""
    if regions is None:
        regions = []
        for n, (n_net, p_net) in enumerate(strips):
            outer = n in (0, len(strips) - 1)
            regions.append(CROSSING if n_net == p_net else DIFF_END if outer else DIFF_INNER)
    cap = lanes.p_left - lanes.n_right + ENDCAP
    n_mos = mos(canvas, "n", lanes.n_left, y, lanes.n_width, length, len(gates), regions, metal=False, right_cap=cap)
    p_mos = mos(canvas, "p", lanes.p_left, y, lanes.p_width, length, len(gates), regions, metal=False, left_cap=0)
    centres, pads = {}, []
    for n, (n_net, p_net) in enumerate(strips):
        n_li, p_li = n_mos.strips[n]["li"], p_mos.strips[n]["li"]
        centres[n] = n_mos.strips[n]["y"]
        if n_net == p_net:
            canvas.conductor("li", box(n_li.left, n_li.bottom, p_li.right, n_li.top))
        if n_net == "vss":
            canvas.conductor("li", box(lanes.ptap[0] + 60, n_li.bottom, n_li.right, n_li.top))
        if p_net == "vdd":
            canvas.conductor("li", box(p_li.left, p_li.bottom, lanes.ntap[1] - 60, p_li.top))
    for gate, column in zip(n_mos.gates, gates):
        x, y_gate = lanes.pads[column], gate.center().y
        poly_contact(canvas, x, y_gate, along_x=True)
        pads.append((x, y_gate))
    xs, ys = [x for x, _ in pads], [y for _, y in pads]
    canvas.rect(NPC, box(min(xs) - 185, min(ys) - 185, max(xs) + 185, max(ys) + 185))
    return centres, pads, n_mos, p_mos


ALONG_Y = db.Trans(db.Trans.M45)  # swaps x and y


def mos_along_y(canvas, kind, x, y, width, length, fingers=1, regions=None, bottom_cap=ENDCAP, top_cap=ENDCAP):
    """mos with its gates along y: the channel's width runs up from y, the fingers side by side from x.
    Strips come back as global li boxes, left to right, and gates as global poly boxes."""
    local = mos(canvas.view(ALONG_Y), kind, y, x, width, length, fingers, regions, metal=False,
                left_cap=bottom_cap, right_cap=top_cap)
    strips = [{"li": ALONG_Y * strip["li"], "met1": None, "x": (ALONG_Y * strip["li"]).center().x} for strip in local.strips]
    return Mos(ALONG_Y * local.diff, strips, [ALONG_Y * gate for gate in local.gates], kind)


def metal_strip(canvas, li):
    """mcons along a strip of li, under met1. Returns the met1."""
    mcons = cut_array(canvas, CUTS["li"].layer, li, 170, 190, 0, 0)
    hull = sum((db.Region(cut) for cut in mcons), db.Region()).bbox()
    return canvas.conductor("met1", hull.enlarged(30, 60) if li.height() > li.width() else hull.enlarged(60, 30))


def wire(canvas, name, x0, y0, x1, y1, width):
    """A straight piece of conductor name from (x0, y0) to (x1, y1), carried width/2 past both ends."""
    half = width // 2
    return canvas.conductor(name, box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + width - half, max(y0, y1) + width - half))


POWER = ("vss", "vdd")
TAPPED = 900  # a source or drain with a via, far enough from the gate pads' met1 on either side


@dataclasses.dataclass
class Stack:
    """One gate_stack of a Column: strips and gate nets from the bottom, the n and p widths of every
    finger, and the gate length."""

    strips: list
    gates: list
    n_width: int = 420
    p_width: int = 840
    length: int = 150
    columns: list = None  # pad column of each gate; alternate from column 0 by default


class Column:
    """Stacks of gates one above the other between the substrate tap on the left and the well tap on the
    right, as gate_stack draws them, with each net that joins two places carried on a met2 track.
    Tracks are taken from the given x positions, the lowest first, so that no two tracks whose spans
    overlap share one."""

    def __init__(self, canvas, lanes, tracks, space=400):
        self.canvas, self.lanes, self.tracks, self.space = canvas, lanes, tracks, space
        self.pins = {}  # net: [(kind, y, x range or pad x)]
        self.bottom = self.top = None

    def build(self, stacks, y, ports=()):
        """Draws the stacks from y up, a number in the list being extra space; ports are nets to be tapped
        even where they have one place. Returns the top of the last stack."""
        uses = dict.fromkeys(ports, 1)
        for stack in (stack for stack in stacks if not isinstance(stack, int)):
            for n_net, p_net in stack.strips:
                for net in {n_net, p_net} - set(POWER):
                    uses[net] = uses.get(net, 0) + 1
            for net in stack.gates:
                uses[net] = uses.get(net, 0) + 1
        self.bottom = y
        self.ports = set(ports)
        n_right = self.lanes.n_left + self.lanes.n_width
        for stack in stacks:
            if isinstance(stack, int):
                y += stack
                continue
            lanes = dataclasses.replace(self.lanes, n_left=n_right - stack.n_width, n_width=stack.n_width,
                                        p_width=stack.p_width)
            regions = []
            for n, (n_net, p_net) in enumerate(stack.strips):
                outer = n in (0, len(stack.strips) - 1)
                tapped = any(uses.get(net, 0) > 1 for net in (n_net, p_net))
                regions.append(TAPPED if tapped else CROSSING if n_net == p_net else DIFF_END if outer else DIFF_INNER)
            columns = stack.columns or [k % 2 for k in range(len(stack.gates))]
            centres, pads, n_mos, p_mos = gate_stack(self.canvas, lanes, y, stack.strips, columns, stack.length, regions)
            for n, (n_net, p_net) in enumerate(stack.strips):
                n_li, p_li = n_mos.strips[n]["li"], p_mos.strips[n]["li"]
                if n_net == p_net and n_net not in POWER:
                    self.pins.setdefault(n_net, []).append(("strip", centres[n], (n_li.left + 85, p_li.right - 85), None))
                    continue
                if n_net not in POWER and uses[n_net] > 1:
                    self.pins.setdefault(n_net, []).append(("strip", centres[n], (lanes.ptap[1] + 300, lanes.p_left - 280), n_li))
                if p_net not in POWER and uses[p_net] > 1:
                    self.pins.setdefault(p_net, []).append(("strip", centres[n], (n_right + 280, lanes.ntap[0] - 300), p_li))
            for net, (x, y_gate) in zip(stack.gates, pads):
                self.pins.setdefault(net, []).append(("gate", y_gate, None, x))
            y = n_mos.diff.top + self.space
        self.top = y - self.space
        return self.top

    def span(self, net, ports):
        ys = [pin[1] for pin in self.pins[net]]
        reach = ports.get(net)
        if reach == "bottom":
            ys.append(self.bottom)
        elif reach == "top":
            ys.append(self.top)
        elif reach is not None:
            ys.append(reach)
        return min(ys), max(ys)

    def route(self, ports=None, edge=(None, None), prefer=None):
        """Every net with two places or more, and every port, on a track of its own span. ports maps a net
        to the edge that it leaves by (bottom or top), to a y that its track must reach, or to None for a
        port that stays within its span; edge gives the y of the two edges. prefer maps a net to the tracks
        that it may take. Returns {net: track x}."""
        ports, prefer = ports or {}, prefer or {}
        taken, placed = [], {}
        nets = [net for net in self.pins if len(self.pins[net]) > 1 or net in ports]
        def choices(net):
            return [x for x in prefer.get(net, self.tracks)
                    if all(pin[0] == "gate" or pin[2][0] <= x <= pin[2][1] for pin in self.pins[net])]

        # nets with the fewest tracks open to them go first
        for net in sorted(nets, key=lambda net: (len(choices(net)), self.span(net, ports))):
            low, high = self.span(net, ports)
            if ports.get(net) == "bottom":
                low = edge[0]
            elif ports.get(net) == "top":
                high = edge[1]
            free = [x for x in choices(net) if all(x != other or high + 500 < other_low or low - 500 > other_high
                                              for other, other_low, other_high in taken)]
            if not free:
                raise ValueError(f"no track for {net} between y = {low} and {high}")
            x = free[0]
            taken.append((x, low, high))
            placed[net] = x
            self.track(net, x, low, high)
        return placed

    def track(self, net, x, low, high):
        canvas = self.canvas
        # as wide as the vias' pads, so that two vias close together leave no notch between them
        wire(canvas, "met2", x, low, x, high, 260)
        for kind, y, _, where in self.pins[net]:
            if kind == "gate":
                if where != x:
                    wire(canvas, "met1", where, y, x, y, 290)
                # the met1 pad stays short along y, clear of the next gate's stub, and the met2 pad narrow
                # across the tracks
                via(canvas, x, y, "met1", "met2", shape={"met1": "wide", "met2": "tall"})
            else:
                if where is not None and not where.left + 85 <= x <= where.right - 85:
                    canvas.conductor("li", box(min(where.left, x - 85), where.bottom, max(where.right, x + 85), where.top))
                via(canvas, x, y, "li", "met2", bottom_pad=False, shape="tall")
