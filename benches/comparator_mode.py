"""comparator_mode bench: the whole tester sequence of the measure bench for hold, read and write
SNM at one corner, against the bare cell swept directly. No row uses it; `make comparator-mode`
runs it at every corner."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
import measure  # noqa: E402
import snm  # noqa: E402
from snmtester import butterfly, procedure  # noqa: E402
from snmtester.ngspice import run_batch  # noqa: E402

# the settling bench at ss_cold needs 5.2 us after a force step near 0.3 and 1.6 V, so every
# corner gets 6 us here, against the 4 us of the measure bench at tt
SETTLE = 6e-6 + measure.FORCE_EDGE / 2


def bare_snm(folder, vdd, header, mode):
    """SNM of sram6t alone in one mode, both inputs swept by one ideal source."""
    wordline, bl, blb = snm.bare_levels(mode, vdd)
    deck = "\n".join([f"bare cell {mode} butterfly", header, f"vdd vdd 0 dc {vdd}", "vin in 0 dc 0",
                      f"vwl wl 0 dc {wordline}", f"vbl bl 0 dc {bl}", f"vblb blb 0 dc {blb}",
                      "xbare bl blb wl q qb in in vdd 0 sram6t", *macro.WARM_START,
                      ".control", f"dc vin 0 {vdd} 0.001", f"wrdata bare_{mode}.txt v(q) v(qb)",
                      "quit", ".endc", ".end"]) + "\n"
    run_batch(deck, folder, f"bare_{mode}")
    data = numpy.loadtxt(folder / f"bare_{mode}.txt", ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise RuntimeError(f"bare_{mode}.txt: expected three columns of a sweep, found shape {data.shape}")
    left, right = (data[:, 0], data[:, 1]), (data[:, 0], data[:, 2])
    return butterfly.write_snm(left, right) if mode == "write" else butterfly.hold_snm(left, right)


def main():
    folder, vdd, header = macro.conditions()
    row, column = measure.ROW, measure.COLUMN
    values = [(row + c) % 2 for c in range(macro.COLUMNS)]
    bare = {mode: bare_snm(folder, vdd, header, mode) for mode in snm.MODES}

    results = {}
    probe = macro.simulated_probe(folder, max_step=measure.MAX_STEP, config_period=measure.CONFIG_PERIOD,
                                  force_edge=measure.FORCE_EDGE)
    with probe:
        probe.reset()
        trimmed = procedure.trim(probe, col=column, count=1)
        trim_decisions = probe.decisions
        for mode, op in snm.MODES.items():
            # every measurement destroys the row's data, so the row is written before each
            procedure.write_row(probe, row, values)
            before = probe.decisions
            coarse = procedure.levels(vdd, measure.COARSE_STEP)
            rough = {half: procedure.sweep(probe, op, row, column, half, coarse, SETTLE) for half in (0, 1)}
            left_corners, right_corners = procedure.corners(op, rough[0], rough[1])
            forces = measure.fine_levels(vdd, [*left_corners, *right_corners])
            try:
                result = procedure.measure(probe, op, row, column, forces, refine_points=measure.REFINE_POINTS,
                                           drop=trimmed.drop, window=measure.WINDOW, steps=measure.STEPS,
                                           count=1, settle=SETTLE,
                                           record=lambda raw, cal, mode=mode: measure.write_curves(
                                               folder / f"curves_{mode}.txt", raw, cal))
            except ValueError as error:
                # a refined level outside its window is a result of this corner, not a crash
                print(f"{mode}: {error}", file=sys.stderr)
                results[mode] = None
                continue
            results[mode] = (result.snm, probe.decisions - before)
        time_points = probe.time_points

    print(f"trim_code = {trimmed.code}")
    print(f"trim_decisions = {trim_decisions}")
    for mode in snm.MODES:
        print(f"{mode}_bare_snm_mv = {bare[mode] * 1e3:.3f}")
        if results[mode] is None:
            print(f"{mode}_failed = 1")
            continue
        value, decisions = results[mode]
        print(f"{mode}_snm_mv = {value * 1e3:.3f}")
        print(f"{mode}_error_pct = {butterfly.error_pct(value, bare[mode]):.4f}")
        print(f"{mode}_decisions = {decisions}")
    print(f"time_points = {time_points}")
    if any(value is None for value in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
