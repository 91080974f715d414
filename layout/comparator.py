"""comparator: the six leaves placed about the axis x = 0 and wired. From the bottom: the sampler with
inp and inn leaving the bottom edge, the latch on it, cmp_sr, and the trim array, whose bits come in
at the top edge with clk. The bias stands left of the sampler and the phase generator right of it.
vss runs up a met3 trunk on the left edge and vdd up one on the right."""

import klayout.db as db

import cmp_bias
import cmp_latch
import cmp_phase
import cmp_sampler
import cmp_sr
import cmp_trim
import devices as d
from devices import box, wire

SAMPLER_H = cmp_sampler.HEIGHT
SR_GAP, TRIM_GAP = 800, 1300
BIAS_X = -cmp_sampler.EDGE - 1600 - 10960
PHASE_X = 13400
SR_X = -1935  # puts cmp_sr's outm and outp pins 260 nm either side of the axis
VSS_TRUNK = (-25600, -25000)
VDD_TRUNK = (26000, 26600)
SIDE_VIA = 12800  # via stacks between the sampler's gate lines and the phase generator, 1.34 um from the MIMs
BOTTOM = -1200
OUT_Y_ABOVE_SR = 660


def labels_of(cell):
    found = {}
    layout = cell.layout()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            found[shape.text_string] = (info.layer, shape.text_pos.x, shape.text_pos.y)
    return found


