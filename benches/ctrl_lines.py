import os
import sys

PINS = ["row3", "row2", "row1", "row0", "col2", "col1", "col0", "op2", "op1", "op0", "half", "din"]
LINES = (
    [f"{kind}{r}" for r in range(8) for kind in ("cut", "frc", "sns", "wl")]
    + ["cut8", "frc8", "sns8"]
    + [f"{kind}{c}" for c in range(8) for kind in ("cfrc", "csns", "pbl", "pblb", "wbl", "wblb")]
    + ["pfrc", "hq", "hqb", "spin"]
)
CUTS = {f"cut{r}" for r in range(9)}
WORDLINES = {f"wl{r}" for r in range(8)}
ACTIVE = (
    {f"frc{r}" for r in range(9)} | {f"sns{r}" for r in range(9)} | WORDLINES
    | {f"cfrc{c}" for c in range(8)} | {f"csns{c}" for c in range(8)}
    | {"pfrc", "hq", "hqb", "spin"}
)
IDLE = frozenset(f"{kind}{c}" for c in range(8) for kind in ("pbl", "pblb"))
BITLINE = {f"{kind}{c}" for c in range(8) for kind in ("pbl", "pblb", "wbl", "wblb")}


def expected(op, row, col, half, din):
    """Set of lines that are on for a configuration. din of an SNM op is the meter bit, which
    alone turns spin on."""
    on = set(IDLE)
    snm = op >= 5
    if op == 0 or row > 8 or (row == 8 and not snm):
        return frozenset(on)
    if op == 1:
        on -= {f"pbl{col}", f"pblb{col}"}
        on.add(f"wblb{col}" if din else f"wbl{col}")
        on.add(f"wl{row}")
    elif op in (2, 4):
        on.add(f"cut{row}")
    elif op == 3:
        on |= {f"cut{row}", f"sns{row}", f"csns{col}", "hq"}
    else:
        on |= {f"cut{row}", f"frc{row}", f"sns{row}", f"csns{col}", "pfrc"}
        if din:
            on.add("spin")
        on |= {f"cfrc{c}" for c in range(8)}
        on.add("hqb" if half else "hq")
        if op in (6, 7):
            if row < 8:
                on.add(f"wl{row}")
            on -= IDLE
            on.add(f"pblb{col}")
            on.add(f"pbl{col}" if op == 6 else f"wbl{col}")
    return frozenset(on)


def read_samples(path):
    """Rows of wrdata output as dictionaries of voltages, keyed by net name."""
    with open(path) as handle:
        header = handle.readline().split()
        names = [name[2:-1].split(".")[-1] if name.startswith("v(") else name for name in header]
        needed = {"time", "vdd", "rst_n"} | set(PINS) | {f"l_{line}" for line in LINES}
        missing = needed - set(names)
        if missing:
            raise ValueError(f"{path}: no column for {', '.join(sorted(missing))}")
        rows = []
        for number, text in enumerate(handle, start=2):
            fields = text.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
            rows.append(dict(zip(names, map(float, fields))))
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} samples")
    return rows


def level(volts, vdd):
    if volts > 0.9 * vdd:
        return 1
    if volts < 0.1 * vdd:
        return 0
    return None


def address(on):
    rows = {int(line[-1]) for line in on if line.startswith(("cut", "frc", "sns", "wl"))}
    cols = {int(line[-1]) for line in on if line.startswith(("csns", "wbl"))}
    return rows, cols


def meter_step(previous, registered):
    """True when the registered pins differ from the previous edge's in the meter bit alone, in an
    SNM op on a row that takes one."""
    op, row = registered[:2]
    return op >= 5 and row <= 8 and previous[:4] == registered[:4] and previous[4] != registered[4]


def check(rows):
    figures = {"samples": len(rows), "configs": 0, "table_misses": 0, "order_violations": 0,
               "unclear_levels": 0, "reset_misses": 0, "edges_to_target_max": 0,
               "meter_steps": 0, "meter_edges": 0, "meter_misses": 0}
    states = []
    for sample in rows:
        vdd = sample["vdd"]
        bits = {}
        for net in ["rst_n"] + PINS + [f"l_{line}" for line in LINES]:
            bits[net] = level(sample[net], vdd)
            if bits[net] is None:
                figures["unclear_levels"] += 1
                bits[net] = 0
        on = frozenset(line for line in LINES if bits[f"l_{line}"])
        value = lambda names: sum(bits[n] << (len(names) - 1 - k) for k, n in enumerate(names))
        config = (value(PINS[7:10]), value(PINS[0:4]), value(PINS[4:7]), bits["half"], bits["din"])
        states.append((bits["rst_n"], config, on))

    run = 0
    reached = None
    metered = False
    last_rows, last_cols = set(), set()
    for index, (reset_free, config, on) in enumerate(states):
        if not reset_free:
            if on != IDLE:
                figures["reset_misses"] += 1
            run = 0
            metered = False
            last_rows, last_cols = set(), set()
            continue
        if index == 0 or not states[index - 1][0]:
            continue

        # edge between the previous sample and this one, with the previous sample's pins
        _, registered, before = states[index - 1]
        if index >= 2 and states[index - 2][0] and states[index - 2][1] == registered:
            run += 1
        else:
            run = 1
            reached = None
            previous = states[index - 2][1] if index >= 2 and states[index - 2][0] else None
            metered = (previous is not None and meter_step(previous, registered)
                       and before == expected(*previous))
            figures["meter_steps"] += metered
        target = expected(*registered)
        if on == target and reached is None:
            reached = run
        if run == 4:
            figures["configs"] += 1
            if on != target:
                figures["table_misses"] += 1
            figures["edges_to_target_max"] = max(figures["edges_to_target_max"], reached or 99)

        # from a settled SNM op, meter alone moves spin on the first edge and no other line
        if metered:
            figures["meter_edges"] += 1
            if on != target:
                figures["meter_misses"] += 1

        cut_moved = (before & CUTS) != (on & CUTS)
        if cut_moved and ((before | on) & ACTIVE):
            figures["order_violations"] += 1
        if (on - before) & WORDLINES and (before & WORDLINES or (before & BITLINE) != IDLE):
            figures["order_violations"] += 1
        if on == IDLE:
            last_rows, last_cols = set(), set()
        else:
            now_rows, now_cols = address(on)
            if (now_rows and last_rows and now_rows != last_rows) or \
               (now_cols and last_cols and now_cols != last_cols):
                figures["order_violations"] += 1
            last_rows = now_rows or last_rows
            last_cols = now_cols or last_cols
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ctrl_lines.txt")
    try:
        figures = check(read_samples(path))
    except (OSError, ValueError) as error:
        print(f"ctrl_lines: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number}")
    misses = ("table_misses", "order_violations", "unclear_levels", "reset_misses", "meter_misses")
    if not figures["configs"] or not figures["meter_steps"] or any(figures[name] for name in misses):
        return 1
    return 0 if figures["edges_to_target_max"] <= 4 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
