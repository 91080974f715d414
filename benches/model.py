"""model bench: the error model at the run's corner, with its parameters from block runs there, against the
read SNM error of the snm bench's sweep through the whole macro."""

import dataclasses
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cmp_drive  # noqa: E402
import macro  # noqa: E402
import noise  # noqa: E402
import snm  # noqa: E402
import trim  # noqa: E402
from snmtester import butterfly, cal, model  # noqa: E402
from snmtester.ngspice import run_batch  # noqa: E402
from snmtester.search import OutOfRange, trim_search  # noqa: E402

# bare cell: sweep step, bitline moved by this much for its gain, output-minus-input error for
# the path gain
CELL_STEP = 0.001
BITLINE_SHIFT = 0.01
PATH_SHIFT = 0.002
# test currents into an on TG or a bitline, for a few mV of drop outside the TG dead band of ss_cold
CELL_TG_CURRENT = 100e-9
WIDE_TG_CURRENT = 1e-6
BITLINE_CURRENT = 10e-6
TG_STEP = 0.01
# comparator-mode reading printed beside the voltmeter's: the measure bench's settings
REFINE = {"window": 0.01, "steps": 6, "decisions": 1}


def subcircuit(name):
    """Body lines of a block's subcircuit, from signoff's netlist where it holds the block."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    texts = [Path(netlist).read_text()] if netlist else []
    texts.append((macro.ROOT / f"spice/{name}.spice").read_text())
    for text in texts:
        match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\s.*?^\s*\.ends", text)
        if match:
            return match.group(0).splitlines()
    raise RuntimeError(f"no subcircuit {name} in the netlist or in spice/")


def cell_tg():
    """probe_cell's force TG on il, as a subcircuit of its own: a b gate_n gate_p."""
    devices = {}
    for line in subcircuit("probe_cell"):
        words = line.split()
        if words and words[0].lower() in ("xfn0", "xfp0"):
            devices[words[0].lower()] = words
    if len(devices) != 2:
        raise RuntimeError("probe_cell no longer holds the force TG xfn0 and xfp0")
    n, p = devices["xfn0"], devices["xfp0"]
    return [".subckt cell_tg a b en enb vdd vss",
            f"xn a en b vss {' '.join(n[5:])}",
            f"xp a enb b vdd {' '.join(p[5:])}",
            ".ends"]


