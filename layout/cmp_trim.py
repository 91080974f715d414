"""cmp_trim: the trim capacitors in four rows at the bottom, one row of binary weights and one for each
segment, their gates p on the left and q on the right; above them three rows of line drivers, each
row holding P drivers on the left and their mirror image on the right, and on top the row of shared
bit inverters. The rows are gate stacks turned to run along x; the nets between rows drop on met3."""

import klayout.db as db

import devices as d
from devices import Stack, box, wire

MIRROR = db.Trans(db.Trans.M90)
ALONG = db.Trans(db.Trans.M45)

LANES = d.Lanes(ptap=(140, 430), n_left=960, n_width=1680, pads=(3010, 3530), p_left=3900, p_width=3360,
                ntap=(7540, 7830))
TRACKS = [1170, 1630, 2090, 2550, 3010, 3530, 3990, 4450, 4910, 5370, 5830, 6290, 6750]
ROW = 8160
SPACE = 400
CENTRE_GAP = 8000

# capacitor rows from the bottom, and the slots of each row from the axis outwards
CAP_ROWS = ["s3", "s2", "s1", "bits"]
CAP_Y, CAP_PITCH = 900, 1530
SLOTS = [420, 420, 840, 1680, 3360, 6720]
SLOT_GAP = 500
CAP_IN = 4000
GATE_TRACK = 3600  # p and q
CAP_LENGTH = 250

# driver rows from the bottom, each listing its lines from the outer end inwards
DRIVER_ROWS = [["2", "1", "0"], ["4", "s1", "3"], ["s3", "s2"]]
DRIVER_Y = 7000
ROW_GAP = 300
SEGMENT_DROPS = {"s1": -12500, "s2": -13500, "s3": -14500}

# drops from the bit row into the driver rows, and the bits' own drops from the top edge
CENTRE_DROPS = {"trim_sign": -4050, "nb0": -3150, "nb1": -2250, "nb2": -1350, "nb3": -450, "nb4": 450,
                "ns1": 1350, "ns2": 2250, "ns3": 3150, "sign_b": 4050}
INPUT_DROPS = {"trim0": -9000, "trim1": -8100, "trim2": -7200, "trim3": -6300, "trim4": 6300, "trim5": 7200,
               "trim6": 8100}


def names(line, side):
    """Net names of one line: its input, NOR output, the pfets' inner node and the line itself."""
    tag = ("p" if side == "p" else "q") + ("s" + line[1] if line.startswith("s") else line)
    source = "n" + line if line.startswith("s") else "nb" + line
    return {"in": source, "a": "a" + tag, "e": "e" + tag + "m", "c": "c" + tag,
            "sign": "trim_sign" if side == "p" else "sign_b"}


def line_stacks(line, side):
    """The NOR and the inverter of one line, outer end first; the q side's are mirror images."""
    net = names(line, side)
    nor = Stack([(net["a"], "vdd"), ("vss", net["e"]), (net["a"], net["a"])], [net["in"], net["sign"]],
                columns=[0, 1])
    if line.startswith("s"):
        inverter = Stack([(net["c"], net["c"]), ("vss", "vdd"), (net["c"], net["c"])], [net["a"]] * 2, 1680, 3360,
                         columns=[0, 1])
    else:
        n_width, p_width = (1680, 3360) if line == "4" else (840, 1680)
        inverter = Stack([("vss", "vdd"), (net["c"], net["c"])], [net["a"]], n_width, p_width, columns=[0])
    if side == "p":
        return [inverter, nor]
    return [Stack(stack.strips[::-1], stack.gates[::-1], stack.n_width, stack.p_width, stack.length,
                  stack.columns[::-1]) for stack in (nor, inverter)]


def decoder_stacks():
    stacks = [Stack([("vss", "vdd"), (f"nb{bit}", f"nb{bit}")], [f"trim{bit}"]) for bit in range(5)]
    stacks.append(Stack([("ns1", "vdd"), ("vss", "s1m"), ("ns1", "ns1")], ["trim6", "trim5"]))
    stacks.append(Stack([("vss", "vdd"), ("ns2", "ns2")], ["trim6"]))
    stacks.append(Stack([("ns3", "ns3"), ("s3m", "vdd"), ("vss", "ns3")], ["trim6", "trim5"], 420, 420))
    stacks.append(Stack([("vss", "vdd"), ("sign_b", "sign_b")], ["trim_sign"]))
    return stacks


