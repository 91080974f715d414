"""Deck pieces for the whole-macro benches: the array-line table of each operation, sources and stored patterns."""

import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS, COLUMNS, CAL_ROW = 8, 8, 8
OPS = {"idle": 0, "write": 1, "open": 2, "read": 3, "close": 4, "hold_snm": 5, "read_snm": 6, "write_snm": 7}
TRIMS = [f"trim{bit}" for bit in range(6, -1, -1)]
LOWEST_CELL_SUPPLY = 1.0


def line_names():
    names = []
    for row in range(ROWS + 1):
        names += [f"cut{row}", f"frc{row}", f"sns{row}"] + ([f"wl{row}"] if row < ROWS else [])
    for column in range(COLUMNS):
        names += [f"cfrc{column}", f"csns{column}", f"pbl{column}", f"pblb{column}", f"wbl{column}", f"wblb{column}"]
    return names + ["pfrc", "hq", "hqb", "spin"]


LINES = line_names()


def target_lines(op, row=0, col=0, half=0, din=0):
    """The settled line state of one configuration, as probe_ctrl's decoder gives it. In the SNM
    ops din is the meter bit, which alone turns the pin TG on."""
    state = dict.fromkeys(LINES, 0)
    precharge_all = {f"pbl{c}": 1 for c in range(COLUMNS)} | {f"pblb{c}": 1 for c in range(COLUMNS)}
    state |= precharge_all
    cell_row = row < ROWS
    if op == "idle" or row > CAL_ROW or (row == CAL_ROW and op not in ("hold_snm", "read_snm", "write_snm")):
        return state
    if op == "write":
        state |= {f"wl{row}": 1, f"pbl{col}": 0, f"pblb{col}": 0, f"wbl{col}": int(not din), f"wblb{col}": int(bool(din))}
    elif op in ("open", "close"):
        state[f"cut{row}"] = 1
    elif op == "read":
        state |= {f"cut{row}": 1, f"sns{row}": 1, f"csns{col}": 1, "hq": 1}
    else:
        state |= {f"cut{row}": 1, f"frc{row}": 1, f"sns{row}": 1, f"csns{col}": 1, "pfrc": 1, "spin": int(bool(din)),
                  "hq": int(not half), "hqb": int(bool(half))}
        state |= {f"cfrc{c}": 1 for c in range(COLUMNS)}
        if op != "hold_snm":
            state |= dict.fromkeys(precharge_all, 0)
            if cell_row:
                state[f"wl{row}"] = 1
        if op == "read_snm":
            state |= {f"pbl{col}": 1, f"pblb{col}": 1}
        if op == "write_snm":
            state |= {f"wbl{col}": 1, f"pblb{col}": 1}
    return state


def core_instance(name="xcore"):
    pins = "vdd vss vdd_cell force sense vref clk out trim_sign " + " ".join(TRIMS)
    return f"{name} {pins} " + " ".join(f"l_{line}" for line in LINES) + " snm_core"


def line_sources(state, vdd):
    return [f"vl_{line} l_{line} 0 dc {vdd if state[line] else 0}" for line in LINES]


def line_alters(state, vdd):
    return [f"alter vl_{line} dc = {vdd if state[line] else 0}" for line in LINES]


def pattern_nodesets(stored, vdd, skip_row=None, name="xcore"):
    """stored(row, column) gives q of each cell; the selected row is opened, so it gets none."""
    lines = []
    for row in range(ROWS):
        if row == skip_row:
            continue
        for column in range(COLUMNS):
            q = vdd if stored(row, column) else 0
            lines.append(f".nodeset v({name}.xr{row}.xc{column}.q)={q} v({name}.xr{row}.xc{column}.qb)={vdd - q}")
    return lines


def block_files(defined=()):
    """The blocks' SPICE files, less those whose subcircuit is already defined. The analog top, the
    macro and the comparator's own level are included by the decks themselves."""
    return [path for path in sorted((ROOT / "spice").glob("*.spice"))
            if path.stem not in ("snm_core", "snm_probe", "comparator", *defined)]


def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


# Under HSPICE compatibility, which the kit needs, ngspice solves each DC sweep point from a
# cold start (about 160 Newton iterations a point on the whole macro) unless the circuit holds
# an event-driven instance, when it starts each point from the last. A bridge from ground
# stands in for one in every DC deck.
def extracted_comparator(netlist_text):
    """True where the netlist holds the drawn comparator, extracted, whose leaves' inner nodes are
    flattened (xsampler_bp in place of xsampler.bp)."""
    defined = defined_subcircuits(netlist_text)
    return "comparator" in defined and "cmp_sampler" not in defined


