"""cmp_sampler: the two 100 fF sampling capacitors between two 2 um dummies, and below them one row of
switches with vertical gates: the top-plate reset of each plate on the outside, the track switches inside
them and the bottom-plate short on the axis. The cell is symmetric about x = 0 with the inp side on the
left; the right half is the left one mirrored."""

import klayout.db as db

import devices as d
from devices import box, wire

MIRROR = db.Trans(db.Trans.M90)

# switch row: devices centred on ROW, from the axis outwards (left edge of each diffusion)
ROW = 8000
SHORT = (-365, 4000, 800)  # left edge, width, gap either side of ROW
SHORT_STRIP = -215
DEVICES = {  # name: (left edge, width, length, kind, gate net)
    "trk_n": (-1795, 6000, 150, "n", "trk"),
    "trk_p": (-3725, 6000, 150, "p", "trkb"),
    "top_p": (-5055, 8000, 150, "p", "topb"),
    "dummy_p": (-6785, 4000, 150, "p", "top"),
    "dummy_n": (-8865, 4000, 300, "n", "topb"),
    "top_n": (-10345, 8000, 300, "n", "top"),
}
STRIPS = {  # left and right strip of each device
    "trk_n": ("in", "bottom"), "trk_p": ("bottom", "in"), "top_p": ("plate", "vcm"),
    "dummy_p": ("plate", "plate"), "dummy_n": ("plate", "plate"), "top_n": ("vcm", "plate"),
}
NTAP = (-5710, -5420)
PTAP = (-11035, -10745)
EDGE = 11400

# gate lines below and above the row, from the row outwards
# one micron apart, so that each can be met by a via stack with a met3 pad from the side
BELOW = {"trk": ROW - 5300, "top": ROW - 6300, "sh": ROW - 7300}
ABOVE = {"trkb": ROW + 5300, "topb": ROW + 6300, "shb": ROW + 7300}

# tracks across the row
VSS, VCM, INPUT, BOTTOM, VDD, PLATE = ROW - 3500, ROW - 2500, ROW - 2500, ROW - 2000, ROW + 2500, ROW
INPUT_X, PLATE_X = -2400, -7385

# capacitors: capm edges from the axis, and the row's height
MIM = 6920
MIM_GAP = 1500
DUMMY = 2000
MIM_Y = ROW + 8000
TOP_OUT = -4000  # centre of the met4 that takes each top plate up
HEIGHT = MIM_Y + MIM + 1400


def switch(canvas, name, nets):
    """One switch with its gate carried to the pad at its line; returns its two strips' met1."""
    x, width, length, kind, gate = DEVICES[name]
    lines = BELOW | ABOVE
    bottom, top = ROW - width // 2, ROW + width // 2
    pad_y = lines[gate]
    caps = {"bottom_cap": bottom - pad_y} if pad_y < ROW else {"top_cap": pad_y - top}
    device = d.mos_along_y(canvas, kind, x, bottom, width, length, **caps)
    d.poly_contact(canvas, device.gates[0].center().x, pad_y, along_x=True)
    metal = [d.metal_strip(canvas, strip["li"]) for strip in device.strips]
    return {nets[net]: [m for m, n in zip(metal, STRIPS[name]) if n == net] for net in set(STRIPS[name])}, device


