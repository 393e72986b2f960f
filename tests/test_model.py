import math

import pytest

from coprail import model
from coprail.model import ModelError, Segment
from coprail.model_bench import BenchError, deck_text, fine_count, parse_figures

STEP = 19e-3
EDGE = 1e-9
DOMAIN = 200e-12


def answering_at(time, current=STEP):
    """A path whose whole current arrives at a fixed time after the step."""
    return [Segment(0.0, time, time, current, 0.0)]


def typical_source():
    return [Segment(0.020, 0.68e-9, 0.72e-9, 4.4e-3, 0.015), Segment(0.037, 0.80e-9, 0.87e-9, 29e-3, 0.1)]


# droop
def test_edge_droop_known_answer():
    assert model.edge_droop(STEP, EDGE, DOMAIN) == pytest.approx(47.5e-3, rel=1e-9)


def test_path_at_end_of_edge_gives_edge_droop():
    assert model.excursion(STEP, EDGE, DOMAIN, answering_at(EDGE)) == pytest.approx(47.5e-3, rel=2e-3)


def test_zero_delay_path_stops_at_its_edge():
    segments = [Segment(0.020, 0.0, 0.0, STEP, 0.0)]
    assert model.excursion(STEP, EDGE, DOMAIN, segments) == pytest.approx(20e-3, abs=0.1e-3)


def test_late_path_adds_the_full_slope():
    # 0.5 ns after the edge at 95 mV/ns
    assert model.excursion(STEP, EDGE, DOMAIN, answering_at(1.5e-9)) == pytest.approx(95e-3, rel=2e-3)


def test_double_capacitance_halves_droop():
    single = model.excursion(STEP, EDGE, DOMAIN, answering_at(EDGE))
    double = model.excursion(STEP, EDGE, 2 * DOMAIN, answering_at(EDGE))
    assert double == pytest.approx(single / 2, rel=2e-3)
    assert model.edge_droop(STEP, EDGE, 2 * DOMAIN) == pytest.approx(23.75e-3, rel=1e-9)


def test_slower_segment_droops_deeper():
    fast = model.excursion(STEP, EDGE, DOMAIN, typical_source())
    slow_segments = [Segment(s.edge, 2 * s.delay_10, 2 * s.delay_90, s.current, s.conductance) for s in typical_source()]
    slow = model.excursion(STEP, EDGE, DOMAIN, slow_segments)
    assert slow > fast + 20e-3


def test_swapped_step_swaps_undershoot_and_overshoot():
    segments = typical_source()
    rise = model.load_step(STEP, EDGE, DOMAIN, segments, segments)
    fall = model.load_step(-STEP, EDGE, DOMAIN, segments, segments)
    assert rise[0] > 50e-3 and rise[1] == 0.0
    assert fall == (0.0, pytest.approx(rise[0], rel=1e-12))


def test_overshoot_uses_the_sinks():
    weak = [Segment(0.020, 0.68e-9, 0.72e-9, 2e-3, 0.0), Segment(0.040, 0.8e-9, 0.9e-9, 18e-3, 0.0)]
    undershoot, _ = model.load_step(STEP, EDGE, DOMAIN, typical_source(), weak)
    _, overshoot = model.load_step(-STEP, EDGE, DOMAIN, typical_source(), weak)
    assert overshoot > undershoot + 10e-3


def test_path_too_weak_raises():
    with pytest.raises(ModelError):
        model.excursion(STEP, EDGE, DOMAIN, answering_at(EDGE, current=STEP / 2))


def test_crossing_time_on_the_parabola_and_the_line():
    assert model.crossing_time(0.0475 / 4, STEP, EDGE, DOMAIN) == pytest.approx(0.5e-9, rel=1e-9)
    assert model.crossing_time(0.095, STEP, EDGE, DOMAIN) == pytest.approx(1.5e-9, rel=1e-9)


def test_segment_fraction_through_its_two_points():
    assert model.segment_fraction(0.2e-9, 0.2e-9, 0.6e-9) == pytest.approx(0.1)
    assert model.segment_fraction(0.6e-9, 0.2e-9, 0.6e-9) == pytest.approx(0.9)
    assert model.segment_fraction(-1e-12, 0.0, 0.6e-9) == 0.0
    assert model.segment_fraction(1e-9, 0.2e-9, 0.6e-9) == 1.0


# missing and non-finite parameters
@pytest.mark.parametrize("value", [None, math.nan, math.inf, "garbled"])
def test_bad_segment_parameter_raises(value):
    with pytest.raises(ModelError):
        Segment(0.02, value, 0.7e-9, 4e-3, 0.0)


@pytest.mark.parametrize("value", [None, math.nan, -math.inf])
def test_bad_capacitance_raises(value):
    with pytest.raises(ModelError):
        model.excursion(STEP, EDGE, value, typical_source())


