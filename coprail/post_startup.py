"""Figures of a start-up into a constant load current: time to within 20 mV and peak."""
import sys

from coprail import measure
from coprail.measure import MeasureError
from coprail.post import SETTLED_SPAN, main, once
from coprail.waveform import read_cpu_time, read_table

COLUMNS = "time vreg vref en timer".split()
BAND = 0.020
LOCKED_AT_END = 0.15


class Startup:
    def __init__(self, folder):
        self.folder = folder

    @once
    def table(self):
        return read_table(self.folder / "startup.dat", COLUMNS)

    @once
    def enable(self):
        en = self.table["en"]
        return measure.crossing(self.table["time"], en, measure.logic_high(en[-1], "en") / 2, self.table["time"][0])

    @once
    def end(self):
        # the bench's lock timer reads 1 V a microsecond of lock
        locked = self.table["timer"][-1]
        if locked < LOCKED_AT_END:
            raise MeasureError(f"lock held for only {locked * 1e3:.0f} ns by the end of the run")
        return self.table["time"][-1]

    def startup(self):
        error = self.table["vreg"] - self.table["vref"]
        return measure.settle_time(self.table["time"], error, self.enable, self.end, 0.0, BAND, SETTLED_SPAN)

    def peak(self):
        return measure.highest(self.table["time"], self.table["vreg"], self.enable, self.end)

    def figures(self):
        return {
            "startup_ns": lambda: 1e9 * self.startup(),
            "startup_peak_v": self.peak,
            "cpu_s": lambda: read_cpu_time(self.folder / "cpu.txt"),
        }


if __name__ == "__main__":
    sys.exit(main(lambda folder: Startup(folder).figures()))
