"""cmp_latch: the StrongARM latch, symmetric about x = 0 with its P half (p, outm) on the left and its Q
half on the right, the right half drawn as the left one mirrored. The input pair is one column of two
5 um fingers a device, in the order p A t B q | q B t A p from the bottom (A is xinp, B xinm), so each
device is centred on the axis and the two share one centroid."""

import klayout.db as db

import devices as d
from devices import box, wire

MIRROR = db.Trans(db.Trans.M90)

# small MIMs from vip and vim to tailon, on the met4 that brings each top plate up
FEED_Y, FEED_X = 1400, 4000
VSS_RAIL = (3200, 3680)
TAIL_Y = 3890
PAIR_Y, PAIR_GAP = 5120, 1200
PAIR_HALF = 2500
GATE_TRACK = 3000  # vip and vim verticals, and the tail's gate pad
DRAIN_TRACK = 3600  # p and q
PLATE_VIA = PAIR_Y + 960

# each half's column, from the inner edge outwards
INNER = 2700
CROSS_PAD = 2000  # the cross-coupled gates and the reset gates
OUTER_TRACK = 5000  # outm and outp
COLUMN = PAIR_Y + PAIR_GAP + 3880
TAILON_DROP = 1900
NTAP = (5410, 5700)
EDGE = 5900
RISER = 420  # outm and outp up to cmp_sr
CROSSING = (COLUMN + 1200, COLUMN + 1900)  # outm's and outp's met3 across the axis


def column(canvas, nets, crossing):
    """One half's cross-coupled devices and resets, from y = 9200 up. nets names this side's drain,
    output and the other side's output. Returns the height reached."""
    drain, out, other = nets["drain"], nets["out"], nets["other"]
    parts = {}
    y = COLUMN
    for name, kind, width, length, strips, gate, gap in (
            ("cross_n", "n", 2000, 300, (drain, out), other, 1100),
            ("cross_p", "p", 2000, 500, (out, "vdd"), other, 300),
            ("reset_out", "p", 840, 150, ("vdd", out), "eval", 300),
            ("reset_drain", "p", 1500, 150, ("vdd", drain), "eval", 0)):
        device = d.mos(canvas, kind, -INNER - width, y, width, length, right_cap=INNER - CROSS_PAD + 135)
        d.poly_contact(canvas, -CROSS_PAD, device.gates[0].center().y, along_x=True)
        parts[name] = device, dict(zip(strips, device.strips)), gate
        y = device.diff.top + gap
    top = y

    # the other side's output on the cross-coupled gates, eval on the resets
    for first, second in (("cross_n", "cross_p"), ("reset_out", "reset_drain")):
        low, high = parts[first][0].gates[0].center().y, parts[second][0].gates[0].center().y
        wire(canvas, "met1", -CROSS_PAD, low, -CROSS_PAD, high, 230)

    # output: its three strips joined at the outer track
    outs = [strips[out]["y"] for _, strips, _ in parts.values() if out in strips]
    for name, (device, strips, _) in parts.items():
        if out in strips:
            metal = strips[out]["met1"]
            canvas.conductor("met1", box(-OUTER_TRACK - 115, metal.bottom, metal.left + 10, metal.top))
    wire(canvas, "met1", -OUTER_TRACK, min(outs), -OUTER_TRACK, max(outs), 230)

    # drain: the p (or q) track through both drain strips
    for name in ("cross_n", "reset_drain"):
        d.via(canvas, -DRAIN_TRACK, parts[name][1][drain]["y"], "met1", "met2")

    # vdd strips in li to the well tap
    for device, strips, _ in parts.values():
        if "vdd" in strips:
            li = strips["vdd"]["li"]
            canvas.conductor("li", box(-NTAP[1] + 60, li.bottom, li.right, li.top))

    # output across the axis on met3, onto the other half's gate track, and up to cmp_sr
    d.via(canvas, -OUTER_TRACK, crossing, "met1", "met3")
    wire(canvas, "met3", -OUTER_TRACK, crossing, CROSS_PAD, crossing, 300)
    d.via(canvas, CROSS_PAD, crossing, "met1", "met3")
    d.via(canvas, -RISER, crossing, "met2", "met3")
    eval_y = parts["reset_out"][0].gates[0].center().y
    return top, eval_y, parts["cross_p"][0].diff.bottom


