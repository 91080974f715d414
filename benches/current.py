"""current bench: average vdd current of the whole macro over 2 us of 10 MHz decisions.

The macro holds hold_snm on the cal row with vdd/2 forced, as in trimming, and the comparator
decides every cycle. probe_ctrl runs in the co-simulation, so the power of its own cells is not
in this figure; its flop outputs come from the bridges, not from vdd.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
from snmtester.ngspice import run_batch  # noqa: E402

START, STOP = 0.5e-6, 2.5e-6
CONFIG = {"op": 5, "row": 8, "col": 2}


def pin_levels(vdd):
    bits = {}
    for name, width in (("op", 3), ("row", 4), ("col", 3)):
        for bit in range(width):
            bits[f"{name}{bit}"] = vdd * ((CONFIG[name] >> bit) & 1)
    return bits | {"half": 0, "din": 0}


def deck(vdd, header, probe):
    edge = "1n"
    lines = ["current bench", header, ".option klu",
             f".include {macro.ROOT / 'spice/snm_core.spice'}", *macro.comparator_includes(),
             f".include {probe}",
             f"vvdd vdd_src 0 dc {vdd}", "rvdd vdd_src vdd 0.5", f"vcell cell_src 0 dc {vdd}", "rcell cell_src vdd_cell 0.5",
             f"vforce fsrc 0 dc {vdd / 2}", "rforce fsrc force 50", "cforce force 0 100p",
             f"vref vrsrc 0 dc {vdd / 2}", "rref vrsrc vref 50",
             "rmeter sense 0 1g", "cmeter sense 0 100p", "cout out 0 20f",
             f"vclk clk_src 0 pulse(0 {vdd} {START - 50e-9} {edge} {edge} 49n 100n)", "rclk clk_src clk 50",
             f"vrst rst_src 0 pwl(0 0 40n 0 41n {vdd})", "rrst rst_src rst_n 50",
             f"vcfg cfg_src 0 pulse(0 {vdd} 60n {edge} {edge} 9n 20n 6)", "rcfg cfg_src cfg_clk 50"]
    for pin, level in pin_levels(vdd).items():
        lines += [f"v{pin} {pin}_src 0 dc {level}", f"r{pin} {pin}_src {pin} 50"]
    for pin in ["trim_sign", *macro.TRIMS]:
        lines.append(f"v{pin} {pin} 0 dc 0")
    lines += ["xdut vdd 0 vdd_cell force sense vref clk out trim_sign " + " ".join(macro.TRIMS)
              + " rst_n cfg_clk row3 row2 row1 row0 col2 col1 col0 op2 op1 op0 half din snm_probe",
              f".tran 0.1n {STOP} 0 20n",
              f".meas tran supply avg i(vvdd) from={START} to={STOP}",
              f".meas tran cell avg i(vcell) from={START} to={STOP}",
              ".end"]
    return "\n".join(lines) + "\n"


def measured(figures, name):
    if name not in figures:
        raise RuntimeError(f"the measure {name} is missing from the log")
    return figures[name]


def main():
    folder, vdd, header = macro.conditions()
    macro.require_tied_cell_supply(vdd, "current")
    run = run_batch(deck(vdd, header, macro.probe_file(folder)), folder, "current")
    # the source delivers current out of its positive node, which ngspice counts negative
    print(f"supply_ua = {-measured(run.figures, 'supply') * 1e6:.3f}")
    print(f"cell_supply_ua = {-measured(run.figures, 'cell') * 1e6:.3f}")
    print(f"decisions = {round((STOP - START) * 10e6)}")
    print(f"time_points = {run.rows}")


if __name__ == "__main__":
    main()
