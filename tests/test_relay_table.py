import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import relay_table  # noqa: E402

WINDOW = {"edge_lo_mv": 19.0, "edge_hi_mv": 17.0, "edge2_lo_mv": 28.0, "edge2_hi_mv": 26.0,
          "s1_off_ps": 400.0, "s2_off_ps": 500.0, "snk1_off_ps": 300.0, "snk2_off_ps": 800.0}
UNITS = {"source_edge_ma": 25.0, "sink_edge_ma": 21.0, "s1_ma": 5.0, "snk1_ma": 4.0}


def write_runs(folder, window=WINDOW, units=UNITS):
    for corner in relay_table.CORNERS:
        for bench, figures in (("window", window), ("prop_units", units)):
            log = folder / "spec" / bench / corner / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text("ngspice banner\n" + "".join(f"{name} = {value:.10e}\n" for name, value in figures.items()))
    return folder


def test_travel_of_the_plan_example():
    assert relay_table.travel_mv(6.0, 500.0) == pytest.approx(15.0)


def test_each_direction_takes_its_own_figures(tmp_path):
    table = relay_table.rows(write_runs(tmp_path))
    assert [(corner, name) for corner, name, _ in table][:2] == [("typical", "source"), ("typical", "sink")]
    source, sink = table[0][2], table[1][2]
    assert source["net_ma"] == pytest.approx(6.0)
    assert source["travel_mv"] == pytest.approx(15.0)
    assert source["distance_mv"] == pytest.approx(28.0 + 17.0)
    assert source["first_travel_mv"] == pytest.approx(10.0)
    assert source["first_bound_mv"] == pytest.approx(0.7 * 36.0)
    assert sink["net_ma"] == pytest.approx(2.0)
    assert sink["travel_mv"] == pytest.approx(8.0)
    assert sink["distance_mv"] == pytest.approx(26.0 + 19.0)
    assert sink["first_travel_mv"] == pytest.approx(6.0)


def test_a_set_below_the_step_travels_nowhere(tmp_path):
    table = relay_table.rows(write_runs(tmp_path, units=dict(UNITS, sink_edge_ma=18.0)))
    assert table[1][2]["net_ma"] == pytest.approx(-1.0)
    assert table[1][2]["travel_mv"] == 0.0


def test_broken_rule_is_printed(tmp_path):
    text = relay_table.rst(relay_table.rows(write_runs(tmp_path, window=dict(WINDOW, s2_off_ps=2000.0))), "a test run")
    assert text.count("broken") == 3 and text.count("met") == 3
    assert "Figures of a test run." in text


def test_missing_figure_or_log_fails(tmp_path):
    window = {name: value for name, value in WINDOW.items() if name != "snk2_off_ps"}
    with pytest.raises(relay_table.RelayError, match="snk2_off_ps not printed"):
        relay_table.rows(write_runs(tmp_path / "a", window=window))
    with pytest.raises(relay_table.RelayError, match="missing"):
        relay_table.rows(tmp_path / "empty")