def draw(layout):
    canvas = d.Canvas(layout, "comparator")
    cells = {name: module.draw(layout) for name, module in (
        ("sampler", cmp_sampler), ("latch", cmp_latch), ("sr", cmp_sr), ("trim", cmp_trim),
        ("bias", cmp_bias), ("phase", cmp_phase))}
    heights = {name: cell.bbox().top for name, cell in cells.items()}
    latch_y = SAMPLER_H
    sr_y = latch_y + heights["latch"] + SR_GAP
    trim_y = sr_y + heights["sr"] + TRIM_GAP
    origins = {"sampler": (0, 0), "latch": (0, latch_y), "sr": (SR_X, sr_y), "trim": (0, trim_y),
               "bias": (BIAS_X, 0), "phase": (PHASE_X, 0)}
    for name, (x, y) in origins.items():
        canvas.place(cells[name], x, y)
    pins = {name: {net: (layer, x + origins[name][0], y + origins[name][1]) for net, (layer, x, y) in
                   labels_of(cells[name]).items()} for name in cells}
    top_edge = trim_y + heights["trim"] + 500

    # sampler gate lines out to the phase generator's tracks
    for net, y in (cmp_sampler.BELOW | cmp_sampler.ABOVE).items():
        wire(canvas, "met1", cmp_sampler.EDGE, y, SIDE_VIA, y, 290)
        d.via(canvas, SIDE_VIA, y, "met1", "met3")
        x, y_tap = cmp_phase.PORTS[net]
        wire(canvas, "met3", SIDE_VIA, y, PHASE_X + x, y, 300)
        d.via(canvas, PHASE_X + x, y, "met2", "met3")

    # tailon and eval from the latch's right edge
    for net in ("tailon", "eval"):
        x, y = cmp_phase.PORTS[net]
        wire(canvas, "met3", cmp_latch.EDGE - 150, y, PHASE_X + x, y, 300)
        d.via(canvas, PHASE_X + x, y, "met2", "met3")

    # outm and outp from the latch's risers onto cmp_sr's pins, the same jog on both sides
    latch_top = latch_y + heights["latch"]
    jog = latch_top + SR_GAP // 2
    for side in (-1, 1):
        wire(canvas, "met2", side * cmp_latch.RISER, latch_top - 100, side * cmp_latch.RISER, jog, 200)
        wire(canvas, "met2", side * cmp_latch.RISER, jog, side * 260, jog, 200)
        wire(canvas, "met2", side * 260, jog, side * 260, sr_y + 300, 200)

    # p and q straight up from the latch into the trim array
    for side in (-1, 1):
        wire(canvas, "met2", side * cmp_latch.DRAIN_TRACK, latch_top - 100, side * cmp_latch.DRAIN_TRACK, trim_y + 300, 200)

    # out: above cmp_sr, on met3 to the left and on met4 over the vss trunk to the edge
    _, out_x, out_top = pins["sr"]["out"]
    out_y = sr_y + heights["sr"] + OUT_Y_ABOVE_SR
    wire(canvas, "met2", out_x, out_top, out_x, out_y, 200)
    d.via(canvas, out_x, out_y, "met2", "met3")
    wire(canvas, "met3", out_x, out_y, VSS_TRUNK[1] + 1200, out_y, 300)
    d.via(canvas, VSS_TRUNK[1] + 1200, out_y, "met3", "met4")
    wire(canvas, "met4", VSS_TRUNK[1] + 1200, out_y, VSS_TRUNK[0] - 400, out_y, 300)
    canvas.label("met4", "out", VSS_TRUNK[0] - 250, out_y)

    # inp and inn down to the bottom edge
    for net, side in (("inp", -1), ("inn", 1)):
        x = side * -cmp_sampler.INPUT_X
        wire(canvas, "met2", x, BOTTOM, x, 300, 200)
        canvas.label("met2", net, x, BOTTOM + 150)

    # vcm from the bias spine onto the sampler's vcm line
    _, spine_x, _ = pins["bias"]["vcm"]
    vcm_y = cmp_sampler.VCM
    wire(canvas, "met3", spine_x, vcm_y, -cmp_sampler.EDGE + 300, vcm_y, 600)
    d.via(canvas, spine_x, vcm_y, "met1", "met3")

    # bits and clk to the top edge
    for net in list(cmp_trim.INPUT_DROPS) + ["trim_sign"]:
        _, x, y = pins["trim"][net]
        wire(canvas, "met3", x, y, x, top_edge, 300)
        canvas.label("met3", net, x, top_edge - 200)
    clk_x, clk_y = cmp_phase.PORTS["clk"]
    clk_x += PHASE_X
    clk_via = heights["phase"] + 700
    wire(canvas, "met2", clk_x, clk_y - 200, clk_x, clk_via, 200)
    d.via(canvas, clk_x, clk_via, "met2", "met4")
    wire(canvas, "met4", clk_x, clk_via, clk_x, top_edge, 300)
    canvas.label("met4", "clk", clk_x, top_edge - 200)

    # vss: trunk on the left edge and a met3 strap from each block's rail
    trunk = (VSS_TRUNK[0] + VSS_TRUNK[1]) // 2
    straps = []
    # bias rail at its foot
    straps.append((BIAS_X + 260, 240, "met1"))
    # the sampler's vss line, carried left to the trunk and right over the phase generator's substrate taps
    wire(canvas, "met3", trunk, cmp_sampler.VSS, PHASE_X + 6120 + 285, cmp_sampler.VSS, 600)
    for x in (285, 6120 + 285):
        d.via(canvas, PHASE_X + x, cmp_sampler.VSS, "met1", "met3")
    # latch, cmp_sr and the trim array
    _, _, latch_vss = pins["latch"]["vss"]
    wire(canvas, "met1", -cmp_latch.EDGE, latch_vss, -cmp_latch.EDGE - 700, latch_vss, 480)
    straps.append((-cmp_latch.EDGE - 400, latch_vss, "met1"))
    _, _, sr_vss = pins["sr"]["vss"]
    straps.append((SR_X + 285, sr_vss, "met1"))
    trim_vss = pins["trim"]["vss"][1]
    straps.append((trim_vss, trim_y + 245, "met1"))
    for x, y, layer in straps:
        d.via(canvas, x, y, layer, "met3")
        wire(canvas, "met3", trunk, y, x, y, 300)
    canvas.conductor("met3", box(VSS_TRUNK[0], 0, VSS_TRUNK[1], straps[-1][1] + 300))
    canvas.label("met3", "vss", trunk, 300)

    # vdd: trunk on the right edge, straps likewise
    trunk = (VDD_TRUNK[0] + VDD_TRUNK[1]) // 2
    wire(canvas, "met3", -21500, cmp_sampler.VDD, trunk, cmp_sampler.VDD, 600)
    for x in (5645, 6120 + 5645):
        d.via(canvas, PHASE_X + x, cmp_sampler.VDD, "met1", "met3")
    # bias rail, reached on met4 down from the sampler's vdd line
    _, _, bias_vdd = pins["bias"]["vdd"]
    d.via(canvas, -21500, bias_vdd, "met1", "met4")
    d.via(canvas, -21500, cmp_sampler.VDD, "met3", "met4")
    wire(canvas, "met4", -21500, bias_vdd, -21500, cmp_sampler.VDD, 300)
    straps = []
    _, _, latch_vdd = pins["latch"]["vdd"]
    straps.append((cmp_latch.EDGE - 300, latch_vdd))
    _, _, sr_vdd = pins["sr"]["vdd"]
    straps.append((SR_X + 4260 - 285, sr_vdd))
    trim_vdd = pins["trim"]["vdd"][1]
    straps.append((trim_vdd, trim_y + cmp_trim.DRIVER_Y + 300))
    for x, y in straps:
        d.via(canvas, x, y, "met1", "met3")
        wire(canvas, "met3", x, y, trunk, y, 300)
    canvas.conductor("met3", box(VDD_TRUNK[0], cmp_sampler.VDD - 300, VDD_TRUNK[1], straps[-1][1] + 300))
    canvas.label("met3", "vdd", trunk, cmp_sampler.VDD)
    return canvas.finish()
