"""cmp_bias: the replica bias. The 145 um res_high_po is drawn as eight straight pieces in series, since
Magic measures each straight piece exactly, and the tail, diode and decap stand beside it."""

import devices as d
from devices import box

PIECES, PIECE = 8, 18125  # eight times 18.125 um is the schematic's l = 145
STRIP_PITCH = 560
LEFT_TAP, RESISTORS = (130, 420), 930
SPINE = 5830  # gate pads of the diode, decap and tail
DEVICES = 6130
VSS_RAIL, VDD_RAIL = (0, 480), (640, 1120)
BODY = 3500  # bottom of each resistor body


def draw(layout):
    canvas = d.Canvas(layout, "cmp_bias")

    # resistor pieces, joined head to head at alternate ends
    heads = [d.res_high_po(canvas, RESISTORS + k * STRIP_PITCH, BODY, PIECE) for k in range(PIECES)]
    for k in range(PIECES - 1):
        end = (k + 1) % 2
        a, b = heads[k][end], heads[k + 1][end]
        canvas.conductor("li", box(a.left, a.bottom, b.right, a.top))
    vdd_head, vcm_head = heads[0][0], heads[-1][0]

    # tail, diode and decap, bottom up, gates to the left
    cap = DEVICES - SPINE + 135
    tail = d.mos(canvas, "n", DEVICES, 1500, 500, 150, 1, metal=False, left_cap=cap)
    diode = d.mos(canvas, "n", DEVICES, 2530, 2000, 350, 1, metal=False, left_cap=cap)
    decap = d.mos(canvas, "n", DEVICES, diode.diff.top + 400, 4000, 8000, 2, metal=False, left_cap=cap)
    right_tap = (decap.diff.right + 400, decap.diff.right + 690)
    width = right_tap[1] + 140

    # vcm spine: one poly bar under the diode and decap gates, strapped by li and met1
    top = decap.gates[-1].top
    canvas.rect(d.POLY, box(SPINE - 135, diode.gates[0].bottom, SPINE + 135, top))
    licons = d.cut_array(canvas, d.LICON, box(SPINE - 85, diode.gates[0].bottom + 80, SPINE + 85, top - 80), 170, 170, 0, 0)
    canvas.rect(d.NPC, box(SPINE - 185, licons[0].bottom - 100, SPINE + 185, licons[-1].top + 100))
    spine = canvas.conductor("li", box(SPINE - 85, licons[0].bottom - 80, SPINE + 85, licons[-1].top + 80))
    mcons = d.cut_array(canvas, d.CUTS["li"].layer, spine, 170, 190, 0, 0)
    canvas.conductor("met1", box(SPINE - 145, mcons[0].bottom - 60, SPINE + 145, mcons[-1].top + 60))
    drain = diode.strips[1]["li"]
    canvas.conductor("li", box(SPINE, drain.bottom, drain.right, drain.top))
    canvas.label("met1", "vcm", SPINE, (diode.diff.top + decap.diff.bottom) // 2)

    # vcm from the last piece to the spine
    d.via_array(canvas, box(vcm_head.left, vcm_head.bottom, vcm_head.right, vcm_head.top), "li", "met1")
    canvas.conductor("met1", box(vcm_head.left, vcm_head.top - 460, SPINE + 145, vcm_head.top))

    # rt from diode source to tail drain
    source, tail_drain = diode.strips[0]["li"], tail.strips[1]["li"]
    canvas.conductor("li", box(tail_drain.left, tail_drain.bottom, tail_drain.left + 170, source.top))

    # tail gate to vdd, and the first piece to vdd
    gate = tail.gates[0].center().y
    d.poly_contact(canvas, SPINE, gate)
    canvas.rect(d.POLY, box(SPINE - 135, tail.gates[0].bottom, DEVICES, tail.gates[0].top))
    canvas.conductor("met1", box(SPINE - 145, VDD_RAIL[0], SPINE + 145, gate + 145))
    d.via_array(canvas, box(vdd_head.left, vdd_head.bottom, vdd_head.right, vdd_head.top), "li", "met1")
    canvas.conductor("met1", box(vdd_head.left, VDD_RAIL[0], vdd_head.right, vdd_head.top))

    # sources to the substrate tap on the right; taps and rails
    for strip in [tail.strips[0]] + decap.strips:
        li = strip["li"]
        canvas.conductor("li", box(li.left, li.bottom, right_tap[0] + 60, li.top))
    height = heads[-1][1].top + 300
    for x0, x1 in (LEFT_TAP, right_tap):
        d.tap(canvas, "p", box(x0, VSS_RAIL[0] + 130, x1, height - 140))
        joint = canvas.conductor("li", box(x0 + 60, VSS_RAIL[0] + 60, x1 - 60, VSS_RAIL[1] - 60))
        d.cut_array(canvas, d.CUTS["li"].layer, joint, 170, 190, 0, 0)
    canvas.conductor("met1", box(0, VSS_RAIL[0], width, VSS_RAIL[1]))
    canvas.conductor("met1", box(0, VDD_RAIL[0], width, VDD_RAIL[1]))
    canvas.label("met1", "vss", width // 2, sum(VSS_RAIL) // 2)
    canvas.label("met1", "vdd", width // 2, sum(VDD_RAIL) // 2)
    return canvas.finish()
