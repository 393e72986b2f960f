"""Figures of the sequences benches: start-up into 50 ohm, and load steps placed against the refresh of X."""
import sys

from coprail import measure
from coprail.measure import MeasureError
from coprail.post import SETTLED_SPAN, main, once, tail
from coprail.waveform import read_cpu_time, read_table

CYCLE = 4e-9
BAND = 0.020
STEP_LEVEL = 0.05
REFRESH_LONGEST = 3 * CYCLE
LEAD_LEAST, LEAD_MOST = 3e-9, 5e-9
COMMANDS = ("src1", "src2", "snk1", "snk2")

# step kinds, and each deck's steps in order
INSIDE, BEFORE, SETTLE = "inside a refresh", "one cycle before a refresh", "in the settle after a recovery"
AFTER = "into a lock"
DECKS = {
    "a": (INSIDE, AFTER, INSIDE),
    "b": (INSIDE, BEFORE, INSIDE),
    "c": (BEFORE, SETTLE),
}


def columns(steps):
    return "time vreg vref en lock rst_x".split() + list(COMMANDS) + [f"step{n}" for n in range(1, steps + 1)]


class Sequences:
    def __init__(self, folder, deck):
        self.folder = folder
        self.deck = deck
        self.kinds = DECKS[deck]

    @once
    def table(self):
        return read_table(self.folder / "sequences.dat", columns(len(self.kinds)))

    @property
    def time(self):
        return self.table["time"]

    def mean(self, name, interval):
        return measure.mean(self.time, self.table[name], *interval)

    # events
    @once
    def vdd(self):
        return measure.logic_high(self.table["en"][-1], "en")

    @once
    def enable(self):
        return measure.crossing(self.time, self.table["en"], self.vdd / 2, self.time[0])

    @once
    def end(self):
        return self.time[-1]

    def start(self, number):
        """Time at which step number (from 1) starts its load edge."""
        if not 1 <= number <= len(self.kinds):
            raise MeasureError(f"no step {number}")
        try:
            return measure.crossing(self.time, self.table[f"step{number}"], STEP_LEVEL, self.time[0])
        except MeasureError:
            raise MeasureError(f"step {number} ({self.kinds[number - 1]}) never started") from None

    def stop(self, number):
        """End of step number's phase: the next step, or the end of the run if there is none."""
        if number < len(self.kinds):
            try:
                return self.start(number + 1)
            except MeasureError:
                pass
        return self.end

    def placed(self, number):
        """Start of step number, checked against where its kind must put it."""
        start, kind = self.start(number), self.kinds[number - 1]
        high = self.vdd / 2
        if kind == INSIDE:
            measure.inside_pulse(self.time, self.table["rst_x"], high, start, REFRESH_LONGEST)
        elif kind == BEFORE:
            measure.lead_to_rise(self.time, self.table["rst_x"], high, start, LEAD_LEAST, LEAD_MOST)
        elif kind == AFTER:
            self.settled_before(number)
        else:
            previous = self.start(number - 1)
            fall = measure.crossing(self.time, self.table["lock"], high, previous, rising=False)
            if fall >= start or measure.highest(self.time, self.table["lock"], fall, start) > high:
                raise MeasureError(f"step {number} at {start:.4g} s is not in a recovery or settle after step {number - 1}")
        return start

    def settled_before(self, number):
        """Mean VREG over the locked span before step number."""
        start = self.start(number)
        interval = start - SETTLED_SPAN, start - CYCLE
        if measure.lowest(self.time, self.table["lock"], *interval) <= self.vdd / 2:
            raise MeasureError(f"lock falls in the {SETTLED_SPAN * 1e9:.0f} ns before step {number}")
        return self.mean("vreg", interval)

    # figures
    def undershoot(self, number):
        start = self.placed(number)
        return measure.undershoot(self.time, self.table["vreg"], start, self.stop(number), self.settled_before(number))

    def overshoot(self, number):
        start = self.placed(number)
        return measure.overshoot(self.time, self.table["vreg"], start, self.stop(number), self.settled_before(number))

    def depth(self, number):
        start = self.placed(number)
        return measure.depth_below(self.time, self.table["vreg"], start, self.stop(number), self.settled_before(number))

    def height(self, number):
        start = self.placed(number)
        return measure.height_above(self.time, self.table["vreg"], start, self.stop(number), self.settled_before(number))

    def command_time(self, number):
        start = self.placed(number)
        commands = [self.table[name] for name in COMMANDS]
        return measure.last_fall(self.time, commands, self.vdd / 2, start, self.stop(number), SETTLED_SPAN)

    def settled_after(self, number):
        return self.mean("vreg", tail(self.start(number), self.stop(number)))

    def overshoot_settling(self, number):
        # VREG is still moving when this step comes, so the level is the locked one before the step that it follows
        start = self.placed(number)
        return measure.overshoot(self.time, self.table["vreg"], start, self.stop(number), self.settled_before(number - 1))

    def recovery(self, number):
        start = self.placed(number)
        return measure.settle_time(self.time, self.table["vreg"], start, self.stop(number), self.settled_after(number),
                                   BAND, SETTLED_SPAN)

    def lead(self, number):
        start = self.start(number)
        return measure.crossing(self.time, self.table["rst_x"], self.vdd / 2, start) - start

    def startup(self):
        error = self.table["vreg"] - self.table["vref"]
        return measure.settle_time(self.time, error, self.enable, self.start(1), 0.0, BAND, SETTLED_SPAN)

    def startup_peak(self):
        return measure.highest(self.time, self.table["vreg"], self.enable, self.start(1))

    def figures(self):
        figures = {
            "a": {
                "startup_ns": lambda: 1e9 * self.startup(),
                "startup_peak_v": self.startup_peak,
                "small_fall_command_ns": lambda: 1e9 * self.command_time(1),
                "small_fall_undershoot_mv": lambda: 1e3 * self.depth(1),
                "small_fall_overshoot_mv": lambda: 1e3 * self.height(1),
                "fall_inside_overshoot_mv": lambda: 1e3 * self.overshoot(3),
            },
            "b": {
                "rise_inside_undershoot_mv": lambda: 1e3 * self.undershoot(1),
                "fall_before_overshoot_mv": lambda: 1e3 * self.overshoot(2),
                "fall_before_lead_ns": lambda: 1e9 * self.lead(2),
                "small_rise_command_ns": lambda: 1e9 * self.command_time(3),
                "small_rise_undershoot_mv": lambda: 1e3 * self.depth(3),
                "small_rise_overshoot_mv": lambda: 1e3 * self.height(3),
            },
            "c": {
                "rise_before_undershoot_mv": lambda: 1e3 * self.undershoot(1),
                "rise_before_lead_ns": lambda: 1e9 * self.lead(1),
                "settle_overshoot_mv": lambda: 1e3 * self.overshoot_settling(2),
                "settle_recovery_ns": lambda: 1e9 * self.recovery(2),
            },
        }[self.deck]
        figures["cpu_s"] = lambda: read_cpu_time(self.folder / "cpu.txt")
        return figures


def deck_name(arguments):
    if len(arguments) != 1 or arguments[0] not in DECKS:
        raise SystemExit(f"usage: python3 -m coprail.post_sequences {'|'.join(DECKS)}")
    return arguments[0]


if __name__ == "__main__":
    deck = deck_name(sys.argv[1:])
    sys.exit(main(lambda folder: Sequences(folder, deck).figures()))