WARM_START = ["awarm [0] [warm] warm_start", ".model warm_start adc_bridge in_low=0.5 in_high=0.5"]


def cell_supply(vdd, environ=os.environ):
    """vdd_cell in volts from SNM_VDD_CELL, or vdd where it is unset."""
    text = environ.get("SNM_VDD_CELL")
    if text is None:
        return vdd
    try:
        cell = float(text)
    except ValueError:
        raise RuntimeError(f"SNM_VDD_CELL={text!r} is not a voltage in volts") from None
    if math.isnan(cell) or not LOWEST_CELL_SUPPLY <= cell <= vdd:
        raise RuntimeError(f"SNM_VDD_CELL={text} is outside {LOWEST_CELL_SUPPLY} V to vdd ({vdd} V): "
                           "above vdd the PMOS gates driven to vdd would not turn off")
    return cell


def require_tied_cell_supply(vdd, bench):
    """Stops a bench that holds vdd_cell at vdd when SNM_VDD_CELL asks for a lower one."""
    if cell_supply(vdd) != vdd:
        raise RuntimeError(f"the {bench} bench runs with vdd_cell at vdd alone: unset SNM_VDD_CELL")


def conditions():
    """Corner, supply and folder from signoff's environment, or typical values when run by hand.
    A configuration that lists only some blocks (col_tg alone, drawn and extracted) gives only those in
    its netlist, so the other blocks' schematics are included from spice/."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    if "SIGNOFF_HEADER" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        others = block_files(defined_subcircuits(netlist.read_text()))
        header = "\n".join([f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}",
                            *(f".include {path}" for path in others)])
    else:
        kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
        temp = float(os.environ.get("SIGNOFF_TEMP", 27))
        cells = "\n".join(f".include {path}" for path in block_files())
        header = f".lib {kit} {os.environ.get('SIGNOFF_PROCESS', 'tt')}\n.temp {temp}\n.param vdd={vdd}\n{cells}"
    return folder, vdd, header


def probe_file(folder):
    """A copy of snm_probe.spice whose co-simulation model is reached by a lower-case path,
    since ngspice lowers the case of sim_args and then finds no file, and runs on with every
    array line at 0."""
    import tempfile
    model = ROOT / "build/rtl/probe_ctrl.vvp"
    if not model.is_file():
        raise RuntimeError(f"{model} is missing: run make rtl")
    link = Path(tempfile.mkdtemp(prefix="snmprobe")) / "probe_ctrl.vvp"
    link.symlink_to(model)
    text = (ROOT / "spice/snm_probe.spice").read_text()
    if "$ROOT/build/rtl/probe_ctrl.vvp" not in text:
        raise RuntimeError("snm_probe.spice no longer names $ROOT/build/rtl/probe_ctrl.vvp")
    copy = folder / "snm_probe.spice"
    copy.write_text(text.replace("$ROOT/build/rtl/probe_ctrl.vvp", str(link)))
    return copy


def comparator_includes():
    """The comparator's own level, unless signoff's netlist holds the drawn and extracted one."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and "comparator" in defined_subcircuits(Path(netlist).read_text()):
        return []
    return [f".include {os.environ.get('SNM_COMPARATOR') or ROOT / 'spice/comparator.spice'}"]


def simulated_probe(folder, options="klu", **settings):
    """The whole macro on the tester's interface, in one transient of the shared library."""
    from snmtester.simulated import SimulatedProbe
    probe = SimulatedProbe(folder / "tester", probe=probe_file(folder), **settings)
    if cell_supply(probe.vdd) != probe.vdd_cell:
        raise RuntimeError(f"the simulated probe holds vdd_cell at {probe.vdd_cell} V: unset SNM_VDD_CELL")
    probe.netlists += [Path(line.split(maxsplit=1)[1]) for line in comparator_includes()]
    probe.header += f"\n.option {options}"
    return probe


def read_table(path, columns):
    """wrdata output: pairs of (scale, value) columns; returns the scale and each value column."""
    import numpy
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise RuntimeError(f"{path}: expected {2 * columns} columns of data, found shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
