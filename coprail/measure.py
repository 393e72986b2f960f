"""Waveform measures of the regulator benches, on numpy arrays of time and value."""
import numpy


class MeasureError(ValueError):
    pass


def check_interval(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty interval {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start:.4g} to {stop:.4g} s leaves the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")


def window(time, value, start, stop):
    """Samples from start to stop, both ends interpolated."""
    check_interval(time, start, stop)
    inside = (time > start) & (time < stop)
    ends = numpy.interp([start, stop], time, value)
    return (numpy.concatenate(([start], time[inside], [stop])),
            numpy.concatenate((ends[:1], value[inside], ends[1:])))


def mean(time, value, start, stop):
    """Time-weighted average over start to stop (trapezoids)."""
    time, value = window(time, value, start, stop)
    return numpy.sum(numpy.diff(time) * (value[1:] + value[:-1]) / 2) / (stop - start)


def lowest(time, value, start, stop):
    return window(time, value, start, stop)[1].min()


def highest(time, value, start, stop):
    return window(time, value, start, stop)[1].max()


def peak_to_peak(time, value, start, stop):
    value = window(time, value, start, stop)[1]
    return value.max() - value.min()


def undershoot(time, value, start, stop, settled):
    """Depth of the dip below the settled level between start and stop."""
    depth = settled - lowest(time, value, start, stop)
    if depth <= 0:
        raise MeasureError(f"no dip below the settled level {settled:.4f} V")
    return depth


def overshoot(time, value, start, stop, settled):
    """Height of the peak above the settled level between start and stop."""
    height = highest(time, value, start, stop) - settled
    if height <= 0:
        raise MeasureError(f"no peak above the settled level {settled:.4f} V")
    return height


def crossing(time, value, level, start, rising=True):
    """First time after start that the waveform crosses level in the given direction."""
    sign = 1 if rising else -1
    offset = sign * (value - level)
    index = numpy.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    times = time[index] - offset[index] * (time[index + 1] - time[index]) / (offset[index + 1] - offset[index])
    times = times[times >= start]
    if not len(times):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g} s")
    return times[0]


def step_start(time, value, at):
    """Corner where the edge through the crossing at time 'at' leaves its earlier level."""
    index = numpy.searchsorted(time, at)
    sign = numpy.sign(value[index] - value[index - 1])
    if sign == 0:
        raise MeasureError(f"no edge through {at:.4g} s")
    while index > 1 and sign * (value[index - 1] - value[index - 2]) > 0:
        index -= 1
    return time[index - 1]


def settle_time(time, value, start, stop, target, band, hold=0.0):
    """Time from start until the waveform enters target +- band and stays there up to stop, for hold at least."""
    time, value = window(time, value, start, stop)
    error = numpy.abs(value - target) - band
    outside = numpy.nonzero(error > 0)[0]
    if not len(outside):
        raise MeasureError(f"never leaves {target:.4f} +- {band:.4f} V after {start:.4g} s")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"never settles within {target:.4f} +- {band:.4f} V before {stop:.4g} s")
    edge = target + band * numpy.sign(value[last] - target)
    entry = time[last] + (edge - value[last]) * (time[last + 1] - time[last]) / (value[last + 1] - value[last])
    if stop - entry < hold:
        raise MeasureError(f"settles within {target:.4f} +- {band:.4f} V only {(stop - entry) * 1e9:.1f} ns before {stop:.4g} s")
    return entry - start


def high_intervals(time, value, level):
    """Intervals (start, stop) in which the waveform is above level."""
    above = value > level
    edges = numpy.nonzero(above[1:] != above[:-1])[0]
    times = time[edges] + (level - value[edges]) * (time[edges + 1] - time[edges]) / (value[edges + 1] - value[edges])
    bounds = list(times)
    if above[0]:
        bounds.insert(0, time[0])
    if above[-1]:
        bounds.append(time[-1])
    return list(zip(bounds[0::2], bounds[1::2]))


