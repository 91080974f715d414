"""drop bench: raw drop across every TG level, before cal subtraction, with the unselected cells holding the worst data."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
import snm  # noqa: E402
from snmtester.ngspice import run_batch  # noqa: E402

STEP = 0.01
CELL = f"xcore.xr{snm.ROW}.xc{snm.COLUMN}"


def uniform(value):
    return lambda row, column: value


def deck(vdd, header, stored, cell=None):
    cell = vdd if cell is None else cell
    base = snm.deck(vdd, header, {}, cell).split(".control")[0].splitlines()
    base = [line for line in base if not line.startswith(".nodeset")]
    lines = base + macro.pattern_nodesets(stored, cell, skip_row=snm.ROW) + [".control"]
    for half in (0, 1):
        node_in, node_out = ("il", "q") if half == 0 else ("ir", "qb")
        for row, name in ((snm.ROW, "cell"), (macro.CAL_ROW, "cal")):
            lines += macro.line_alters(macro.target_lines("read_snm", row, snm.COLUMN, half, snm.METER), vdd)
            lines += [f"dc vforce 0 {cell} {STEP}",
                      f"wrdata {name}_h{half}.txt v(sense) v({CELL}.{node_in}) v({CELL}.{node_out})"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst_drop(folder):
    """Largest drop in volts over both halves: force pin to sense pin on the cal path,
    and force pin to the cell's input plus the cell's output to the sense pin."""
    worst, points = 0.0, 0
    for half in (0, 1):
        force, sense, _, _ = snm.curves(folder, f"cal_h{half}")
        worst = max(worst, float(abs(force - sense).max()))
        force, sense, cell_in, cell_out = snm.curves(folder, f"cell_h{half}")
        worst = max(worst, float((abs(force - cell_in) + abs(cell_out - sense)).max()))
        points += 2 * len(force)
    return worst, points


def main():
    folder, vdd, header = macro.conditions()
    cell = macro.cell_supply(vdd)
    worst, points = 0.0, 0
    for value in (0, 1):
        run = folder / f"q{value}"
        run.mkdir(exist_ok=True)
        run_batch(deck(vdd, header, uniform(value), cell), run, "drop")
        drop, count = worst_drop(run)
        print(f"drop_q{value}_mv = {drop * 1e3:.4f}")
        worst, points = max(worst, drop), points + count
    print(f"raw_drop_pct = {100 * worst / vdd:.4f}")
    print(f"vdd_cell_v = {cell:.3f}")
    print(f"dc_points = {points}")


if __name__ == "__main__":
    main()
