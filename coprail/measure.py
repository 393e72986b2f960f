"""Waveform measures of the regulator: droop, recovery, ripple, start-up and currents.

Every measure works on a time list and a value list of equal length, sorted in time.
A measure that finds no event raises MeasureError, never returns 0.
"""
import math


class MeasureError(ValueError):
    pass


def _check(time, value):
    if len(time) != len(value):
        raise MeasureError("time and value differ in length")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    for sample in value:
        if math.isnan(sample) or math.isinf(sample):
            raise MeasureError("waveform holds a value that is not finite")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise MeasureError("time goes backwards")


def _span(time, value, start, stop):
    _check(time, value)
    if not start < stop:
        raise MeasureError(f"empty interval {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start} to {stop} leaves the waveform {time[0]} to {time[-1]}")
    points = [(t, v) for t, v in zip(time, value) if start <= t <= stop]
    if len(points) < 2:
        raise MeasureError(f"fewer than two samples in {start} to {stop}")
    return points


def mean(time, value, start, stop):
    """Time average over start to stop (trapezoids)."""
    points = _span(time, value, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def peak_to_peak(time, value, start, stop):
    values = [v for _, v in _span(time, value, start, stop)]
    return max(values) - min(values)


def undershoot(time, value, step_time, stop, settled_before):
    """Depth of the dip below the level held before a rising load step."""
    lowest = min(v for _, v in _span(time, value, step_time, stop))
    if lowest >= settled_before:
        raise MeasureError("no dip below the settled level after the step")
    return settled_before - lowest


def overshoot(time, value, step_time, stop, settled_before):
    """Height of the peak above the level held before a falling load step."""
    highest = max(v for _, v in _span(time, value, step_time, stop))
    if highest <= settled_before:
        raise MeasureError("no peak above the settled level after the step")
    return highest - settled_before


def recovery(time, value, step_time, stop, settled_after, band):
    """Time from the step until the waveform stays within band of its settled level."""
    points = _span(time, value, step_time, stop)
    last_out = None
    for t, v in points:
        if abs(v - settled_after) > band:
            last_out = t
    if last_out is None:
        raise MeasureError("the waveform never left the band after the step")
    if last_out >= points[-1][0]:
        raise MeasureError("the waveform is still outside the band at the end")
    return last_out - step_time


def settle_time(time, value, start, stop, target, band):
    """Time from start until the waveform enters target +- band and stays there up to stop."""
    points = _span(time, value, start, stop)
    last_out = None
    for t, v in points:
        if abs(v - target) > band:
            last_out = t
    if last_out is None:
        raise MeasureError("the waveform was inside the band from the start")
    if last_out >= points[-1][0]:
        raise MeasureError("the waveform never settles inside the band")
    return last_out - start


def crossing(time, value, level, start, rising=True):
    """First time after start that the waveform crosses level in the given direction."""
    _check(time, value)
    for (t0, v0), (t1, v1) in zip(zip(time, value), zip(time[1:], value[1:])):
        if t1 < start:
            continue
        crossed = (v0 < level <= v1) if rising else (v0 > level >= v1)
        if crossed:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {start}")


def time_high(time, value, level, start, stop):
    """Total time that the waveform spends above level between start and stop."""
    points = _span(time, value, start, stop)
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 > level and v1 > level:
            total += t1 - t0
        elif v0 > level or v1 > level:
            cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            total += (cross - t0) if v0 > level else (t1 - cross)
    return total


def worst(*figures):
    """The largest of several figures of one kind (the worse of two steps)."""
    if not figures:
        raise MeasureError("no figures to compare")
    return max(figures)