def test_missing_step_or_segments_raise():
    with pytest.raises(ModelError):
        model.load_step(None, EDGE, DOMAIN, typical_source(), typical_source())
    with pytest.raises(ModelError):
        model.load_step(0.0, EDGE, DOMAIN, typical_source(), typical_source())
    with pytest.raises(ModelError):
        model.excursion(STEP, EDGE, DOMAIN, [])


def test_delays_out_of_order_raise():
    with pytest.raises(ModelError):
        Segment(0.02, 0.8e-9, 0.7e-9, 4e-3, 0.0)


# recovery
def test_coarse_tracker_cycles():
    # 4 + 8 + 8 units cover 17, then 3 cycles back at one unit
    assert model.coarse_tracker_cycles(17) == 6
    assert model.coarse_tracker_cycles(4) == 1


def test_fine_tracker_cycles_from_twelve():
    assert model.fine_tracker_cycles(12) == 5


def test_recovery_time_in_cycles():
    # 19 mA of 1 mA units: 4 + 8 + 8 over 19 by 1, so 3 + 1 cycles, with 2 and 5
    assert model.recovery_time(19e-3, 1e-3, 2e-9) == pytest.approx(2e-9 + 11 * 4e-9)


# ripple
def test_loop_delay_one_cycle_while_the_decision_beats_the_edge():
    assert model.loop_delay_cycles(0.6e-9) == 1
    assert model.loop_delay_cycles(2.5e-9) == 2


def test_ripple_scales_with_the_fine_step():
    small = model.ripple(40e-6, DOMAIN, 0.6e-9)
    large = model.ripple(80e-6, DOMAIN, 0.6e-9)
    assert large == pytest.approx(2 * small, rel=1e-6)
    # a fine step moves VREG 0.8 mV a cycle at 40 uA; the limit cycle spans a few such steps
    assert 1.6e-3 < small < 8e-3


def test_ripple_bad_parameters_raise():
    with pytest.raises(ModelError):
        model.ripple(math.nan, DOMAIN, 0.6e-9)
    with pytest.raises(ModelError):
        model.ripple(40e-6, DOMAIN, None)


# regulation error
def test_regulation_error_sums_its_parts():
    assert model.regulation_error(3e-3, -5e-3, 2e-3) == pytest.approx(16e-3)
    assert model.regulation_error(3e-3, 5e-3, -2e-3) == pytest.approx(16e-3)


def test_regulation_draws_fixed_seed():
    first = model.regulation_error_draws(5.91e-3, 0.0, 0.0, 1000, seed=1)
    again = model.regulation_error_draws(5.91e-3, 0.0, 0.0, 1000, seed=1)
    assert first == again
    # mean of |N(0, sigma)| is sigma * sqrt(2 / pi)
    assert sum(first) / len(first) == pytest.approx(5.91e-3 * math.sqrt(2 / math.pi), rel=0.08)


def test_regulation_missing_parameter_raises():
    with pytest.raises(ModelError):
        model.regulation_error(None, 0.0, 0.0)
    with pytest.raises(ModelError):
        model.regulation_error_draws(5e-3, math.inf, 0.0, 10, seed=1)


# the bench's own reading of printed figures
def test_parse_figures_known_answer():
    text = "Doing analysis\nedge_s1_mv = 1.994800e+01\nother = 3\ns1_t90_ps =  7.2e+02\n"
    assert parse_figures(text, ["edge_s1_mv", "s1_t90_ps"]) == {"edge_s1_mv": 19.948, "s1_t90_ps": 720.0}


@pytest.mark.parametrize("text", [
    "edge_s1_mv = 1.99e+01\n",
    "edge_s1_mv = 1.99e+01\ns1_t90_ps = nan\n",
    "edge_s1_mv = 1.99e+01\ns1_t90_ps = 7.2e+0x\n",
    "edge_s1_mv = 1.99e+01\ns1_t90_ps = 7.2e+02\ns1_t90_ps = 7.3e+02\n",
    "",
])
def test_parse_figures_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        parse_figures(text, ["edge_s1_mv", "s1_t90_ps"])


def test_deck_text_keeps_title_first(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("Title line\nRref refs vref 300\n.include $ROOT/cells/x.spice\n.end\n")
    text = deck_text(source, "/h.spice", "/n.spice", ("Rref refs vref 300", "Rref refs vref 500"))
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include /h.spice", ".include /n.spice"]
    assert "Rref refs vref 500" in lines and "$ROOT" not in text
    with pytest.raises(BenchError):
        deck_text(source, "/h.spice", "/n.spice", ("Rref refs vref 1k", "Rref refs vref 500"))


def test_fine_count_for_one_milliamp():
    assert fine_count(45.1e-6) == 22
    assert fine_count(73e-6) == 14
    with pytest.raises(BenchError):
        fine_count(10e-6)