def cap_slots():
    """Left edge and width of each slot, from the axis outwards, on the left."""
    slots, x = [], -CAP_IN
    for width in SLOTS:
        slots.append((x - width, width))
        x -= width + SLOT_GAP
    return slots


def bit_drops():
    slots = cap_slots()
    return {str(bit): slots[bit + 1][0] + slots[bit + 1][1] // 2 for bit in range(5)}


def cap_rows(canvas):
    """The capacitor rows of one side, drawn on the left: each device one finger of its schematic width,
    the row's gate one poly line to the pad column. Returns {line: (x, y) of its landing}."""
    landings = {}
    slots = cap_slots()
    pads = []
    for row, name in enumerate(CAP_ROWS):
        y = CAP_Y + row * CAP_PITCH
        devices = []
        for slot, (x, width) in enumerate(slots):
            if name == "bits" and slot == 0:
                continue
            devices.append((slot, d.mos(canvas, "n", x, y, width, CAP_LENGTH)))
        gate = devices[0][1].gates[0]
        outer = slots[-1][0] - d.ENDCAP
        canvas.rect(d.POLY, box(outer, gate.bottom, -GATE_TRACK, gate.top))
        d.poly_contact(canvas, -GATE_TRACK, gate.center().y, along_x=True)
        pads.append(gate.center().y)
        if name == "bits":
            for slot, device in devices:
                x = slots[slot][0] + slots[slot][1] // 2
                low, high = device.strips[0]["y"], device.strips[1]["y"]
                for y_strip in (low, high):
                    d.via(canvas, x, y_strip, "met1", "met2")
                wire(canvas, "met2", x, low, x, high, 200)
                landings[str(slot - 1)] = (x, high)
            continue
        for k in (0, 1):
            metals = [device.strips[k]["met1"] for _, device in devices]
            canvas.conductor("met1", box(min(m.left for m in metals), min(m.bottom for m in metals),
                                         max(m.right for m in metals), max(m.top for m in metals)))
        inner = devices[0][1]
        x = slots[0][0] + slots[0][1] // 2
        wire(canvas, "met1", x, inner.strips[0]["y"], x, inner.strips[1]["y"], 230)
        landings[name] = (SEGMENT_DROPS[name], devices[0][1].strips[1]["y"])
    wire(canvas, "met1", -GATE_TRACK, pads[0], -GATE_TRACK, pads[-1], 230)
    d.via(canvas, -GATE_TRACK, pads[0], "met1", "met2")
    wire(canvas, "met2", -GATE_TRACK, 0, -GATE_TRACK, pads[0], 200)
    return landings


def row_view(canvas, x, y):
    """Gate stacks drawn along x from (x, y): a stack's height runs along x and its lanes up from y."""
    return canvas.view(db.Trans(x, y) * ALONG)


def driver_row(lines):
    """The stacks of one driver row: P lines outer to inner, the centre gap, and their mirror images."""
    left = [stack for line in lines for stack in line_stacks(line, "p")]
    right = [stack for line in reversed(lines) for stack in line_stacks(line, "q")]
    return left + [CENTRE_GAP] + right


def row_length(stacks, ports):
    """Length along x of a row of stacks as Column.build draws it."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return d.Column(d.Canvas(scratch, "scratch"), LANES, TRACKS, SPACE).build(stacks, 0, ports)


def tap_row(canvas, x, y, length):
    """Taps of one row along its two edges, each with met1 over it, and the well over the pfet lane."""
    view = canvas.view(db.Trans(x, y) * ALONG)
    d.tap(view, "p", box(LANES.ptap[0], 130, LANES.ptap[1], length - 130))
    d.tap(view, "n", box(LANES.ntap[0], 130, LANES.ntap[1], length - 130))
    d.via_array(view, box(LANES.ptap[0] + 30, 0, LANES.ptap[1] - 30, length - 620), "li", "met1")
    d.via_array(view, box(LANES.ntap[0] + 30, 620, LANES.ntap[1] - 30, length), "li", "met1")
    canvas.wells.insert(box(x - 60, y + LANES.p_left - 180, x + length + 60, y + LANES.ntap[1] + 180))


def drop(canvas, x, top, bottom, landings):
    """A met3 drop at x from top down to bottom, landing on met2 at each y of landings."""
    wire(canvas, "met3", x, bottom, x, top, 300)
    for y in landings:
        d.via(canvas, x, y, "met2", "met3", shape={"met2": "tall"})


def draw(layout):
    canvas = d.Canvas(layout, "cmp_trim")

    # capacitor rows, p on the left and q mirrored on the right
    landings = cap_rows(canvas)
    cap_rows(canvas.view(MIRROR))

    # driver rows and the bit row, all centred on the axis and as long as the longest
    rows = [driver_row(lines) for lines in DRIVER_ROWS]
    decoder = decoder_stacks()
    row_ports = []
    for lines in DRIVER_ROWS:
        ports = {}
        for line in lines:
            for side, sign in (("p", 1), ("q", -1)):
                net = names(line, side)
                ports[net["c"]] = sign * (SEGMENT_DROPS.get(line) or bit_drops()[line])
                ports[net["sign"]] = CENTRE_DROPS[net["sign"]]
        row_ports.append(ports)
    decoder_ports = CENTRE_DROPS | INPUT_DROPS
    lengths = [row_length(stacks, ports) for stacks, ports in zip(rows, row_ports)]
    half = max(max(lengths) // 2, -cap_slots()[-1][0] + 300, row_length(decoder, decoder_ports) // 2)
    half = d.snap(half + 200, 10)

    placed = []
    y = DRIVER_Y
    for stacks, ports, length in zip(rows + [decoder], row_ports + [decoder_ports], lengths + [row_length(decoder, decoder_ports)]):
        start = half - length // 2
        view = row_view(canvas, -half, y)
        column = d.Column(view, LANES, TRACKS, SPACE)
        column.build(stacks, start, tuple(ports))
        tracks = column.route({net: x + half for net, x in ports.items()})
        tap_row(canvas, -half, y, 2 * half)
        placed.append((y, {net: y + track for net, track in tracks.items()}))
        y += ROW + ROW_GAP
    top = y - ROW_GAP

    # bits from the top edge into the bit row; trim_sign on down to every driver row
    edge = top + 600
    decoder_y, decoder_tracks = placed[-1]
    for net, x in INPUT_DROPS.items():
        drop(canvas, x, edge, decoder_tracks[net], [decoder_tracks[net]])
        canvas.label("met3", net, x, edge - 200)
    for net, x in CENTRE_DROPS.items():
        hits = [tracks[net] for _, tracks in placed if net in tracks]
        high = edge if net == "trim_sign" else max(hits)
        drop(canvas, x, high, min(hits), hits)
    canvas.label("met3", "trim_sign", CENTRE_DROPS["trim_sign"], edge - 200)

    # line drops from each driver row onto the capacitor rows
    for (row_y, tracks), lines in zip(placed, DRIVER_ROWS):
        for line in lines:
            for side, sign in (("p", 1), ("q", -1)):
                net = names(line, side)["c"]
                x, y_land = landings[line]
                drop(canvas, sign * x, tracks[net], y_land, [tracks[net], y_land])
                if line.startswith("s"):
                    d.via(canvas, sign * x, y_land, "met1", "met2")

    # substrate tap under the capacitors, vss on the left end and vdd on the right
    d.tap(canvas, "p", box(-half + 60, 100, half - 60, 390), metal=True)
    canvas.conductor("met1", box(-half, 40, half, 450))
    canvas.conductor("met1", box(-half, 40, -half + 480, top))
    canvas.conductor("met1", box(half - 480, DRIVER_Y, half, top))
    canvas.label("met1", "vss", -half + 240, top - 300)
    canvas.label("met1", "vdd", half - 240, top - 300)
    canvas.label("met2", "p", -GATE_TRACK, 150)
    canvas.label("met2", "q", GATE_TRACK, 150)
    return canvas.finish()
