"""snm bench: DC force sweeps through the whole macro, read at the sense pin, against the bare cell swept directly."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
from snmtester import butterfly, cal  # noqa: E402
from snmtester.ngspice import run_batch  # noqa: E402

ROW, COLUMN = 5, 2
STEP = 0.005
# the cal drop changes by tens of uV over the sweep and is interpolated at the cell's levels
CAL_STEP = 0.02
MODES = {"hold": "hold_snm", "read": "read_snm", "write": "write_snm"}
# din of the SNM ops: the meter bit, set so that the sweeps read the sense pin
METER = 1


def checkerboard(row, column):
    return (row + column) % 2


def bare_levels(mode, cell):
    """Wordline, bl and blb of the bare cell in each mode, for a cell supplied at cell volts."""
    return {"hold": (0, cell, cell), "read": (cell, cell, cell), "write": (cell, 0, cell)}[mode]


def deck(vdd, header, sweeps, cell=None):
    cell = vdd if cell is None else cell
    lines = ["snm bench", header, ".option klu",
             *macro.comparator_includes(), f".include {macro.ROOT / 'spice/snm_core.spice'}",
             f"vvdd vdd 0 dc {vdd}", "vvss vss 0 dc 0", f"vcell vdd_cell 0 dc {cell}",
             "vforce fsrc 0 dc 0", "rforce fsrc force 50",
             "rmeter sense 0 1g", "cmeter sense 0 100p",
             f"vref vrsrc 0 dc {vdd / 2}", "rref vrsrc vref 50",
             "vclk clk 0 dc 0", "cout out 0 20f",
             *(f"v{pin} {pin} 0 dc 0" for pin in ["trim_sign", *macro.TRIMS]),
             *macro.line_sources(macro.target_lines("idle"), vdd),
             macro.core_instance(),
             "xbare bbl bblb bwl bq bqb fsrc fsrc vdd_cell 0 sram6t",
             "vbwl bwl 0 dc 0", "vbbl bbl 0 dc 0", "vbblb bblb 0 dc 0",
             *macro.pattern_nodesets(checkerboard, cell, skip_row=ROW), *macro.WARM_START,
             ".control"]
    for name, (op, row, half, mode) in sweeps.items():
        wordline, bl, blb = bare_levels(mode, cell)
        lines += macro.line_alters(macro.target_lines(op, row, COLUMN, half, METER), vdd)
        lines += [f"alter vbwl dc = {wordline}", f"alter vbbl dc = {bl}", f"alter vbblb dc = {blb}",
                  f"dc vforce 0 {cell} {CAL_STEP if row == macro.CAL_ROW else STEP}",
                  f"wrdata {name}.txt v(sense) v(bq) v(bqb)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bare_snm(folder, vdd, header, mode, cell=None):
    """SNM of sram6t alone in one mode, both inputs swept by one ideal source."""
    cell = vdd if cell is None else cell
    wordline, bl, blb = bare_levels(mode, cell)
    deck = "\n".join([f"bare cell {mode} butterfly", header, f"vcell vdd_cell 0 dc {cell}", "vin in 0 dc 0",
                      f"vwl wl 0 dc {wordline}", f"vbl bl 0 dc {bl}", f"vblb blb 0 dc {blb}",
                      "xbare bl blb wl q qb in in vdd_cell 0 sram6t", *macro.WARM_START,
                      ".control", f"dc vin 0 {cell} 0.001", f"wrdata bare_{mode}.txt v(q) v(qb)",
                      "quit", ".endc", ".end"]) + "\n"
    run_batch(deck, folder, f"bare_{mode}")
    data = numpy.loadtxt(folder / f"bare_{mode}.txt", ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise RuntimeError(f"bare_{mode}.txt: expected three columns of a sweep, found shape {data.shape}")
    left, right = (data[:, 0], data[:, 1]), (data[:, 0], data[:, 2])
    return butterfly.write_snm(left, right) if mode == "write" else butterfly.hold_snm(left, right)


def curves(folder, name):
    data = numpy.loadtxt(folder / f"{name}.txt", ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise RuntimeError(f"{name}.txt: expected four columns of a sweep, found shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def main():
    folder, vdd, header = macro.conditions()
    cell = macro.cell_supply(vdd)
    sweeps = {}
    for mode, op in MODES.items():
        for half in (0, 1):
            sweeps[f"{mode}_cell_h{half}"] = (op, ROW, half, mode)
            sweeps[f"{mode}_cal_h{half}"] = (op, macro.CAL_ROW, half, mode)
    run_batch(deck(vdd, header, sweeps, cell), folder, "snm")

    points = 0
    for mode in MODES:
        force, sense_left, bare_left, _ = curves(folder, f"{mode}_cell_h0")
        _, sense_right, _, bare_right = curves(folder, f"{mode}_cell_h1")
        cal_force, cal_left, _, _ = curves(folder, f"{mode}_cal_h0")
        _, cal_right, _, _ = curves(folder, f"{mode}_cal_h1")
        points += 2 * len(force) + 2 * len(cal_force)
        left = cal.subtract((force, sense_left), (cal_force, cal_left))
        right = cal.subtract((force, sense_right), (cal_force, cal_right))
        measure = butterfly.write_snm if mode == "write" else butterfly.hold_snm
        structure = measure(left, right)
        bare = measure((force, bare_left), (force, bare_right))
        print(f"{mode}_snm_mv = {structure * 1e3:.3f}")
        print(f"{mode}_bare_snm_mv = {bare * 1e3:.3f}")
        print(f"{mode}_error_pct = {butterfly.error_pct(structure, bare):.4f}")
    print(f"vdd_cell_v = {cell:.3f}")
    print(f"dc_points = {points}")


if __name__ == "__main__":
    main()
