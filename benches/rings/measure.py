"""Figures of one ring run, from its sampled waveforms."""

import numpy

LOW, HIGH = 0.1, 0.9


class MeasureError(Exception):
    pass


def crossings(time, volts, level, rising):
    """Times at which volts passes level in one direction, by linear interpolation."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more samples and one time for each")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("sample times must rise")
    before, after = volts[:-1], volts[1:]
    if rising:
        index = numpy.nonzero((before < level) & (after >= level))[0]
    else:
        index = numpy.nonzero((before > level) & (after <= level))[0]
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def full_swings(time, volts, vdd, start):
    """Rises from below 10 % to above 90 % of vdd, and falls the other way, after start."""
    rises = falls = 0
    state = None
    for moment, value in zip(time, volts):
        if moment < start:
            continue
        if value <= LOW * vdd:
            falls += state == "high"
            state = "low"
        elif value >= HIGH * vdd:
            rises += state == "low"
            state = "high"
    return rises, falls


def cycles(time, volts, vdd):
    """Full-swing cycles in the second half of the run."""
    rises, falls = full_swings(time, volts, vdd, (time[0] + time[-1]) / 2)
    return min(rises, falls)


def last_periods(time, volts, vdd, count=3):
    edges = crossings(time, volts, vdd / 2, rising=True)
    if len(edges) < count + 1:
        return None
    return edges[-count - 1:]


def period(time, volts, vdd, count=3):
    """Mean of the last count periods at vdd/2 rising, or None for fewer edges."""
    edges = last_periods(time, volts, vdd, count)
    return None if edges is None else float((edges[-1] - edges[0]) / count)


def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoidal, with the ends interpolated."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    inner = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inner], [stop]))
    values = numpy.interp(points, time, current)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(points)))


def energy_per_cycle(time, volts, supply_current, vdd, count=3):
    """Energy drawn from the supply over the last count periods, divided by count.

    supply_current is the current into the source's positive terminal, as ngspice gives
    i(vsource), so a supply that delivers power reads negative."""
    edges = last_periods(time, volts, vdd, count)
    if edges is None:
        return None
    return -vdd * charge(time, supply_current, edges[0], edges[-1]) / count


def delay(time, source, sink, vdd, rising_source):
    """Delay from the first vdd/2 crossing of source to the first crossing of sink after it."""
    starts = crossings(time, source, vdd / 2, rising_source)
    if len(starts) == 0:
        raise MeasureError("the input never crosses vdd/2")
    ends = numpy.concatenate([crossings(time, sink, vdd / 2, edge) for edge in (True, False)])
    later = ends[ends > starts[0]]
    if len(later) == 0:
        raise MeasureError("the output never follows the input")
    return float(later.min() - starts[0])


def str_tokens(levels, inverted, vdd):
    """Tokens of a self-timed ring: junctions i where Y_i xor Y_i+1 xor inv_i is 1.

    levels are the stage outputs in ring order, inverted the junctions (0 for the one from
    stage 0 to stage 1) that carry an inverter."""
    if len(levels) < 3:
        raise MeasureError("a ring needs three or more stages")
    bad = sorted(set(inverted) - set(range(len(levels))))
    if bad:
        raise MeasureError(f"junctions {bad} are not in a ring of {len(levels)} stages")
    bits = [int(level > vdd / 2) for level in levels]
    return sum(bits[i] ^ bits[(i + 1) % len(bits)] ^ (i in inverted) for i in range(len(bits)))