def union(*interval_lists):
    merged = []
    for start, stop in sorted(interval for intervals in interval_lists for interval in intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    return merged


def intersection(first, second):
    return [(max(a, c), min(b, d)) for a, b in first for c, d in second if max(a, c) < min(b, d)]


def duration(intervals):
    return sum(stop - start for start, stop in intervals)


def time_any_high(time, signals, level, start, stop):
    """Total time from start to stop that any of the signals is above level."""
    check_interval(time, start, stop)
    high = union(*(high_intervals(time, signal, level) for signal in signals))
    return duration(intersection(high, [(start, stop)]))


def logic_high(level, name):
    """The high level of a logic signal, checked against the lowest supply (1.14 V) with a wide margin."""
    if level < 0.5:
        raise MeasureError(f"{name} never goes high ({level:.3f} V)")
    return level


def plateaus(time, value, minimum):
    """Intervals at least minimum long over which the waveform holds one level."""
    flat = numpy.abs(numpy.diff(value)) <= 1e-6 * max(numpy.ptp(value), 1e-12)
    found = []
    start = None
    for index, still in enumerate(flat):
        if still and start is None:
            start = index
        if not still and start is not None:
            found.append((time[start], time[index]))
            start = None
    if start is not None:
        found.append((time[start], time[-1]))
    return [(a, b) for a, b in found if b - a >= minimum]


def worst(*figures):
    """The largest of several figures of one kind (the worse of two steps)."""
    if not figures:
        raise MeasureError("no figures to compare")
    return max(figures)


def depth_below(time, value, start, stop, settled):
    """Depth of the lowest point below the settled level between start and stop, zero if it never goes below."""
    return max(settled - lowest(time, value, start, stop), 0.0)


def height_above(time, value, start, stop, settled):
    """Height of the highest point above the settled level between start and stop, zero if it never goes above."""
    return max(highest(time, value, start, stop) - settled, 0.0)


def last_fall(time, signals, level, start, stop, quiet):
    """Time from start to the last fall below level of any of the signals, zero if none is high after start.

    Every signal must then stay below level for quiet at least before stop.
    """
    check_interval(time, start, stop)
    high = intersection(union(*(high_intervals(time, signal, level) for signal in signals)), [(start, stop)])
    if not high:
        if stop - start < quiet:
            raise MeasureError(f"only {(stop - start) * 1e9:.1f} ns from {start:.4g} s to the end at {stop:.4g} s")
        return 0.0
    fall = high[-1][1]
    if fall >= stop:
        raise MeasureError(f"still high at {stop:.4g} s, {(stop - start) * 1e9:.1f} ns after {start:.4g} s")
    if stop - fall < quiet:
        raise MeasureError(f"low for only {(stop - fall) * 1e9:.1f} ns before {stop:.4g} s")
    return fall - start


def inside_pulse(time, value, level, at, longest):
    """The pulse above level that holds time 'at', which must be no longer than longest."""
    for start, stop in high_intervals(time, value, level):
        if start <= at < stop:
            if stop - start > longest:
                raise MeasureError(f"pulse from {start:.4g} to {stop:.4g} s around {at:.4g} s is longer than {longest * 1e9:.1f} ns")
            return start, stop
    raise MeasureError(f"{at:.4g} s is not inside a pulse above {level:.4g}")


def lead_to_rise(time, value, level, at, least, most):
    """Time from 'at', with the waveform below level, to its next rise through level, between least and most."""
    if numpy.interp(at, time, value) >= level:
        raise MeasureError(f"already above {level:.4g} at {at:.4g} s")
    lead = crossing(time, value, level, at) - at
    if not least <= lead <= most:
        raise MeasureError(f"rises {lead * 1e9:.2f} ns after {at:.4g} s, outside {least * 1e9:.1f} to {most * 1e9:.1f} ns")
    return lead
