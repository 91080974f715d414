"""readpath bench: a few dynamic reads on the whole macro, with the read path saved.

The step case reads a stored one after a stored zero, so the sense node and the bottom plate
rise late in the track phase. The sweep case is the pattern bench's read_snm case: a sweep of
one cell that ends at vdd, at once a write to another row of that column, then reads of the
swept column, each after a read of the opposite value in the column beside it.
"""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
import pattern  # noqa: E402

SWEEP_ROW, SWEEP_COLUMN, NEXT_ROW = pattern.SWEEP_ROW, pattern.SWEEP_COLUMN, pattern.NEXT_ROW
METER = pattern.METER
NEIGHBOUR = SWEEP_COLUMN - 1

# cells as (row, column)
STEP_WRITES = ((2, 1), (2, 2))
STEP_READS = ((2, 2), (2, 1), (2, 2), (2, 1))
SWEEP_WRITES = tuple((row, column) for row in range(5) for column in (NEIGHBOUR, SWEEP_COLUMN))
SWEEP_REWRITES = ((SWEEP_ROW, NEIGHBOUR), (SWEEP_ROW, SWEEP_COLUMN))
SWEEP_READS = tuple((row, column) for row in range(5) for column in (NEIGHBOUR, SWEEP_COLUMN))

CORE = "xdut.xcore"
COMPARATOR = f"{CORE}.xcmp"
PATH = {
    "snode": f"{CORE}.snode", "gq": f"{CORE}.gq",
    "bp": f"{COMPARATOR}.xsampler.bp", "bn": f"{COMPARATOR}.xsampler.bn",
    "vip": f"{COMPARATOR}.vip", "vim": f"{COMPARATOR}.vim", "vcm": f"{COMPARATOR}.vcm",
    "p": f"{COMPARATOR}.p", "q": f"{COMPARATOR}.q", "out": "out",
}
for _column in sorted({column for _, column in STEP_READS + SWEEP_READS}):
    PATH |= {f"qc{_column}": f"{CORE}.qc{_column}", f"fb{_column}": f"{CORE}.fb{_column}"}
for _row, _column in sorted(set(STEP_READS + SWEEP_READS)):
    PATH[f"cell{_row}{_column}"] = f"{CORE}.xr{_row}.xc{_column}.q"
AT_EDGE = ("snode", "bp", "bn", "vip", "vim", "vcm")


def path_nodes(netlist_text):
    """The nodes to save; an extracted comparator flattens the sampler's plates to xsampler_bp
    and xsampler_bn."""
    if macro.extracted_comparator(netlist_text):
        return PATH | {"bp": f"{COMPARATOR}.xsampler_bp", "bn": f"{COMPARATOR}.xsampler_bn"}
    return dict(PATH)


def levels_at(time, waves, edge, names=AT_EDGE):
    """Each named wave at the sampling edge, between the time points either side of it."""
    time = numpy.asarray(time)
    if not time[0] < edge <= time[-1]:
        raise ValueError(f"edge at {edge:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return {name: float(numpy.interp(edge, time, waves[name])) for name in names}


def sweep(tester, probe, vdd, want):
    """read_snm ending at vdd, then at once a write to another row with the force buses left there;
    the force source then returns to 0 V, slewing as a bench supply does."""
    tester.configure("read_snm", SWEEP_ROW, SWEEP_COLUMN, din=METER)
    probe.session.set("vforce", vdd, pattern.FORCE_SLEW)
    probe.wait(1e-6)
    tester.write(NEXT_ROW, SWEEP_COLUMN, want[(NEXT_ROW, SWEEP_COLUMN)])
    probe.session.set("vforce", 0.0, pattern.FORCE_SLEW)
    probe.wait(pattern.FORCE_SLEW)
    for cell in SWEEP_REWRITES:
        tester.write(*cell, want[cell])
    probe.wait(200e-9)


def main():
    folder, vdd, _ = macro.conditions()
    folder = folder / "readpath"
    folder.mkdir(exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    nodes = path_nodes(Path(netlist).read_text() if netlist else "")
    probe = macro.simulated_probe(folder, pattern.OPTIONS, max_step=pattern.MAX_STEP,
                                  config_period=pattern.CONFIG_PERIOD, save=list(nodes.values()))
    want = {cell: pattern.checkerboard(*cell) for cell in set(STEP_WRITES + SWEEP_WRITES)}
    reads = []
    with probe:
        tester = pattern.Tester(probe)
        probe.reset()
        probe.set_force(0.0)
        probe.set_vref(vdd / 2)

        for cell in STEP_WRITES:
            tester.write(*cell, want[cell])
        for cell in STEP_READS:
            reads.append(("step", cell, tester.read(*cell)))
        tester.idle()

        for cell in SWEEP_WRITES:
            tester.write(*cell, want[cell])
        sweep(tester, probe, vdd, want)
        for cell in SWEEP_READS:
            reads.append(("sweep", cell, tester.read(*cell)))
        tester.idle()

        session = probe.session
        time = session.vector("time")
        waves = {name: session.vector(node) for name, node in nodes.items()}
        points = session.points
        edges = [decided - pattern.DECIDE for _, _, decided in tester.reads]

    # the waves stay in the run folder for a closer look, and are never committed
    numpy.savez_compressed(folder / "waves.npz", time=time, **waves)
    errors = 0
    for (case, (row, column), got), edge in zip(reads, edges):
        wrote = want[(row, column)]
        errors += got != wrote
        levels = ", ".join(f"{name} {value:.3f} V" for name, value in levels_at(time, waves, edge).items())
        print(f"{case} read of row {row} column {column} at {edge * 1e9:.1f} ns: wrote {wrote}, read {got}; {levels}")
    print(f"bit_errors = {errors}")
    print(f"bits_read = {len(reads)}")
    print(f"time_points = {points}")


if __name__ == "__main__":
    main()