def blocks_deck(vdd, header):
    """TGs on with a test current at every level, TGs off with vdd across, and col_io's bitlines."""
    lines = ["model bench: TG and bitline blocks", header, *cell_tg(),
             f"vvdd vdd 0 dc {vdd}", "vvss vss 0 dc 0", "vlevel level 0 dc 0", *macro.WARM_START,
             # cell-size TG on
             "xtc level tc vdd 0 vdd 0 cell_tg", f"itc 0 tc dc {CELL_TG_CURRENT}",
             # col_tg: force and q sense TG on
             "xcol vdd vdd level cf level cq 0 cqb vdd 0 col_tg",
             f"icf 0 cf dc {WIDE_TG_CURRENT}", f"icq 0 cq dc {WIDE_TG_CURRENT}", "rcqb cqb 0 1g",
             # pad_tg: force TG and the q half mux on, pin TG off
             "xpad vdd vdd 0 0 level pf level 0 pm psense vdd 0 pad_tg",
             f"ipf 0 pf dc {WIDE_TG_CURRENT}", f"ipm 0 pm dc {WIDE_TG_CURRENT}", "rpsense psense 0 1g",
             # off, vdd across
             "xtcoff vdd lc 0 vdd vdd 0 cell_tg", "vlc lc 0 dc 0",
             "xcoloff 0 0 vdd lcf vdd lcq vdd lcqb vdd 0 col_tg",
             "vlcf lcf 0 dc 0", "vlcq lcq 0 dc 0", "vlcqb lcqb 0 dc 0",
             # the q half mux off, from level to a low and to a high snode
             "xpadoff 0 0 0 0 0 lpf level 0 lpm lpsense vdd 0 pad_tg",
             "xpadhigh 0 0 0 0 0 hpf level vdd hpm hpsense vdd 0 pad_tg",
             "vhpf hpf 0 dc 0", "vhpm hpm vdd dc 0", "vhpsense hpsense vdd dc 0",
             "vlpf lpf 0 dc 0", "vlpm lpm 0 dc 0", "vlpsense lpsense 0 dc 0",
             # col_io: precharge on, and the bl pull-down on with precharge off
             "xpre vdd vdd 0 0 pbl pblb vdd vdd 0 col_io",
             f"ipbl pbl 0 dc {BITLINE_CURRENT}", f"ipblb pblb 0 dc {BITLINE_CURRENT}",
             "xpull 0 0 vdd 0 dbl dblb vdd vdd 0 col_io",
             f"idbl 0 dbl dc {BITLINE_CURRENT}", "rdblb dblb 0 1g",
             ".control",
             "op",
             "let cell_leakage = abs(i(vlc))",
             "let column_leakage = (abs(i(vlcf)) + abs(i(vlcq)) + abs(abs(i(vlcf)) - abs(i(vlcq)))) / 2",
             "let precharge_drop = (2 * v(vdd) - v(pbl) - v(pblb) + abs(v(pbl) - v(pblb))) / 2",
             f"let precharge_resistance = precharge_drop / {BITLINE_CURRENT}",
             f"let pulldown_resistance = v(dbl) / {BITLINE_CURRENT}",
             "print cell_leakage column_leakage precharge_resistance pulldown_resistance",
             f"dc vlevel 0 {vdd} {TG_STEP}",
             f"let r_cell = (v(tc) - v(level)) / {CELL_TG_CURRENT}",
             f"let r_column = (v(cf) + v(cq) - 2 * v(level) + abs(v(cf) - v(cq))) / (2 * {WIDE_TG_CURRENT})",
             f"let r_pad = (v(pf) - v(level)) / {WIDE_TG_CURRENT}",
             f"let r_mux = (v(pm) - v(level)) / {WIDE_TG_CURRENT}",
             "let mux_off = abs(i(vlpm))",
             "let mux_off_high = abs(i(vhpm))",
             "wrdata tg_resistance.txt r_cell r_column r_pad r_mux mux_off mux_off_high",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SWEEPS = {
    # name: mode, bl and blb against their bare levels
    "hold": ("hold", 0.0, 0.0),
    "read": ("read", 0.0, 0.0),
    "write": ("write", 0.0, 0.0),
    "read_bl": ("read", -BITLINE_SHIFT, 0.0),
    "read_blb": ("read", 0.0, -BITLINE_SHIFT),
    "write_bl": ("write", BITLINE_SHIFT, 0.0),
    "write_blb": ("write", 0.0, -BITLINE_SHIFT),
}


def cell_deck(cell, header):
    lines = ["model bench: bare cell", header, f"vcell vdd_cell 0 dc {cell}", "vforce force 0 dc 0",
             "xbare bl blb wl q qb force force vdd_cell 0 sram6t",
             "vwl wl 0 dc 0", "vbl bl 0 dc 0", "vblb blb 0 dc 0", *macro.WARM_START, ".control"]
    for name, (mode, bl_shift, blb_shift) in SWEEPS.items():
        wordline, bl, blb = snm.bare_levels(mode, cell)
        lines += [f"alter vwl dc = {wordline}", f"alter vbl dc = {bl + bl_shift}", f"alter vblb dc = {blb + blb_shift}",
                  f"dc vforce 0 {cell} {CELL_STEP}",
                  f"wrdata cell_{name}.txt v(q) v(qb) i(vbl) i(vblb)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(path, columns):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != columns + 1 or data.shape[0] < 10 or not numpy.all(numpy.isfinite(data)):
        raise RuntimeError(f"{path}: expected {columns + 1} finite columns of a sweep, found shape {data.shape}")
    return data[:, 0], [data[:, k + 1] for k in range(columns)]


def snm_of(mode, left, right):
    measure = butterfly.write_snm if mode == "write" else butterfly.hold_snm
    return measure(left, right)


def square_of(mode, left, right, lobe=None):
    """The square that gives the SNM, and its lobe; with lobe given, that lobe's square."""
    if mode == "write":
        return butterfly.write_square(left, right), None
    squares = butterfly.squares(left, right)
    lobe = lobe or min(squares, key=lambda name: squares[name].side)
    return squares[lobe], lobe


def curvature(force, output, centre, step):
    """Largest |d2y/dx2| by second differences over step, within a step of centre."""
    near = force[(force >= centre - step) & (force <= centre + step)]
    near = numpy.clip(near if near.size else numpy.array([centre]), force[0] + step, force[-1] - step)
    at = lambda x: numpy.interp(x, force, output)
    return float(numpy.max(numpy.abs(at(near + step) - 2 * at(near) + at(near - step)) / step**2))


def cell_figures(folder, mode):
    """The bare cell's model figures in one mode, and the levels of its square's corners."""
    force, (q, qb, i_bl, i_blb) = table(folder / f"cell_{mode}.txt", 4)
    left, right = (force, q), (force, qb)
    base = snm_of(mode, left, right)
    square, lobe = square_of(mode, left, right)
    # the left curve runs on its input x, the right curve on y in the butterfly's frame
    left_in, left_out = square.left
    right_out, right_in = square.right
    # both halves take the same force, so q and qb part only where their bitlines differ
    split = max(abs(float(numpy.interp(level, force, q - qb))) for level in (left_in, right_in))

    shifted = snm_of(mode, (force - PATH_SHIFT / 2, q + PATH_SHIFT / 2), (force - PATH_SHIFT / 2, qb + PATH_SHIFT / 2))
    gains = {}
    for line in ("bl", "blb"):
        name = f"{mode}_{line}"
        if name in SWEEPS:
            moved_force, (moved_q, moved_qb, _, _) = table(folder / f"cell_{name}.txt", 4)
            # a bitline moves one lobe alone, so the lobe that gave the SNM is followed, not the smaller one
            moved, _ = square_of(mode, (moved_force, moved_q), (moved_force, moved_qb), lobe)
            gains[line] = (math.copysign(moved.side, base) - base) / BITLINE_SHIFT
        else:
            gains[line] = 0.0
    figures = model.Cell(
        snm=abs(base),
        path_gain=(shifted - base) / PATH_SHIFT,
        curvature=max(curvature(force, q, left_in, snm.STEP), curvature(force, qb, right_in, snm.STEP)),
        bitline_gain=gains["bl"],
        bitline_current=abs(float(numpy.interp(left_in, force, i_bl))) if mode != "hold" else 0.0,
        bar_gain=gains["blb"],
        bar_current=abs(float(numpy.interp(right_in, force, i_blb))) if mode != "hold" else 0.0,
    )
    return figures, base, (left_in, left_out, right_in, right_out), split


def path_figures(levels, split, resistance, leakage, mode):
    """TG resistances at the largest of the square's corner levels, the off mux TG's leakage with
    the split between q and qb across it from either rail, and what holds each bitline."""
    level, (r_cell, r_column, r_pad, r_mux, mux_low, mux_high) = resistance
    # a pfet at the high rail is barely off, so the same split leaks most there
    mux = max(float(numpy.interp(split, level, mux_low)), float(numpy.interp(level[-1] - split, level, mux_high)))
    at = lambda curve: float(max(numpy.interp(levels, level, curve)))
    holders = {"hold": (0.0, 0.0), "read": (leakage["precharge_resistance"],) * 2,
               "write": (leakage["pulldown_resistance"], leakage["precharge_resistance"])}[mode]
    return model.Path(cell_resistance=at(r_cell), cell_leakage=leakage["cell_leakage"],
                      column_resistance=at(r_column), pad_resistance=at(r_pad),
                      mux_resistance=at(r_mux), mux_leakage=mux,
                      bitline_resistance=holders[0], bar_resistance=holders[1])


def comparator_figures(folder, vdd, temp):
    """Trim code at 27 C and 1.8 V, the offset there and the step around it, and the offset
    with the code held at the run's supply and temperature."""
    _, _, _, header = cmp_drive.environment()
    folder.mkdir(exist_ok=True)
    with cmp_drive.Comparator(folder, header, trim.SEARCH_VDD) as comparator:
        if temp != trim.SEARCH_TEMP:
            comparator.restart(trim.SEARCH_TEMP, trim.SEARCH_VDD)
        try:
            code = trim_search(lambda code: trim.search_decision(comparator, code)).code
        except OutOfRange as error:
            code = error.code
        trimmed = trim.offset_at(comparator, code, *trim.TRIMMED)
        below, above = max(code - 1, -127), min(code + 1, 127)
        step = (trim.offset_at(comparator, above, *trim.TRIMMED) - trim.offset_at(comparator, below, *trim.TRIMMED)) / (above - below)
        drift = 0.0
        if (temp, vdd) != (trim.SEARCH_TEMP, trim.SEARCH_VDD):
            comparator.restart(temp, vdd)
            drift = trim.offset_at(comparator, code, *trim.HELD) - trimmed
        decisions, points = comparator.decisions, comparator.points
    return code, step, trimmed, drift, decisions, points


def noise_deck(header):
    """benches/noise.sp on this run's header, less the blocks that the header already defines."""
    defined = macro.defined_subcircuits(header)
    for line in header.splitlines():
        if line.lower().startswith(".include"):
            path = Path(line.split(maxsplit=1)[1])
            if path.is_file():
                defined |= macro.defined_subcircuits(path.read_text())
    lines = []
    for line in (macro.ROOT / "benches/noise.sp").read_text().replace("$ROOT", str(macro.ROOT)).splitlines():
        if line.lower().startswith(".include"):
            stem = Path(line.split(maxsplit=1)[1]).stem
            if stem in defined:
                continue
            if stem == "comparator":
                lines += macro.comparator_includes()
                continue
        lines.append(line)
        if len(lines) == 1:
            lines.append(header)
    return "\n".join(lines) + "\n"


def transistor_read(folder, vdd, header):
    """The snm bench's read sweeps through the whole macro, and its read SNM error."""
    sweeps = {}
    for half in (0, 1):
        sweeps[f"read_cell_h{half}"] = ("read_snm", snm.ROW, half, "read")
        sweeps[f"read_cal_h{half}"] = ("read_snm", macro.CAL_ROW, half, "read")
    batch = run_batch(snm.deck(vdd, header, sweeps), folder, "snm")
    force, sense_left, bare_left, _ = snm.curves(folder, "read_cell_h0")
    _, sense_right, _, bare_right = snm.curves(folder, "read_cell_h1")
    cal_force, cal_left, _, _ = snm.curves(folder, "read_cal_h0")
    _, cal_right, _, _ = snm.curves(folder, "read_cal_h1")
    left = cal.subtract((force, sense_left), (cal_force, cal_left))
    right = cal.subtract((force, sense_right), (cal_force, cal_right))
    structure = butterfly.read_snm(left, right)
    bare = butterfly.read_snm((force, bare_left), (force, bare_right))
    return structure, bare, butterfly.error_pct(structure, bare), batch.rows


def main():
    start = time.monotonic()
    folder, vdd, header = macro.conditions()
    temp = float(os.environ.get("SIGNOFF_TEMP", 27))
    macro.require_tied_cell_supply(vdd, "model")
    dc_points = time_points = 0

    # transistors first, so the whole macro's ngspice has ended before the comparator loads
    structure, bare, measured, rows = transistor_read(folder / "snm", vdd, header)
    dc_points += rows
    print(f"transistor_read_snm_mv = {structure * 1e3:.3f}")
    print(f"transistor_bare_read_snm_mv = {bare * 1e3:.3f}")
    print(f"transistor_read_error_pct = {measured:.4f}")

    blocks = run_batch(blocks_deck(vdd, header), folder / "blocks", "blocks")
    leakage = {name: blocks.figures[name] for name in
               ("cell_leakage", "column_leakage", "precharge_resistance", "pulldown_resistance")
               if name in blocks.figures}
    if len(leakage) != 4:
        raise RuntimeError("the block deck printed only " + ", ".join(sorted(leakage)))
    level, resistances = table(folder / "blocks/tg_resistance.txt", 6)
    dc_points += blocks.rows

    cells = run_batch(cell_deck(vdd, header), folder / "cell", "cell")
    dc_points += cells.rows

    code, step, trimmed, drift, decisions, points = comparator_figures(folder / "comparator", vdd, temp)
    time_points += points

    spectrum = run_batch(noise_deck(header), folder / "noise", "noise")
    sigma = noise.figures(folder / "noise", temp)["input_noise_mv"] * 1e-3
    time_points += int(spectrum.figures.get("time_points", 0))

    comparator = model.Comparator(trimmed_offset=trimmed, trim_step=abs(step), held_drift=drift, noise=sigma)
    print(f"cell_tg_leakage_na = {leakage['cell_leakage'] * 1e9:.4f}")
    print(f"col_tg_leakage_na = {leakage['column_leakage'] * 1e9:.4f}")
    print(f"mux_tg_leakage_na = {resistances[4][-1] * 1e9:.4f}")
    print(f"precharge_resistance_ohm = {leakage['precharge_resistance']:.3f}")
    print(f"pulldown_resistance_ohm = {leakage['pulldown_resistance']:.3f}")
    print(f"trim_code = {code}")
    print(f"trim_step_mv = {abs(step) * 1e3:.4f}")
    print(f"offset_trimmed_mv = {trimmed * 1e3:.4f}")
    print(f"offset_held_drift_mv = {drift * 1e3:.4f}")
    print(f"input_noise_mv = {sigma * 1e3:.4f}")

    voltmeter = model.Reading(force_step=snm.STEP)
    refined = model.Reading(force_step=snm.STEP, **REFINE)
    predicted = {}
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "tt"), "comparator": dataclasses.asdict(comparator),
              "reading": dataclasses.asdict(voltmeter), "refined": dataclasses.asdict(refined),
              "transistor_read_error_pct": measured}
    for mode in model.MODES:
        figures, signed, corners, split = cell_figures(folder / "cell", mode)
        path = path_figures(corners, split, (level, resistances), leakage, mode)
        terms = model.error(figures, path, voltmeter)
        predicted[mode] = terms.total_pct
        with_comparator = model.error(figures, path, refined, comparator)
        print(f"{mode}_bare_snm_mv = {signed * 1e3:.3f}")
        print(f"{mode}_path_gain = {figures.path_gain:.4f}")
        print(f"{mode}_curvature_per_v = {figures.curvature:.3f}")
        print(f"{mode}_bitline_gain = {figures.bitline_gain:.4f}")
        print(f"{mode}_bitline_current_ua = {figures.bitline_current * 1e6:.3f}")
        print(f"{mode}_bar_gain = {figures.bar_gain:.4f}")
        print(f"{mode}_bar_current_ua = {figures.bar_current * 1e6:.3f}")
        print(f"{mode}_cell_tg_kohm = {path.cell_resistance * 1e-3:.4f}")
        print(f"{mode}_col_tg_kohm = {path.column_resistance * 1e-3:.4f}")
        print(f"{mode}_pad_tg_kohm = {path.pad_resistance * 1e-3:.4f}")
        print(f"{mode}_mux_tg_kohm = {path.mux_resistance * 1e-3:.4f}")
        print(f"{mode}_half_split_mv = {split * 1e3:.3f}")
        print(f"{mode}_mux_tg_leakage_na = {path.mux_leakage * 1e9:.4f}")
        for name in ("path", "bitline", "force_levels"):
            print(f"{mode}_{name}_mv = {getattr(terms, name) * 1e3:.5f}")
        for name in ("offset", "noise", "bisection"):
            print(f"{mode}_refined_{name}_mv = {getattr(with_comparator, name) * 1e3:.5f}")
        print(f"{mode}_error_pct = {terms.total_pct:.4f}")
        print(f"{mode}_refined_error_pct = {with_comparator.total_pct:.4f}")
        record[mode] = {"cell": dataclasses.asdict(figures), "path": dataclasses.asdict(path)}

    # the parameters of this run, for the model's records outside CI
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"gap_pp = {abs(predicted['read'] - measured):.4f}")
    print(f"dc_points = {dc_points}")
    print(f"decisions = {decisions}")
    print(f"time_points = {time_points}")
    print(f"bench_seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
