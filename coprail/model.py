"""Model of Coprail's droop, overshoot, recovery, locked ripple and regulation error."""
import math
import random
from dataclasses import dataclass, fields

# the specification's domain and load step
DOMAIN_CAPACITANCE = 200e-12
LOAD_STEP = 19e-3
LOAD_EDGE = 1e-9

# the VREG strap's estimated wire load in the core
VREG_WIRE = 1e-12

# the controller's own numbers
CLOCK_PERIOD = 4e-9
SYNCHRONISER_FLOPS = 2
RECOVER_FIRST_UNITS = 4
RECOVER_LARGEST_UNITS = 8
SETTLE_FINE_STEP = 12
INTEGRATE_EVERY = 2

# integration step of the droop, and how long a path may take to turn it
TIME_STEP = 1e-12
HORIZON = 50e-9


class ModelError(ValueError):
    pass


def finite(name, value):
    if value is None:
        raise ModelError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value}")
    return value


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {value}")
    return value


@dataclass(frozen=True)
class Segment:
    """A proportional segment as the detector and its array give it.

    edge is the excursion of VREG at which its command asserts, delay_10 and delay_90 the times
    from X crossing that edge to 10% and 90% of its current, current its current at the rest
    level and conductance the rise of that current per volt of excursion.
    """
    edge: float
    delay_10: float
    delay_90: float
    current: float
    conductance: float

    def __post_init__(self):
        for field in fields(self):
            object.__setattr__(self, field.name, finite(field.name, getattr(self, field.name)))
        if self.edge < 0 or self.current <= 0:
            raise ModelError(f"segment edge {self.edge} V and current {self.current} A must not be negative")
        if not 0 <= self.delay_10 <= self.delay_90:
            raise ModelError(f"segment delays {self.delay_10} and {self.delay_90} s out of order")


# droop

def edge_droop(step, edge_time, capacitance):
    """Excursion at the end of a linear load ramp that nothing answers: step * edge / 2C."""
    return finite("step", step) * positive("edge_time", edge_time) / (2 * positive("capacitance", capacitance))


def crossing_time(level, step, edge_time, capacitance):
    """Time for the unanswered droop to reach level: a parabola over the ramp, then a straight line."""
    level = finite("level", level)
    ramp_end = edge_droop(step, edge_time, capacitance)
    if level <= ramp_end:
        return math.sqrt(2 * capacitance * edge_time * level / step)
    return edge_time + (level - ramp_end) * capacitance / step


def load_deficit(time, step, edge_time):
    return step * min(max(time / edge_time, 0.0), 1.0)


def segment_fraction(since, delay_10, delay_90):
    """Share of a segment's current, a line through 10% at delay_10 and 90% at delay_90."""
    if since < 0:
        return 0.0
    if delay_90 == delay_10:
        return 1.0 if since >= delay_90 else 0.0
    return min(max(0.1 + 0.8 * (since - delay_10) / (delay_90 - delay_10), 0.0), 1.0)


def segment_current(segment, excursion):
    return segment.current + segment.conductance * excursion


def excursion(step, edge_time, capacitance, segments, code_conductance=0.0):
    """Largest excursion of VREG from its rest level after a load step of magnitude step.

    C de/dt = deficit(t) - sum of the segments that have seen their edge - code conductance * e,
    integrated until the ramp is over and the excursion turns.
    """
    step = positive("step", step)
    edge_time = positive("edge_time", edge_time)
    capacitance = positive("capacitance", capacitance)
    code_conductance = finite("code_conductance", code_conductance)
    if not segments:
        raise ModelError("no segments")
    crossed = [None] * len(segments)

    time, level, largest = 0.0, 0.0, 0.0
    while time < HORIZON:
        for index, segment in enumerate(segments):
            if crossed[index] is None and level >= segment.edge:
                crossed[index] = time
        middle = time + TIME_STEP / 2
        supplied = sum(segment_fraction(middle - crossed[index], segment.delay_10, segment.delay_90)
                       * segment_current(segment, level)
                       for index, segment in enumerate(segments) if crossed[index] is not None)
        rate = (load_deficit(middle, step, edge_time) - supplied - code_conductance * level) / capacitance
        if time >= edge_time and rate <= 0:
            return largest
        level += rate * TIME_STEP
        largest = max(largest, level)
        time += TIME_STEP
    raise ModelError(f"the excursion still grows {HORIZON * 1e9:.0f} ns after the step ({largest * 1e3:.1f} mV)")


