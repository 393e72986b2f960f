import numpy
import pytest

from coprail import measure
from coprail.measure import MeasureError

NS = 1e-9


def wave(*points):
    """Arrays from (time in ns, value) corners."""
    times, values = zip(*points)
    return numpy.array(times) * NS, numpy.array(values, dtype=float)


def test_mean_is_time_weighted():
    # a dense run of high samples must not pull the mean up
    time, value = wave((0, 0), (1, 1), (1.1, 1), (1.2, 1), (1.3, 1), (2, 1), (3, 0), (10, 0))
    assert measure.mean(time, value, 0, 3 * NS) == pytest.approx(2 / 3)


def test_mean_interpolates_the_ends():
    time, value = wave((0, 0), (10, 10))
    assert measure.mean(time, value, 2 * NS, 4 * NS) == pytest.approx(3)


def test_interval_outside_the_waveform():
    time, value = wave((0, 0), (10, 10))
    with pytest.raises(MeasureError, match="leaves the waveform"):
        measure.mean(time, value, 5 * NS, 11 * NS)
    with pytest.raises(MeasureError, match="empty interval"):
        measure.mean(time, value, 5 * NS, 5 * NS)


def test_crossing_direction():
    time, value = wave((0, 0), (10, 0), (12, 20), (30, 20), (32, 0), (40, 0))
    assert measure.crossing(time, value, 10.5, 0) == pytest.approx(11.05 * NS)
    assert measure.crossing(time, value, 10.5, 0, rising=False) == pytest.approx(30.95 * NS)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, value, 10.5, 12 * NS)


def test_step_start_finds_the_corner():
    time, value = wave((0, 1), (5, 1), (5.3, 7), (5.6, 13), (6, 20), (9, 20), (9.5, 10.5), (10, 1), (12, 1))
    assert measure.step_start(time, value, measure.crossing(time, value, 10.5, 0)) == pytest.approx(5 * NS)
    assert measure.step_start(time, value, measure.crossing(time, value, 10.5, 0, rising=False)) == pytest.approx(9 * NS)


def test_undershoot_and_overshoot():
    time, value = wave((0, 1.0), (2, 0.94), (30, 0.99), (50, 1.05), (60, 1.0))
    assert measure.undershoot(time, value, 0, 30 * NS, 1.0) == pytest.approx(0.06)
    assert measure.overshoot(time, value, 30 * NS, 60 * NS, 0.99) == pytest.approx(0.06)
    with pytest.raises(MeasureError, match="no dip"):
        measure.undershoot(time, value, 30 * NS, 60 * NS, 0.99)
    with pytest.raises(MeasureError, match="no peak"):
        measure.overshoot(time, value, 0, 30 * NS, 1.0)


def test_settle_time_is_the_last_entry():
    # leaves the band twice, the second time above it
    time, value = wave((0, 1.0), (2, 0.9), (10, 1.0), (20, 1.05), (30, 1.0), (200, 1.0))
    assert measure.settle_time(time, value, 0, 200 * NS, 1.0, 0.02) == pytest.approx(26 * NS)


def test_settle_time_failures():
    time, value = wave((0, 1.0), (100, 1.0), (200, 1.05))
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(time, value, 0, 200 * NS, 1.0, 0.02)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settle_time(time, value, 0, 100 * NS, 1.0, 0.02)
    time, value = wave((0, 0.9), (150, 1.0), (200, 1.0))
    with pytest.raises(MeasureError, match="only 80.0 ns"):
        measure.settle_time(time, value, 0, 200 * NS, 1.0, 0.02, hold=100 * NS)


def test_time_any_high_counts_overlaps_once():
    time = numpy.arange(0, 201) * 0.1 * NS
    first = numpy.interp(time, [0, 1.95 * NS, 2.05 * NS, 5.95 * NS, 6.05 * NS], [0, 0, 1.2, 1.2, 0])
    second = numpy.interp(time, [0, 3.95 * NS, 4.05 * NS, 7.95 * NS, 8.05 * NS], [0, 0, 1.2, 1.2, 0])
    third = numpy.interp(time, [0, 14.95 * NS, 15.05 * NS], [0, 0, 1.2])
    assert measure.time_any_high(time, [first, second], 0.6, 0, 20 * NS) == pytest.approx(6 * NS)
    assert measure.time_any_high(time, [first, second, third], 0.6, 5 * NS, 18 * NS) == pytest.approx(6 * NS)
    assert measure.time_any_high(time, [numpy.zeros_like(time)], 0.6, 0, 20 * NS) == 0


def test_high_intervals_at_the_ends():
    time, value = wave((0, 1.2), (1, 1.2), (2, 0), (3, 0), (4, 1.2))
    assert measure.high_intervals(time, value, 0.6) == [(0, pytest.approx(1.5 * NS)), (pytest.approx(3.5 * NS), 4 * NS)]


def test_plateaus():
    time, value = wave((0, 1), (300, 1), (301, 10), (350, 10), (351, 20), (600, 20))
    assert measure.plateaus(time, value, 100 * NS) == [(0, 300 * NS), (351 * NS, 600 * NS)]


@pytest.mark.parametrize("figures", [(30.0, 45.0), (50.0, 35.0)])
def test_worst_in_either_order(figures):
    assert measure.worst(*figures) == max(figures)
    assert measure.worst(*reversed(figures)) == max(figures)


def test_logic_high():
    assert measure.logic_high(1.2, "en") == 1.2
    with pytest.raises(MeasureError, match="en never goes high"):
        measure.logic_high(0.01, "en")
