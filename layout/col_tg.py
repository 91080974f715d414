"""col_tg: the column force TG and the q and qb sense TGs with their gate drivers, as one tile of the
column pitch. Tiles abut side by side: the rails and the global buses cross each tile from edge to edge."""

import devices as d
from devices import box

PITCH = 4600

# across the tile: substrate tap, n devices, well, p devices, well tap
PTAP = (140, 430)
NX, PX = 960, 2420  # left edges of the drivers' n and p diffusion
FINGER = 840  # the drivers' pfet fingers; their nfet fingers are half as wide
TG_N, TG_P = 900, 2300  # left edges of the TG nfets and pfets, each one 4.2 um finger along y
TG_WIDTH = 4200
WELL_LEFT, WELL_RIGHT = 2120, 4170
NTAP = (3700, 3990)
LEFT, GAP_PAD, RIGHT = 600, 1950, 3310  # met2 of fe and se, drivers' input pads, met2 of feb and seb

# more met2 tracks, and the heights of the met3 in each TG row
CSNS_TRACK = 200
COLUMN_TRACKS = {"fbus": 3750, "qbus": 1540, "qbbus": 2390}  # qbus and qbbus mirrored about the TG gap
GLOBAL_BUS, COLUMN_BRIDGE = 1000, 3200

# along the tile
VSS_RAIL, VDD_RAIL = (0, 480), (640, 1120)
DRIVER_HEIGHT = 290 + 150 + 280 + 150 + 290
BELOW_TG = 650  # from a driver's diffusion up to the TG above it, its gate pads between
BETWEEN_TG = 830  # from one TG's diffusion up to the next, past the lower gates' end caps
PAD_DROP = 320  # from a TG's diffusion down to its gate pads


