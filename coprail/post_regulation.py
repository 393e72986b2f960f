"""Figures of the regulation bench: settled error at each load plateau after lock."""
import sys

from coprail import measure
from coprail.measure import MeasureError
from coprail.post import SETTLED_SPAN, main, once, tail
from coprail.waveform import read_cpu_time, read_table

COLUMNS = "time vreg vref iload_ma lock src1 src2 snk1 snk2".split()
COMMANDS = ("src1", "src2", "snk1", "snk2")
LOADS_MA = (1, 10, 20)


class Regulation:
    def __init__(self, folder):
        self.folder = folder

    @once
    def table(self):
        return read_table(self.folder / "regulation.dat", COLUMNS)

    @once
    def vdd(self):
        return measure.logic_high(self.table["lock"].max(), "lock")

    @once
    def lock_rise(self):
        return measure.crossing(self.table["time"], self.table["lock"], self.vdd / 2, self.table["time"][0])

    @once
    def spans(self):
        """Load plateaus after the first lock, as (load in mA, whole interval)."""
        time, load = self.table["time"], self.table["iload_ma"]
        found = []
        for start, stop in measure.plateaus(time, load, SETTLED_SPAN):
            start = max(start, self.lock_rise)
            if start < stop:
                found.append((load[time.searchsorted(stop) - 1], (start, stop)))
        if len(found) != len(LOADS_MA):
            levels = ", ".join(f"{level:g}" for level, _ in found) or "none"
            raise MeasureError(f"{len(found)} load plateaus after the first lock ({levels} mA) where {len(LOADS_MA)} are expected")
        return found

    @once
    def plateaus(self):
        """The settled end of each plateau, as (load in mA, interval)."""
        return [(level, tail(*span)) for level, span in self.spans]

    def span(self, load):
        for level, interval in self.spans:
            if abs(level - load) < 0.5:
                return interval
        raise MeasureError(f"no plateau at {load} mA after the first lock")

    def error(self, interval):
        time = self.table["time"]
        return abs(measure.mean(time, self.table["vreg"], *interval) - measure.mean(time, self.table["vref"], *interval))

    def plateau_error(self, load):
        return self.error(tail(*self.span(load)))

    def peak_after_rise(self, load):
        """Highest VREG above VREF over the plateau that a load rise starts: the rebound of a ringing rail."""
        time, interval = self.table["time"], self.span(load)
        return measure.height_above(time, self.table["vreg"], *interval, measure.mean(time, self.table["vref"], *interval))

    @once
    def commands(self):
        """Intervals with any proportional command high."""
        time = self.table["time"]
        return measure.union(*(measure.high_intervals(time, self.table[name], self.vdd / 2) for name in COMMANDS))

    @once
    def locked(self):
        return measure.high_intervals(self.table["time"], self.table["lock"], self.vdd / 2)

    def prop_on_lock(self):
        locked = measure.intersection(self.locked, [(self.lock_rise, self.table["time"][-1])])
        return measure.duration(measure.intersection(self.commands, locked))

    def settled_windows(self):
        return [interval for _, interval in self.plateaus]

    def prop_on_settled(self):
        """Time any command is high in the windows where the error is taken, whatever lock does."""
        return measure.duration(measure.intersection(self.commands, self.settled_windows()))

    def unlocked_settled(self):
        """Time lock is low in the windows where the error is taken."""
        windows = self.settled_windows()
        return measure.duration(windows) - measure.duration(measure.intersection(self.locked, windows))

    def figures(self):
        figures = {"error_mv": lambda: 1e3 * max(self.plateau_error(load) for load in LOADS_MA)}
        for load in LOADS_MA:
            figures[f"error_{load}ma_mv"] = lambda load=load: 1e3 * self.plateau_error(load)
        for load in LOADS_MA[1:]:
            figures[f"peak_after_{load}ma_mv"] = lambda load=load: 1e3 * self.peak_after_rise(load)
        figures["prop_on_lock_ns"] = lambda: 1e9 * self.prop_on_lock()
        figures["prop_on_settled_ns"] = lambda: 1e9 * self.prop_on_settled()
        figures["unlocked_settled_ns"] = lambda: 1e9 * self.unlocked_settled()
        figures["cpu_s"] = lambda: read_cpu_time(self.folder / "cpu.txt")
        return figures


if __name__ == "__main__":
    sys.exit(main(lambda folder: Regulation(folder).figures()))