def draw(layout):
    canvas = d.Canvas(layout, "cmp_latch")

    # tail, source to the substrate tap under the vss rail
    tail = d.mos(canvas, "n", -PAIR_HALF, TAIL_Y, 2 * PAIR_HALF, 150, metal=False, right_cap=GATE_TRACK - PAIR_HALF + 135)
    d.tap(canvas, "p", box(-EDGE + 200, VSS_RAIL[0] + 100, EDGE - 200, VSS_RAIL[1] - 100), metal=True)
    canvas.conductor("met1", box(-EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1]))
    source = tail.strips[0]["li"]
    canvas.conductor("li", box(source.left, VSS_RAIL[0] + 200, source.right, source.top))
    tail_gate = tail.gates[0].center().y
    d.poly_contact(canvas, GATE_TRACK, tail_gate, along_x=True)

    # input pair; A gates to vip on the right, B gates to vim on the left
    lower = d.mos(canvas, "n", -PAIR_HALF, PAIR_Y, 2 * PAIR_HALF, 350, 2, left_cap=GATE_TRACK - PAIR_HALF + 135,
                  right_cap=GATE_TRACK - PAIR_HALF + 135)
    upper = d.mos(canvas, "n", -PAIR_HALF, lower.diff.top + PAIR_GAP, 2 * PAIR_HALF, 350, 2,
                  left_cap=GATE_TRACK - PAIR_HALF + 135, right_cap=GATE_TRACK - PAIR_HALF + 135)
    gates = {"vip": [lower.gates[0], upper.gates[1]], "vim": [lower.gates[1], upper.gates[0]]}
    for net, side in (("vip", 1), ("vim", -1)):
        for gate in gates[net]:
            y = gate.center().y
            d.poly_contact(canvas, side * GATE_TRACK, y, along_x=True)
            # the poly toward the other side's track stops short of it
            other = box(-side * (GATE_TRACK + 200), gate.bottom, -side * (PAIR_HALF + d.ENDCAP), gate.top)
            canvas.regions[d.POLY] = canvas.regions[d.POLY] - db.Region(other)
    span = (lower.gates[0].center().y, upper.gates[1].center().y)
    for side in (1, -1):
        wire(canvas, "met1", side * GATE_TRACK, span[0], side * GATE_TRACK, span[1], 230)

    # drains: p on the outer strips, q on the inner ones, each to its track on met2
    drains = {"p": [lower.strips[0], upper.strips[2]], "q": [lower.strips[2], upper.strips[0]]}
    ends = (lower.strips[0]["y"], upper.strips[2]["y"])
    for net, side in (("p", -1), ("q", 1)):
        for strip in drains[net]:
            y = strip["y"]
            d.via(canvas, side * (PAIR_HALF - 200), y, "met1", "met2")
            wire(canvas, "met2", side * (PAIR_HALF - 200), y, side * DRAIN_TRACK, y, 200)

    # tail node: the tail's drain and both middle strips on a met2 track on the axis
    drain = tail.strips[1]
    d.via(canvas, 0, drain["y"], "li", "met2", bottom_pad=False)
    for strip in (lower.strips[1], upper.strips[1]):
        d.via(canvas, 0, strip["y"], "met1", "met2")
    wire(canvas, "met2", 0, drain["y"], 0, upper.strips[1]["y"], 200)

    # halves
    tops = []
    for view, nets, crossing in ((canvas, {"drain": "p", "out": "outm", "other": "outp"}, CROSSING[0]),
                                 (canvas.view(MIRROR), {"drain": "q", "out": "outp", "other": "outm"}, CROSSING[1])):
        top, eval_y, column_bottom = column(view, nets, crossing)
        tops.append(top)
        # plate: top plate's met4 down onto the gate track
        d.via(view, -GATE_TRACK, PLATE_VIA, "met1", "met4")
        view.conductor("met4", box(-FEED_X - 300, 0, -FEED_X + 300, PLATE_VIA + 300))
        view.conductor("met4", box(-FEED_X - 300, PLATE_VIA - 300, -GATE_TRACK + 300, PLATE_VIA + 300))
        # feedthrough MIM on the plate, its bottom plate tailon
        d.mim(view, -FEED_X - 500, FEED_Y, 1000, 1000)
    height = max(tops) + 900

    # drain tracks from the pair to the top edge
    for side in (1, -1):
        wire(canvas, "met2", side * DRAIN_TRACK, ends[0], side * DRAIN_TRACK, height, 200)
        wire(canvas, "met2", side * RISER, CROSSING[0] if side < 0 else CROSSING[1], side * RISER, height, 200)

    # tailon: the MIMs' bottom plates joined, and down onto the tail's gate pad
    canvas.conductor("met3", box(-EDGE, FEED_Y - 140, EDGE, FEED_Y + 500))
    # the drop keeps 1.34 um from the MIM, as Magic asks of met3 that is not the plate round it
    wire(canvas, "met3", TAILON_DROP, FEED_Y, TAILON_DROP, tail_gate, 300)
    d.via(canvas, TAILON_DROP, tail_gate, "met1", "met3")
    wire(canvas, "met1", TAILON_DROP, tail_gate, GATE_TRACK, tail_gate, 290)

    # eval and tailon on met3 from edge to edge, so that both halves see the same length of them
    wire(canvas, "met3", -EDGE, eval_y, EDGE, eval_y, 300)
    for side in (1, -1):
        d.via(canvas, side * CROSS_PAD, eval_y, "met1", "met3")

    # well taps and the vdd rail
    for side in (1, -1):
        x0, x1 = sorted((side * NTAP[0], side * NTAP[1]))
        d.tap(canvas, "n", box(x0, column_bottom, x1, height - 130))
        canvas.wells.insert(box(side * (NTAP[1] + 180), column_bottom - 180, side * (INNER - 180), height + 50))
        joint = canvas.conductor("li", box(x0 + 60, height - 420, x1 - 60, height - 60))
        d.cut_array(canvas, d.CUTS["li"].layer, joint, 170, 190, 0, 0)
    canvas.conductor("met1", box(-EDGE, height - 480, EDGE, height))

    for net, x, y, layer in (("vss", 0, sum(VSS_RAIL) // 2, "met1"), ("vdd", 0, height - 240, "met1"),
                             ("tailon", EDGE - 150, FEED_Y + 150, "met3"), ("eval", EDGE - 150, eval_y, "met3"),
                             ("vim", -FEED_X, 150, "met4"), ("vip", FEED_X, 150, "met4"),
                             ("p", -DRAIN_TRACK, height - 150, "met2"), ("q", DRAIN_TRACK, height - 150, "met2"),
                             ("outm", -RISER, height - 150, "met2"), ("outp", RISER, height - 150, "met2")):
        canvas.label(layer, net, x, y)
    return canvas.finish()
