"""cmp_phase: the phase generator as one column of gate stacks, nfets on the left and pfets on the right,
its nets on met2 tracks over the column. The delay stages are the 1 um long inverters."""

import klayout.db as db

import devices as d
from devices import Stack, box, wire

LANES = d.Lanes(ptap=(140, 430), n_left=960, n_width=1000, pads=(2330, 2850), p_left=3220, p_width=2000,
                ntap=(5500, 5790))
TRACKS = [1340, 1800, 2330, 2850, 3420, 3880, 4340, 4800]
WIDTH = LANES.ntap[1] + 330
OUTPUTS = ("tailon", "top", "topb", "trk", "trkb", "sh", "shb", "eval")
LONG = 1000


def inverter(net_in, net_out, n_width=420, p_width=840, length=150, flip=False):
    strips = [("vss", "vdd"), (net_out, net_out)]
    return Stack(strips[::-1] if flip else strips, [net_in], n_width, p_width, length)


def pair(net_in, middle, net_out, n_width, p_width, length=150):
    """Two inverters on one source strip: net_in to middle below it, middle to net_out above."""
    return Stack([(middle, middle), ("vss", "vdd"), (net_out, net_out)], [net_in, middle], n_width, p_width, length)


def nand(out, first, second, inner, width=840):
    """Series nfets from out down to vss, parallel pfets."""
    return Stack([(out, out), (inner, "vdd"), ("vss", out)], [first, second], width, width)


def nor(out, first, second, inner):
    """Parallel nfets, series pfets from vdd up to out."""
    return Stack([(out, "vdd"), ("vss", inner), (out, out)], [first, second])


# the column next to the sampler: the switch drives, the gap between trk and sh, the non-overlap pair
NEAR = [
    inverter("a", "trkb"),
    inverter("trkb", "trk", 840, 1680, flip=True),
    pair("b", "shb", "sh", 840, 1680),
    inverter("a", "adm", 420, 420, LONG),
    inverter("adm", "ad", flip=True),
    inverter("b", "bdm", 420, 420, LONG),
    inverter("bdm", "bd", flip=True),
    nor("a", "x", "bd", "as"),
    nor("b", "xb", "ad", "bs"),
    inverter("xb", "x"),
    nor("xb", "t2", "t3", "xs"),
    pair("bd", "e1m", "e2m", 420, 420, LONG),
    pair("e2m", "e3m", "t5", 420, 420, LONG),
]

# the far column: clock input, top-plate reset, delay line, tail and latch release
FAR = [
    inverter("topb", "top", 1000, 2000),
    pair("topb", "t1m", "t1", 420, 420, LONG),
    pair("t1", "t2m", "t2", 420, 420, LONG),
    pair("t2", "t3m", "t3", 420, 420, LONG),
    nand("tailb", "topb", "t1", "tls"),
    inverter("tailb", "tailon", 1000, 2000),
    nand("evalb", "topb", "t5", "evs"),
    inverter("evalb", "eval", 1000, 2000),
    inverter("ckb", "topb", 1000, 2000, flip=True),
    inverter("clk", "ckb"),
]
LINKS = ("t2", "t3", "t5")  # from one column to the other, on met3 above both


def taps():
    """The height at which each output is taken off to its block, with the phase generator and the
    sampler both standing on y = 0 and the latch on the sampler, as the comparator places them."""
    import cmp_latch
    import cmp_sampler

    scratch = db.Layout()
    scratch.dbu = 0.001
    latch = cmp_latch.draw(scratch)
    labels = {}
    for layer in scratch.layer_indexes():
        for shape in latch.shapes(layer).each(db.Shapes.STexts):
            labels[shape.text_string] = shape.text_pos.y
    heights = cmp_sampler.BELOW | cmp_sampler.ABOVE
    heights |= {net: cmp_sampler.HEIGHT + labels[net] for net in ("tailon", "eval")}
    return heights


# where each port's track is, filled in by draw: {net: (x, y)}
PORTS = {}


def draw(layout):
    canvas = d.Canvas(layout, "cmp_phase")
    heights = taps()
    columns = {}
    for name, stacks, x in (("near", NEAR, 0), ("far", FAR, WIDTH)):
        view = canvas.view(db.Trans(x, 0))
        column = d.Column(view, LANES, TRACKS)
        ports = tuple(net for net in ("clk",) + OUTPUTS + LINKS if any(net in stack.gates or
                      any(net in strip for strip in stack.strips) for stack in stacks))
        column.build(stacks, 900, ports)
        columns[name] = column, x, ports
    height = max(column.top for column, _, _ in columns.values()) + 900 + 800 * len(LINKS)
    tracks = {}
    for name, (column, x, ports) in columns.items():
        reach = {net: "top" if net in LINKS + ("clk",) else heights[net] for net in ports}
        placed = column.route(reach, (0, height - 800 * len(LINKS) - 300))
        tracks[name] = {net: track + x for net, track in placed.items()}

    # links across, each on its own met3 level
    for k, net in enumerate(LINKS):
        y = height - 800 * len(LINKS) - 300 + 800 * k
        ends = [tracks[name][net] for name in columns]
        for x in ends:
            canvas.conductor("met2", box(x - 100, y - 800 * k - 100, x + 100, y + 100))
            d.via(canvas, x, y, "met2", "met3")
        wire(canvas, "met3", min(ends), y, max(ends), y, 300)

    # taps with met1 over them, the vss rail at the bottom and the vdd rail at the top
    for x in (0, WIDTH):
        view = canvas.view(db.Trans(x, 0))
        d.tap(view, "p", box(LANES.ptap[0], 130, LANES.ptap[1], height - 130))
        d.tap(view, "n", box(LANES.ntap[0], 620, LANES.ntap[1], height - 120))
        d.via_array(view, box(LANES.ptap[0] + 30, 0, LANES.ptap[1] - 30, height - 620), "li", "met1")
        d.via_array(view, box(LANES.ntap[0] + 30, 620, LANES.ntap[1] - 30, height), "li", "met1")
        canvas.wells.insert(box(x + LANES.p_left - 180, 440, x + LANES.ntap[1] + 180, height + 60))
    canvas.conductor("met1", box(0, 0, 2 * WIDTH, 480))
    canvas.conductor("met1", box(0, height - 480, 2 * WIDTH, height))
    canvas.label("met1", "vss", WIDTH // 2, 240)
    canvas.label("met1", "vdd", WIDTH // 2, height - 240)

    clk = tracks["far"]["clk"]
    canvas.conductor("met2", box(clk - 100, height - 800 * len(LINKS) - 400, clk + 100, height))
    canvas.label("met2", "clk", clk, height - 150)
    PORTS.clear()
    PORTS["clk"] = (clk, height)
    for net in OUTPUTS:
        name = "near" if net in tracks["near"] else "far"
        canvas.label("met2", net, tracks[name][net], heights[net])
        PORTS[net] = (tracks[name][net], heights[net])
    return canvas.finish()
