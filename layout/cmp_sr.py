"""cmp_sr: the output inverters of the latch, the NOR latch that holds the decision, and the output
buffer, as four stacks of gates between the substrate tap on the left and the well tap on the right."""

import devices as d
from devices import box

LANES = d.Lanes()
UP = 2880  # met2 of set and out, over the pfets
SPACE = 400


def draw(layout):
    canvas = d.Canvas(layout, "cmp_sr")
    left, right = LANES.pads

    # bottom up: the two latch output inverters, the two NORs, the buffer
    y = 900
    inverters = d.gate_stack(canvas, LANES, y, [("set", "set"), ("vss", "vdd"), ("reset", "reset")], [0, 1])
    y = inverters[2].diff.top + SPACE
    hold = d.gate_stack(canvas, LANES, y, [("hold", "vdd"), ("vss", "hm"), ("hold", "hold")], [0, 1])
    y = hold[2].diff.top + SPACE
    holdb = d.gate_stack(canvas, LANES, y, [("holdb", "holdb"), ("vss", "bm"), ("holdb", "vdd")], [0, 1])
    y = holdb[2].diff.top + SPACE
    buffer = d.gate_stack(canvas, LANES, y, [("outb", "outb"), ("vss", "vdd"), ("out", "out"), ("vss", "vdd")], [0, 1, 1])
    height = buffer[2].diff.top + 900

    # each NOR's output on both sides of its nfets, joined on met1 over them
    join = LANES.n_left + LANES.n_width // 2
    for stack, ends in ((hold, (0, 2)), (holdb, (0, 2))):
        for end in ends:
            d.via(canvas, join, stack[0][end], "li", "met1", bottom_pad=False)
        canvas.conductor("met1", box(join - 115, stack[0][ends[0]] - 145, join + 115, stack[0][ends[1]] + 145))

    # pads up to met2
    for stack in (inverters, hold, holdb, buffer):
        for pad in stack[1]:
            d.via(canvas, *pad, "met1", "met2")

    def rise(x, bottom, top):
        canvas.conductor("met2", box(x - 100, bottom, x + 100, top))

    # set and reset to the NOR inputs, hold and holdb across, outb to the second and third buffer gates
    (outm_pad, outp_pad), (reset_pad, holdb_pad), (hold_pad, set_pad), (hold_pad2, outb_pad, outb_pad2) = (
        stack[1] for stack in (inverters, hold, holdb, buffer))
    for x, y_strip, y_end in ((UP, inverters[0][0], set_pad[1]), (left, inverters[0][2], reset_pad[1]),
                              (left, hold[0][2], hold_pad2[1]), (right, holdb[0][0], holdb_pad[1]),
                              (right, buffer[0][0], outb_pad2[1])):
        d.via(canvas, x, y_strip, "li", "met2", bottom_pad=False)
        rise(x, min(y_strip, y_end), max(y_strip, y_end))
    canvas.conductor("met2", box(right, set_pad[1] - 100, UP + 100, set_pad[1] + 100))

    # ports: outm and outp out of the bottom edge, out out of the top
    rise(left, 0, outm_pad[1])
    rise(right, 0, outp_pad[1])
    d.via(canvas, UP, buffer[0][2], "li", "met2", bottom_pad=False)
    rise(UP, buffer[0][2], height)
    canvas.label("met2", "outm", left, 200)
    canvas.label("met2", "outp", right, 200)
    canvas.label("met2", "out", UP, height - 200)

    # taps, vss rail at the bottom and vdd rail at the top, each with its met1 spine over its tap
    width = LANES.ntap[1] + 330
    d.tap(canvas, "p", box(LANES.ptap[0], 130, LANES.ptap[1], height - 130))
    d.tap(canvas, "n", box(LANES.ntap[0], 620, LANES.ntap[1], height - 120))
    d.via_array(canvas, box(LANES.ptap[0] + 30, 0, LANES.ptap[1] - 30, height - 620), "li", "met1")
    d.via_array(canvas, box(LANES.ntap[0] + 30, 620, LANES.ntap[1] - 30, height), "li", "met1")
    canvas.wells.insert(box(LANES.p_left - 180, 440, LANES.ntap[1] + 180, height + 60))
    canvas.conductor("met1", box(0, 0, width, 480))
    canvas.conductor("met1", box(0, height - 480, width, height))
    canvas.label("met1", "vss", width // 2, 240)
    canvas.label("met1", "vdd", width // 2, height - 240)
    return canvas.finish()
