import math
from collections import namedtuple
from dataclasses import dataclass, fields

MODES = ("hold", "read", "write")

# leakage paths that the cal reading does not share with the cell's, as counts of off TGs
# (see the path term below)
SENSE_BUS_TGS = 11
COLUMN_FORCE_TGS = 4
PAD_FORCE_TGS = 32

Terms = namedtuple("Terms", "path bitline force_levels offset noise bisection total_pct")


def checked(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    if positive and not value > 0:
        raise ValueError(f"{name} must be positive, got {value}")
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


class Figures:
    """Named figures in SI units, each checked once; every field must be given, and no other."""

    POSITIVE = ()
    SIGNED = ()

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in self.SIGNED:
                value = float(value)
                if not math.isfinite(value):
                    raise ValueError(f"{field.name} is {value}")
            else:
                value = checked(value, field.name, field.name in self.POSITIVE)
            object.__setattr__(self, field.name, value)

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing or unknown:
            raise ValueError(f"{cls.__name__}: missing {missing}, unknown {unknown}")
        return cls(**{name: values[name] for name in names})


@dataclass(frozen=True)
class Cell(Figures):
    """The bare cell in one mode, from its own sweeps at the corner."""

    snm: float              # S, bare cell's SNM (V)
    path_gain: float        # g_p, SNM change per volt of output-minus-input error on both curves
    curvature: float        # kappa, largest |d2y/dx2| of the curves near the square's corners (1/V)
    bitline_gain: float     # g_bl, SNM change per volt of bl moved by its current
    bitline_current: float  # I_bl, pass-gate current into bl at the square's corner (A)
    bar_gain: float         # g_blb, the same for blb
    bar_current: float      # I_blb

    POSITIVE = ("snm",)
    SIGNED = ("path_gain", "bitline_gain", "bar_gain")


@dataclass(frozen=True)
class Path(Figures):
    """TG and bitline resistances at the square's levels, and off leakage, from block runs."""

    cell_resistance: float       # R_c, cell-size TG on (Ohm)
    cell_leakage: float          # I_c, cell-size TG off at vdd across (A)
    column_resistance: float     # R_t, column TG on
    pad_resistance: float        # R_pf, pad force TG on
    mux_resistance: float        # R_m, half-mux TG on
    mux_leakage: float           # I_m, half-mux TG off, at the split between q and qb
    bitline_resistance: float    # R_bl, what holds bl: precharge PMOS, or the write pull-down
    bar_resistance: float        # R_blb, what holds blb: precharge PMOS

    POSITIVE = ("cell_resistance", "column_resistance", "pad_resistance", "mux_resistance")


@dataclass(frozen=True)
class Comparator(Figures):
    trimmed_offset: float   # V_t, offset at the code found (V)
    trim_step: float        # Delta_t, offset step between adjacent codes near that code
    held_drift: float       # Delta_h, offset change with the code held, trim conditions to the run's
    noise: float            # sigma_n, input-referred rms noise of one decision

    POSITIVE = ("trim_step",)
    SIGNED = ("trimmed_offset", "held_drift")


@dataclass(frozen=True)
class Reading(Figures):
    """How the curve is taken: force step, and for comparator refinement its window and counts."""

    force_step: float       # Delta_F (V)
    window: float = 0.01    # W, full width of the bisection window around the voltmeter reading
    steps: float = 6        # n_b, bisection steps
    decisions: float = 0    # N, decisions a bisection step; 0 is a voltmeter reading

    POSITIVE = ("force_step", "window")


def path_term(cell, path):
    """Residual path drop after cal subtraction.

    The cal subtraction gives each path half the cal drop e = F - s_cal. It takes out exactly
    an error shared by input and output (a shift along the diagonal), and leaves on each curve
    the output-minus-input error u. Eight unselected cells leak onto the column q bus in either
    reading, 8 I_c, which crosses the cal cell's sense and force TGs but only the probe cell's
    sense TG, so u gains 8 I_c R_c. The unselected cal row and the probe row that
    is read swap places between the two readings, which moves at most 2 I_c on the sense bus,
    4 I_c on the column force bus and 32 I_c on the global force bus, and the probe cell's own
    cut TG adds I_c on its input. In the cell's reading the other half's mux TG has q and qb at
    its ends and leaks I_m through mux, column and cell TGs, where the cal cell's two halves sit
    at one level. Both halves take the same force, so I_m is the leakage at the split between
    q and qb that their bitlines make, and it is close to zero in hold and read.
    The other columns' buses sit at the selected one's levels in both readings, so their
    column TGs leak nothing into the path.

        u = (11 I_c) R_c + (4 I_c) R_t + (32 I_c) R_pf + I_m (R_m + R_t + R_c)
        e_path = |g_p| u
    """
    u = (SENSE_BUS_TGS * path.cell_leakage * path.cell_resistance
         + COLUMN_FORCE_TGS * path.cell_leakage * path.column_resistance
         + PAD_FORCE_TGS * path.cell_leakage * path.pad_resistance
         + path.mux_leakage * (path.mux_resistance + path.column_resistance + path.cell_resistance))
    return abs(cell.path_gain) * u


def bitline_term(cell, path):
    """The bitline currents through what holds the bitlines, which the bare cell does not see.

        e_bl = |g_bl| I_bl R_bl + |g_blb| I_blb R_blb
    """
    return (abs(cell.bitline_gain) * cell.bitline_current * path.bitline_resistance
            + abs(cell.bar_gain) * cell.bar_current * path.bar_resistance)


def force_level_term(cell, reading):
    """Linear interpolation between force levels: a chord over a step Delta_F of a curve of
    curvature kappa misses it by at most kappa Delta_F^2 / 8.

        e_F = kappa Delta_F^2 / 8
    """
    return cell.curvature * reading.force_step**2 / 8


def offset_term(comparator):
    """Offset left at the refined points: the trim leaves at most half a step, and the held
    code drifts from the trim conditions to the run's. The voltmeter's cal curve does not
    carry it, so it stays on the refined outputs whole.

        e_off = max(|V_t|, Delta_t / 2) + |Delta_h|
    """
    return max(abs(comparator.trimmed_offset), comparator.trim_step / 2) + abs(comparator.held_drift)


def noise_term(comparator, reading):
    """Noise averaged over the decisions of each bisection step.

        e_n = sigma_n / sqrt(N)
    """
    return comparator.noise / math.sqrt(reading.decisions)


def bisection_term(reading):
    """The level lies within half of the last interval.

        e_b = W 2^-(n_b + 1)
    """
    return reading.window * 2.0 ** -(reading.steps + 1)


def error(cell, path, reading, comparator=None):
    """SNM error of one mode in percent of the bare cell's SNM, with each term in volts.

        E = 100 (e_path + e_bl + e_F + e_off + e_n + e_b) / S

    A voltmeter reading (N = 0) has no comparator terms. The terms are added as magnitudes,
    so E bounds the error that their signs would give.
    """
    path_v = path_term(cell, path)
    bitline_v = bitline_term(cell, path)
    levels_v = force_level_term(cell, reading)
    offset_v = noise_v = bisection_v = 0.0
    if reading.decisions:
        if comparator is None:
            raise ValueError("a comparator reading needs the comparator's figures")
        if reading.decisions < 1 or reading.steps < 1:
            raise ValueError(f"{reading.decisions} decisions and {reading.steps} steps make no bisection")
        offset_v = offset_term(comparator)
        noise_v = noise_term(comparator, reading)
        bisection_v = bisection_term(reading)
    total = path_v + bitline_v + levels_v + offset_v + noise_v + bisection_v
    return Terms(path_v, bitline_v, levels_v, offset_v, noise_v, bisection_v, 100 * total / cell.snm)
