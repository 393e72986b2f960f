"""Figures of the regulator bench: start-up, locked window at 1 mA and both load steps."""
import sys

from coprail import measure
from coprail.measure import MeasureError
from coprail.post import SETTLED_SPAN, main, once, tail
from coprail.waveform import read_cpu_time, read_table

COLUMNS = "time vreg vref iload_ma en lock src1 src2 snk1 snk2 rst_x isupply iload".split()
COMMANDS = ("src1", "src2", "snk1", "snk2")
CYCLE = 4e-9
STEP_LEVEL = 10.5
BAND = 0.020


class Regulator:
    def __init__(self, folder):
        self.folder = folder

    @once
    def table(self):
        return read_table(self.folder / "regulator.dat", COLUMNS)

    def mean(self, name, interval):
        return measure.mean(self.table["time"], self.table[name], *interval)

    # events
    @once
    def vdd(self):
        return measure.logic_high(self.table["en"][-1], "en")

    @once
    def enable(self):
        return measure.crossing(self.table["time"], self.table["en"], self.vdd / 2, self.table["time"][0])

    @once
    def up_step(self):
        time, load = self.table["time"], self.table["iload_ma"]
        return measure.step_start(time, load, measure.crossing(time, load, STEP_LEVEL, self.enable))

    @once
    def down_step(self):
        time, load = self.table["time"], self.table["iload_ma"]
        return measure.step_start(time, load, measure.crossing(time, load, STEP_LEVEL, self.up_step, rising=False))

    @once
    def end(self):
        return self.table["time"][-1]

    @once
    def locked(self):
        time = self.table["time"]
        lock_rise = measure.crossing(time, self.table["lock"], self.vdd / 2, self.enable)
        start, stop = lock_rise + 64 * CYCLE, self.up_step - CYCLE
        if stop - start < 128 * CYCLE:
            raise MeasureError(f"locked window of {(stop - start) * 1e9:.1f} ns is shorter than {128 * CYCLE * 1e9:.0f} ns")
        if measure.lowest(time, self.table["lock"], start, stop) <= self.vdd / 2:
            raise MeasureError(f"lock falls inside the locked window {start:.4g} to {stop:.4g} s")
        return start, stop

    @once
    def before_down(self):
        return tail(self.up_step, self.down_step)

    @once
    def final(self):
        return tail(self.down_step, self.end)

    # figures
    def settle_error(self):
        return max(abs(self.mean("vreg", interval) - self.mean("vref", interval))
                   for interval in (self.locked, self.before_down, self.final))

    def undershoot(self):
        return measure.undershoot(self.table["time"], self.table["vreg"], self.up_step, self.down_step,
                                  self.mean("vreg", self.locked))

    def overshoot(self):
        return measure.overshoot(self.table["time"], self.table["vreg"], self.down_step, self.end,
                                 self.mean("vreg", self.before_down))

    def peak_after_up(self):
        """Highest VREG above VREF from the up step to the down step: the rebound of a ringing rail."""
        interval = (self.up_step, self.down_step)
        return measure.height_above(self.table["time"], self.table["vreg"], *interval, self.mean("vref", interval))

    def dip_after_down(self):
        """Lowest VREG below VREF from the down step to the end."""
        interval = (self.down_step, self.end)
        return measure.depth_below(self.table["time"], self.table["vreg"], *interval, self.mean("vref", interval))

    def recovery(self):
        time, vreg = self.table["time"], self.table["vreg"]
        up = measure.settle_time(time, vreg, self.up_step, self.down_step, self.mean("vreg", self.before_down),
                                 BAND, SETTLED_SPAN)
        down = measure.settle_time(time, vreg, self.down_step, self.end, self.mean("vreg", self.final),
                                   BAND, SETTLED_SPAN)
        return measure.worst(up, down)

    def ripple(self):
        return measure.peak_to_peak(self.table["time"], self.table["vreg"], *self.locked)

    def prop_on(self):
        commands = [self.table[name] for name in COMMANDS]
        return measure.time_any_high(self.table["time"], commands, self.vdd / 2, *self.locked)

    def startup(self):
        error = self.table["vreg"] - self.table["vref"]
        return measure.settle_time(self.table["time"], error, self.enable, self.up_step, 0.0, BAND, SETTLED_SPAN)

    def startup_peak(self):
        return measure.highest(self.table["time"], self.table["vreg"], self.enable, self.up_step)

    def quiescent(self):
        time = self.table["time"]
        return measure.mean(time, self.table["isupply"] - self.table["iload"], *self.locked)

    def efficiency(self):
        supply = self.mean("isupply", self.before_down)
        if supply <= 0:
            raise MeasureError(f"mean supply current {supply:.4g} A is not positive")
        return self.mean("iload", self.before_down) / supply

    def figures(self):
        return {
            "settle_error_mv": lambda: 1e3 * self.settle_error(),
            "undershoot_mv": lambda: 1e3 * self.undershoot(),
            "overshoot_mv": lambda: 1e3 * self.overshoot(),
            "peak_after_up_mv": lambda: 1e3 * self.peak_after_up(),
            "dip_after_down_mv": lambda: 1e3 * self.dip_after_down(),
            "recovery_ns": lambda: 1e9 * self.recovery(),
            "ripple_mv": lambda: 1e3 * self.ripple(),
            "prop_on_ns": lambda: 1e9 * self.prop_on(),
            "startup_ns": lambda: 1e9 * self.startup(),
            "startup_peak_v": self.startup_peak,
            "iq_ua": lambda: 1e6 * self.quiescent(),
            "efficiency_pct": lambda: 100 * self.efficiency(),
            "locked_window_ns": lambda: 1e9 * (self.locked[1] - self.locked[0]),
            "cpu_s": lambda: read_cpu_time(self.folder / "cpu.txt"),
        }


if __name__ == "__main__":
    sys.exit(main(lambda folder: Regulator(folder).figures()))
