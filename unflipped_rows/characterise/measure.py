"""Delays, slews, charges and energies read from transient waveforms."""

import numpy

DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


class MeasureError(RuntimeError):
    pass


def crossings(time, wave, level, rising):
    over = (numpy.asarray(wave) - level) * (1 if rising else -1)
    at = numpy.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return [float(time[k] + (time[k + 1] - time[k]) * over[k] / (over[k] - over[k + 1])) for k in at]


def one_crossing(time, wave, level, rising, what):
    found = crossings(time, wave, level, rising)
    if len(found) != 1:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"{what} crosses {level:.4g} V {edge} {len(found)} times, not once")
    return found[0]


def edge(time, wave, supply, rising, what):
    """(50% crossing time, 20% to 80% transition time) of one edge between 0 and supply."""
    middle = one_crossing(time, wave, DELAY_THRESHOLD * supply, rising, what)
    lower = one_crossing(time, wave, SLEW_LOWER * supply, rising, what)
    upper = one_crossing(time, wave, SLEW_UPPER * supply, rising, what)
    return middle, abs(upper - lower)


def settled(wave, supply, rising, share=0.02):
    if len(wave) == 0:
        raise MeasureError("the waveform holds no samples, so it cannot have settled")
    target = supply if rising else 0.0
    return abs(float(wave[-1]) - target) <= share * supply


def delivered_charge(time, current):
    """Charge a source delivered into the circuit, less its standing current at the end of the run.

    ngspice gives a source's current flowing into its positive node from the circuit, so a supply
    that delivers charge shows a negative current.
    """
    current = -(numpy.asarray(current, dtype=float) - float(current[-1]))
    return float(numpy.sum((current[1:] + current[:-1]) / 2 * numpy.diff(time)))


def ramp_duration(slew):
    """A straight rail-to-rail ramp whose 20% to 80% time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def ramp(start_level, end_level, begin, slew):
    return [(begin, start_level), (begin + ramp_duration(slew), end_level)]
