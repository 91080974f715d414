"""comparator_mode bench: the whole tester sequence of the measure bench for hold, read and write
SNM at one corner, against the bare cell swept directly. No row uses it; `make comparator-mode`
runs it at every corner.

The code is found at 27 C and 1.8 V on the corner's process, as a test program finds it, in a
run of its own; the corner's run holds it, checks the comparator against the voltmeter on the
cal path, and measures the three modes."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
import measure  # noqa: E402
import snm  # noqa: E402
from snmtester import butterfly, procedure  # noqa: E402
from snmtester.ngspice import parse_figures  # noqa: E402

TRIM_TEMP, TRIM_VDD = 27.0, 1.8
# the held code is checked against the voltmeter at 0.3 V, where the cal path settled within
# 1.7 us in the settling bench at ss_cold, while near vdd/2 it was still 24 mV off after 100 us;
# the sampler resets the latch's inputs to vcm whatever the level, so the offset is expected to
# move little with it
HELD_LEVEL = 0.3

# the settling bench at ss_cold needs 5.2 us after a force step near 0.3 and 1.6 V, so every
# corner gets 6 us here, against the 4 us of the measure bench at tt
SETTLE = 6e-6 + measure.FORCE_EDGE / 2


def trim_settings(folder):
    """Header and supply of the trim's conditions on the corner's process."""
    if "SIGNOFF_HEADER" not in os.environ:
        return {"vdd": TRIM_VDD, "temp": TRIM_TEMP, "corner": os.environ.get("SIGNOFF_PROCESS", "tt")}
    source = Path(os.environ["SIGNOFF_HEADER"])
    text, temps = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {TRIM_TEMP:g}", source.read_text())
    if temps != 1:
        raise RuntimeError(f"{source}: expected one .temp line, found {temps}")
    text = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={TRIM_VDD:g}", text)
    path = Path(folder) / "trim_header.spice"
    path.write_text(text)
    return {"vdd": TRIM_VDD, "header": f".include {path}"}


def probe_settings():
    return {"max_step": measure.MAX_STEP, "config_period": measure.CONFIG_PERIOD, "force_edge": measure.FORCE_EDGE}


def trim_run(folder):
    """The trim at 27 C and 1.8 V, in a process of its own, since the shared library loads the
    logic's co-simulation once a process."""
    (folder / "trim").mkdir(exist_ok=True)
    probe = macro.simulated_probe(folder / "trim", **probe_settings(), **trim_settings(folder))
    with probe:
        probe.reset()
        trimmed = procedure.trim(probe, col=measure.COLUMN, count=1, settle=measure.TRIM_SETTLE)
        print(f"trim_code = {trimmed.code}")
        print(f"trim_drop_mv = {trimmed.drop * 1e3:.4f}")
        print(f"trim_decisions = {probe.decisions}")
        print(f"trim_time_points = {probe.time_points}")


def trimmed_code(folder):
    run = subprocess.run([sys.executable, __file__, "trim"], capture_output=True, text=True)
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"the trim run failed with status {run.returncode}, see {folder / 'trim.log'}")
    figures = parse_figures(run.stdout.splitlines())
    missing = {"trim_code", "trim_drop_mv", "trim_decisions", "trim_time_points"} - set(figures)
    if missing:
        raise RuntimeError(f"the trim run printed no {', '.join(sorted(missing))}")
    return figures


def main():
    folder, vdd, header = macro.conditions()
    if sys.argv[1:] == ["trim"]:
        trim_run(folder)
        return
    row, column = measure.ROW, measure.COLUMN
    values = [(row + c) % 2 for c in range(macro.COLUMNS)]
    bare = {mode: snm.bare_snm(folder, vdd, header, mode) for mode in snm.MODES}
    trim = trimmed_code(folder)

    results = {}
    probe = macro.simulated_probe(folder, **probe_settings())
    with probe:
        probe.reset()
        probe.set_trim(int(trim["trim_code"]))
        shift = procedure.held_offset(probe, col=column, level=HELD_LEVEL, settle=SETTLE)
        for mode, op in snm.MODES.items():
            # every measurement destroys the row's data, so the row is written before each
            procedure.write_row(probe, row, values)
            before = probe.decisions
            coarse = procedure.levels(probe.vdd_cell, measure.COARSE_STEP)
            rough = {half: procedure.sweep(probe, op, row, column, half, coarse, SETTLE, settled=True)
                     for half in (0, 1)}
            left_corners, right_corners = procedure.corners(op, rough[0], rough[1])
            forces = measure.fine_levels(probe.vdd_cell, [*left_corners, *right_corners])
            try:
                result = procedure.measure(probe, op, row, column, forces, refine_points=measure.REFINE_POINTS,
                                           drop=shift, window=measure.WINDOW, steps=measure.STEPS,
                                           count=1, settle=SETTLE,
                                           cal_forces=procedure.levels(probe.vdd_cell, measure.CAL_STEP), taken=rough,
                                           record=lambda raw, cal, mode=mode: measure.write_curves(
                                               folder / f"curves_{mode}.txt", raw, cal))
            except ValueError as error:
                # a refined level outside its window is a result of this corner, not a crash
                print(f"{mode}: {error}", file=sys.stderr)
                results[mode] = None
                continue
            results[mode] = (result.snm, probe.decisions - before)
        time_points = probe.time_points

    for name in ("trim_code", "trim_decisions", "trim_time_points"):
        print(f"{name} = {int(trim[name])}")
    print(f"trim_drop_mv = {trim['trim_drop_mv']:.4f}")
    print(f"held_offset_mv = {shift * 1e3:.4f}")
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
