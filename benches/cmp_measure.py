"""Figures of the comparator benches, computed from simulated values."""

import math

import numpy

BOLTZMANN = 1.380649e-23


def finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def sweep_figures(offsets):
    """Range, largest step and wrong-way steps of a trim sweep.

    offsets maps each signed code to its offset in volts; every code from -127 to 127 must be
    there. The offset rises with the code, so a step between adjacent codes that falls is a
    wrong-way step."""
    codes = list(range(-127, 128))
    missing = [code for code in codes if code not in offsets]
    if missing:
        raise ValueError(f"{len(missing)} codes have no offset, the first {missing[0]}")
    values = numpy.array([finite(offsets[code], f"offset at code {code}") for code in codes])
    steps = numpy.diff(values)
    zero = values[127]
    return {
        "range_positive_mv": (values[-1] - zero) * 1e3,
        "range_negative_mv": (zero - values[0]) * 1e3,
        "step_max_mv": float(numpy.max(numpy.abs(steps))) * 1e3,
        "nonmonotonic_steps": int(numpy.count_nonzero(steps < 0)),
    }


def sinc_weighted_power(frequency, density, window):
    """Variance of noise of one-sided density (V/sqrt(Hz)) averaged over a window of length window.

    An integrating latch weights its input noise by |sin(pi f T) / (pi f T)|^2, so white noise
    of density e gives e^2 / (2 T)."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be vectors of the same length")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))):
        raise ValueError("the noise spectrum holds a value that is not finite")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if numpy.any(density < 0):
        raise ValueError("a noise density is negative")
    window = finite(window, "integration time")
    if window <= 0:
        raise ValueError(f"integration time {window} s is not positive")
    argument = numpy.pi * frequency * window
    weight = (numpy.sin(argument) / argument) ** 2
    return float(numpy.trapezoid(density**2 * weight, frequency))


def input_noise(latch_variance, attenuation, sampled_capacitance, sampling_capacitance, temperature):
    """Input-referred rms noise in volts: the latch's share and the kT/C of both top plates.

    Each top plate holds kT/C_top at the instant its switch opens; the two are uncorrelated and
    reach the latch attenuated like the signal, so at the input they add 2 kT C_top / C_s^2."""
    attenuation = finite(attenuation, "attenuation")
    if not 0 < attenuation <= 1:
        raise ValueError(f"an attenuation of {attenuation} is outside (0, 1]")
    for value, name in ((latch_variance, "latch variance"), (sampled_capacitance, "top-plate capacitance"),
                        (sampling_capacitance, "sampling capacitance")):
        if not finite(value, name) > 0:
            raise ValueError(f"{name} {value} is not positive")
    kelvin = finite(temperature, "temperature") + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {temperature} C is below absolute zero")
    sampled = 2 * BOLTZMANN * kelvin * sampled_capacitance / sampling_capacitance**2
    return math.sqrt(latch_variance / attenuation**2 + sampled)