def driver(canvas, y, output_side):
    """An inverter from y up: an nfet of two 420 nm fingers and a pfet of two 840 nm fingers on the same two
    gates, the output on the outer strips and the sources in the middle, tied by li to the taps. The input
    pad sits in the gap between the devices. The output's two strips are joined on met1 at the LEFT or
    RIGHT column, and taken up to met2 there. Returns (input pad centre, output met1 strips)."""
    n = d.mos(canvas, "n", NX, y, FINGER // 2, 150, 2, metal=False, right_cap=PX - NX - FINGER // 2 + d.ENDCAP)
    p = d.mos(canvas, "p", PX, y, FINGER, 150, 2, metal=False, left_cap=0)
    middle = n.strips[1]["y"]
    canvas.conductor("li", box(PTAP[0] + 60, middle - 85, n.strips[1]["li"].right, middle + 85))
    canvas.conductor("li", box(p.strips[1]["li"].left, middle - 85, NTAP[1] - 60, middle + 85))
    d.poly_contact(canvas, GAP_PAD, middle)
    column = LEFT if output_side == "left" else RIGHT
    strips = []
    for k in (0, 2):
        strips.append(d.contact_row(canvas, n.strips[k]["y"], n.strips[k]["li"].left, p.strips[k]["li"].right,
                                    metal_left=column - 160, metal_right=column + 160))
    canvas.conductor("met1", box(column - 160, strips[0].bottom, column + 160, strips[1].top))
    d.via(canvas, column, strips[1].center().y, "met1", "met2")
    return (GAP_PAD, middle), strips


def tg(canvas, y):
    """A TG from y up: nfet and pfet of one 4.2 um finger each, gates along y with their pads below.
    The nfet's left strip and the pfet's right strip are the column bus, joined on met3 at COLUMN_BRIDGE;
    the two inner strips are the global bus, joined on met1 across the gap and taken up to the global
    bus's met3 at GLOBAL_BUS. A column bus track lands on the bridge below the strips' vias."""
    n = d.mos_along_y(canvas, "n", TG_N, y, TG_WIDTH, 150, bottom_cap=PAD_DROP)
    p = d.mos_along_y(canvas, "p", TG_P, y, TG_WIDTH, 150, bottom_cap=PAD_DROP)
    column = [d.metal_strip(canvas, n.strips[0]["li"]), d.metal_strip(canvas, p.strips[1]["li"])]
    inner = [d.metal_strip(canvas, n.strips[1]["li"]), d.metal_strip(canvas, p.strips[0]["li"])]

    middle = (n.diff.right + p.diff.left) // 2
    level = y + GLOBAL_BUS
    canvas.conductor("met1", box(inner[0].left, level - 115, inner[1].right, level + 115))
    d.via(canvas, middle, level, "met1", "met3")
    canvas.conductor("met3", box(0, level - 300, PITCH, level + 300))

    level = y + COLUMN_BRIDGE
    for strip in column:
        d.via(canvas, strip.center().x, level + 300, "met1", "met3")
    bridge = canvas.conductor("met3", box(column[0].center().x - 245, level - 550, column[1].center().x + 245, level + 550))

    pads = []
    for device in (n, p):
        x = device.gates[0].center().x
        d.poly_contact(canvas, x, y - PAD_DROP)
        pads.append((x, y - PAD_DROP))
    return {"bridge": bridge, "n_pad": pads[0], "p_pad": pads[1], "bottom": y, "top": n.diff.top}


def track(canvas, x, bottom, top, width=200):
    return canvas.conductor("met2", box(x - width // 2, bottom, x + width // 2, top))


def draw(layout):
    canvas = d.Canvas(layout, "col_tg")
    drivers, rows = {}, {}

    # bottom up: drivers of the force TG, the force TG, drivers of the sense TGs, the two sense TGs
    y = 1300
    for first, second, names in (("f1", "f2", ["f"]), ("s1", "s2", ["q", "qb"])):
        drivers[first] = driver(canvas, y, "right")
        drivers[second] = driver(canvas, y + DRIVER_HEIGHT + 300, "left")
        y += 2 * DRIVER_HEIGHT + 300 + BELOW_TG
        for name in names:
            rows[name] = tg(canvas, y)
            y = rows[name]["top"] + BETWEEN_TG
        y = rows[names[-1]]["top"] + 400
    height = y

    # taps, well and rails
    top_tap = height - 140
    d.tap(canvas, "p", box(PTAP[0], VSS_RAIL[0] + 130, PTAP[1], top_tap))
    d.tap(canvas, "n", box(NTAP[0], VDD_RAIL[0] + 60, NTAP[1], top_tap))
    canvas.wells.insert(box(WELL_LEFT, VDD_RAIL[0] - 120, WELL_RIGHT, top_tap + 180))
    for rail, (x0, x1) in ((VSS_RAIL, PTAP), (VDD_RAIL, NTAP)):
        canvas.conductor("met1", box(0, rail[0], PITCH, rail[1]))
        joint = canvas.conductor("li", box(x0 + 60, rail[0] + 60, x1 - 60, rail[1] - 60))
        d.cut_array(canvas, d.CUTS["li"].layer, joint, 170, 190, 0, 0)
    canvas.label("met1", "vss", PITCH // 2, sum(VSS_RAIL) // 2)
    canvas.label("met1", "vdd", PITCH // 2, sum(VDD_RAIL) // 2)

    # cfrc and csns in from the pad side
    f1_in, s1_in = drivers["f1"][0], drivers["s1"][0]
    track(canvas, GAP_PAD, 0, f1_in[1])
    d.via(canvas, *f1_in, "met1", "met2")
    track(canvas, CSNS_TRACK, 0, s1_in[1])
    canvas.conductor("met2", box(CSNS_TRACK - 100, s1_in[1] - 100, GAP_PAD, s1_in[1] + 100))
    d.via(canvas, *s1_in, "met1", "met2")
    canvas.label("met2", "cfrc", GAP_PAD, 200)
    canvas.label("met2", "csns", CSNS_TRACK, 200)

    # each first driver's output to the second's input and the TG pfets, each second's to the TG nfets
    for first, second, names in (("f1", "f2", ["f"]), ("s1", "s2", ["q", "qb"])):
        second_in = drivers[second][0]
        last = rows[names[-1]]
        track(canvas, RIGHT, drivers[first][1][1].center().y, last["p_pad"][1])
        canvas.conductor("met2", box(GAP_PAD, second_in[1] - 100, RIGHT, second_in[1] + 100))
        d.via(canvas, *second_in, "met1", "met2")
        track(canvas, LEFT, drivers[second][1][1].center().y, last["n_pad"][1])
        for name in names:
            (nx, pad_y), (px, _) = rows[name]["n_pad"], rows[name]["p_pad"]
            canvas.conductor("met1", box(LEFT - 160, pad_y - 145, nx, pad_y + 145))
            canvas.conductor("met1", box(px, pad_y - 145, RIGHT + 160, pad_y + 145))
            d.via(canvas, LEFT, pad_y, "met1", "met2")
            d.via(canvas, RIGHT, pad_y, "met1", "met2")

    # global buses on met3 across the tile, column buses on met2 out of the top edge; qbus and qbbus
    # both start at the q TG's bridge, so that the two have the same length
    start = rows["q"]["bridge"].center().y - 300
    for name, bus, column in (("f", "gf", "fbus"), ("q", "gq", "qbus"), ("qb", "gqb", "qbbus")):
        row, x = rows[name], COLUMN_TRACKS[column]
        canvas.label("met3", bus, 300, row["bottom"] + GLOBAL_BUS)
        bridge = row["bridge"]
        level = bridge.center().y - 300
        canvas.conductor("met3", box(min(bridge.left, x - 245), bridge.bottom, max(bridge.right, x + 245), bridge.top))
        d.via(canvas, x, level, "met2", "met3")
        track(canvas, x, level if column == "fbus" else start, height)
        canvas.label("met2", column, x, height - 150)

    return canvas.finish()