def half(canvas, nets):
    """The left half's switches and their wiring; nets maps in, bottom and plate to this side's names."""
    named = dict(nets, vcm="vcm")
    strips, gates = {}, {}
    for name in DEVICES:
        found, device = switch(canvas, name, named)
        gates[name] = device.gates[0].center().x
        for net, metal in found.items():
            strips.setdefault(net, []).extend(metal)

    # gate lines to the right edge
    for name, (x, width, length, kind, gate) in DEVICES.items():
        y = (BELOW | ABOVE)[gate]
        wire(canvas, "met1", gates[name], y, 0, y, 290)

    # input: both strips joined below the bottom plate's bar, and taken down to the bottom edge on met2
    inputs = sorted(strip.center().x for strip in strips[nets["in"]])
    wire(canvas, "met1", inputs[0], INPUT, inputs[-1], INPUT, 230)
    d.via(canvas, INPUT_X, INPUT, "met1", "met2")
    wire(canvas, "met2", INPUT_X, 0, INPUT_X, INPUT, 200)

    # bottom plate: the strips on a met2 bar, then up to the capacitor's tab
    bottoms = [strip.center().x for strip in strips[nets["bottom"]]]
    for x in bottoms:
        d.via(canvas, x, BOTTOM, "met1", "met2")
    wire(canvas, "met2", min(bottoms), BOTTOM, SHORT_STRIP, BOTTOM, 200)
    d.via(canvas, SHORT_STRIP, BOTTOM, "met1", "met2", shape="tall")
    tab = MIM_Y - 600
    wire(canvas, "met2", INPUT_X, BOTTOM, INPUT_X, tab, 200)
    d.via(canvas, INPUT_X, tab, "met2", "met3")
    canvas.conductor("met3", box(INPUT_X - 300, tab - 300, INPUT_X + 300, MIM_Y))

    # plate: the strips on a met1 bar, and up to met4
    plates = [strip.center().x for strip in strips[nets["plate"]]]
    wire(canvas, "met1", min(plates), PLATE, max(plates), PLATE, 230)
    d.via(canvas, PLATE_X, PLATE, "met1", "met4")
    canvas.conductor("met4", box(PLATE_X - 300, PLATE - 300, PLATE_X + 300, MIM_Y + 200))

    # vcm onto its met3 line
    for strip in strips["vcm"]:
        d.via(canvas, strip.center().x, VCM, "met1", "met3")

    # taps: the well tap between the pfets, the substrate tap at the edge
    d.tap(canvas, "n", box(NTAP[0], ROW - 4000, NTAP[1], ROW + 4000))
    d.via(canvas, sum(NTAP) // 2, VDD, "li", "met3")
    d.tap(canvas, "p", box(PTAP[0], ROW - 7800, PTAP[1], ROW + 7800))
    d.via(canvas, sum(PTAP) // 2, VSS, "li", "met3")

    # capacitor and the dummy beside it, the dummy's plates tied to vss
    top, bottom = d.mim(canvas, -MIM_GAP // 2 - MIM, MIM_Y, MIM, MIM)
    canvas.conductor("met4", box(TOP_OUT - 300, top.top - 10, TOP_OUT + 300, HEIGHT))
    left = -MIM_GAP // 2 - MIM - MIM_GAP - DUMMY
    dummy_top, dummy_bottom = d.mim(canvas, left, MIM_Y, DUMMY, MIM)
    tie = box(dummy_bottom.left, dummy_bottom.top - 10, dummy_bottom.right, dummy_bottom.top + 1000)
    canvas.conductor("met3", tie)
    d.cut_array(canvas, d.CUTS["met3"].layer, box(dummy_top.left, tie.top - 700, dummy_top.right, tie.top - 100), 200, 200, 100, 100)
    canvas.conductor("met4", box(dummy_top.left, dummy_top.top - 10, dummy_top.right, tie.top))
    x = sum(PTAP) // 2
    canvas.conductor("met3", box(x - 300, tab - 300, dummy_bottom.right, MIM_Y))
    d.via(canvas, x, tab, "met2", "met3")
    wire(canvas, "met2", x, VSS, x, tab, 200)


def draw(layout):
    canvas = d.Canvas(layout, "cmp_sampler")
    half(canvas, {"in": "inp", "bottom": "bp", "plate": "vim"})
    half(canvas.view(MIRROR), {"in": "inn", "bottom": "bn", "plate": "vip"})

    # bottom-plate short on the axis, nfet below and pfet above, its two strips joined through the gap
    x, width, gap = SHORT
    lower = d.mos_along_y(canvas, "n", x, ROW - gap - width, width, 150, bottom_cap=ROW - gap - width - BELOW["sh"])
    upper = d.mos_along_y(canvas, "p", x, ROW + gap, width, 150, top_cap=ABOVE["shb"] - ROW - gap - width)
    for device, y in ((lower, BELOW["sh"]), (upper, ABOVE["shb"])):
        d.poly_contact(canvas, 0, y, along_x=True)
    for k in (0, 1):
        d.metal_strip(canvas, lower.strips[k]["li"])
        d.metal_strip(canvas, upper.strips[k]["li"])
        x = lower.strips[k]["x"]
        canvas.conductor("met1", box(x - 115, ROW - gap - width // 2, x + 115, ROW + gap + width // 2))

    # one well over the pfets of both halves, closed over the short's pfet
    canvas.wells.insert(box(-4000, ROW + 3400, 4000, ROW + 5000))

    # gate lines from edge to edge, though they leave by the right one only, so that both halves see
    # the same length of every line
    for gate, y in (BELOW | ABOVE).items():
        wire(canvas, "met1", -EDGE, y, EDGE, y, 290)

    # rails and the vcm line on met3
    for net, y, reach in (("vss", VSS, EDGE), ("vcm", VCM, EDGE - 1000), ("vdd", VDD, EDGE)):
        canvas.conductor("met3", box(-EDGE, y - 300, reach, y + 300))
        canvas.label("met3", net, -EDGE + 300, y)
    for net, y in (BELOW | ABOVE).items():
        canvas.label("met1", net, EDGE - 145, y)
    canvas.label("met2", "inp", INPUT_X, 150)
    canvas.label("met2", "inn", -INPUT_X, 150)
    canvas.label("met4", "vim", TOP_OUT, HEIGHT - 300)
    canvas.label("met4", "vip", -TOP_OUT, HEIGHT - 300)
    return canvas.finish()