def load_step(step, edge_time, capacitance, source, sink, source_code_conductance=0.0, sink_code_conductance=0.0):
    """Undershoot and overshoot of a signed load step: a rise is met by the source segments, a fall by the sinks."""
    step = finite("step", step)
    if step > 0:
        return excursion(step, edge_time, capacitance, source, source_code_conductance), 0.0
    if step < 0:
        return 0.0, excursion(-step, edge_time, capacitance, sink, sink_code_conductance)
    raise ModelError("a load step of zero")


# recovery

def coarse_tracker_cycles(units, first_step=RECOVER_FIRST_UNITS, largest_step=RECOVER_LARGEST_UNITS):
    """Cycles of the doubling coarse tracker to cover units, and back over its excess at one unit a cycle."""
    units = positive("units", units)
    step, moved, cycles = first_step, 0, 0
    while moved < units:
        moved += step
        step = min(2 * step, largest_step)
        cycles += 1
    return cycles + math.ceil(moved - units)


def fine_tracker_cycles(first_step=SETTLE_FINE_STEP):
    """Cycles of the halving fine tracker from first_step down to one fine step."""
    return math.ceil(math.log2(positive("first_step", first_step))) + 1


def recovery_time(step, coarse_unit, answer_time, period=CLOCK_PERIOD):
    """Time from the step until the code carries the load: the path's answer, then the handover in cycles."""
    cycles = (SYNCHRONISER_FLOPS + coarse_tracker_cycles(finite("step", abs(step)) / positive("coarse_unit", coarse_unit))
              + fine_tracker_cycles())
    return finite("answer_time", answer_time) + cycles * positive("period", period)


# locked ripple

def loop_delay_cycles(decision_time, period=CLOCK_PERIOD):
    """Rising edges from the falling-edge sample to the one that acts on it (one while the decision beats it)."""
    decision_time = positive("decision_time", decision_time)
    return math.floor(0.5 + decision_time / positive("period", period)) + 1


def locked_cycle(fine_unit, capacitance, load_fraction, decision_time, period=CLOCK_PERIOD, cycles=512):
    """Lowest and highest VREG, relative to the trip point, of the PI fine loop over its settled cycles.

    The code is the load's whole fine units plus the integral count plus fine_p, against a load
    load_fraction of a fine unit above the whole units. Between rising edges the net current is
    constant, so VREG moves in straight lines and its extremes are at the edges.
    """
    fine_unit = positive("fine_unit", fine_unit)
    capacitance = positive("capacitance", capacitance)
    period = positive("period", period)
    load_fraction = finite("load_fraction", load_fraction)
    delay = loop_delay_cycles(decision_time, period)

    count, proportional, phase, level = 0, 0, 0, 0.0
    decisions = [True] * (delay - 1)
    extremes = []
    for cycle in range(cycles):
        net = (count + proportional - load_fraction) * fine_unit
        sample = level + net * period / (2 * capacitance)
        level += net * period / capacitance
        if cycle >= cycles // 2:
            extremes += [sample, level]
        decisions.append(sample < 0)
        cmp = decisions.pop(0)
        proportional = 1 if cmp else 0
        if phase == INTEGRATE_EVERY - 1:
            count += 1 if cmp else -1
        phase = (phase + 1) % INTEGRATE_EVERY
    return min(extremes), max(extremes)


def ripple(fine_unit, capacitance, decision_time, period=CLOCK_PERIOD, fractions=16):
    """Peak-to-peak VREG of the locked loop, the worst over load currents across one fine step."""
    worst = 0.0
    for index in range(fractions):
        low, high = locked_cycle(fine_unit, capacitance, index / fractions, decision_time, period)
        worst = max(worst, high - low)
    return worst


# regulation error

def regulation_error(offset_sigma, systematic_offset, kickback, coverage=3.0):
    """Mean VREG error bound: coverage times the offset sigma, plus the systematic offset and the kickback."""
    return (positive("coverage", coverage) * finite("offset_sigma", offset_sigma)
            + abs(finite("systematic_offset", systematic_offset)) + abs(finite("kickback", kickback)))


def regulation_error_draws(offset_sigma, systematic_offset, kickback, draws, seed):
    """Mean VREG error of draws comparators whose random offset is normal with offset_sigma."""
    offset_sigma = finite("offset_sigma", offset_sigma)
    shift = finite("systematic_offset", systematic_offset) + finite("kickback", kickback)
    generator = random.Random(seed)
    return [abs(shift + generator.gauss(0.0, offset_sigma)) for _ in range(int(draws))]
