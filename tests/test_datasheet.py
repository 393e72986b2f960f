"""The datasheet generator's reading of run logs and its row verdicts."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("datasheet", Path(__file__).resolve().parents[1] / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def test_printed_takes_the_last_value_of_each_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("s1_ma = 1.0\nnoise\ns1_ma = 4.4017e+00\ns2_ma = 2.0e1\n")
    assert datasheet.printed(log, ["s1_ma", "s2_ma"]) == {"s1_ma": 4.4017, "s2_ma": 20.0}


def test_printed_fails_on_a_missing_or_garbled_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("s1_ma = nan\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(log, ["s1_ma"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "absent.log", ["s1_ma"])


def test_status_judges_both_bounds_and_the_worst_value_in_either_order():
    spec = {"max": 120}
    assert datasheet.status(spec, [101.6, 113.7], {}, "k") == "met"
    assert datasheet.status(spec, [121.0, 97.6], {}, "k") == "missed"
    assert datasheet.status(spec, [97.6, 121.0], {"k": "reason"}, "k") == "pending"
    assert datasheet.status({"min": 19}, [20.2, 18.9], {}, "k") == "missed"
    assert datasheet.status({"min": 19, "stretch": True}, [20.2], {}, "k") == "met (stretch)"
    assert datasheet.status(spec, [], {}, "k") == "no figure"


def test_window_codes_reads_each_corner_and_code(tmp_path):
    log = tmp_path / "codes.log"
    log.write_text("edges fast code=3.0: vdd_q=1.26, edge_lo_mv=22.092, edge_hi_mv=21.125, edge_error_mv=3.1\n"
                   "edges slow code=1.0: vdd_q=1.14, edge_lo_mv=8.2, edge_hi_mv=3.8, edge_error_mv=15.2\n")
    assert datasheet.window_codes(log) == {"fast": {3: (22.092, 21.125)}, "slow": {1: (8.2, 3.8)}}
    log.write_text("row window_edges, not measured\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.window_codes(log)


def write_run(runs, bench, folder, text, log="post.log"):
    run = runs / "coprail" / "spec" / bench / folder
    run.mkdir(parents=True, exist_ok=True)
    (run / log).write_text(text)


def test_logged_figures_reads_each_corner_and_lists_the_runs_without_one(tmp_path):
    write_run(tmp_path, "regulator", "typical", "ripple_mv = 0.9\n", log="run.log")
    write_run(tmp_path, "regulator", "typical", "ripple_mv = 5.09\n")
    write_run(tmp_path, "regulator", "slow", "ripple_mv = 2.03\n")
    write_run(tmp_path, "regulator", "fast", "overshoot_mv = 79.6\n")
    write_run(tmp_path, "regulator", "typical_sample_1", "ripple_mv = 99\n")
    spec = {"name": "ripple", "figure": "regulator.ripple_mv"}
    assert datasheet.logged_figures(tmp_path, "coprail", spec) == ([("slow", 2.03), ("typical", 5.09)], ["fast"])
    typical_only = dict(spec, corners=["typical"])
    assert datasheet.logged_figures(tmp_path, "coprail", typical_only) == ([("typical", 5.09)], [])


def test_logged_figures_takes_the_samples_of_a_sampled_row(tmp_path):
    write_run(tmp_path, "regulation", "typical_sample_2", "error_mv = 21.8\n")
    write_run(tmp_path, "regulation", "fast_sample_5", "error_mv = 21.0\n")
    write_run(tmp_path, "regulation", "slow_sample_2", "cpu_s = 12\n")
    write_run(tmp_path, "regulation", "typical", "error_mv = 1.0\n")
    spec = {"name": "regulation", "figure": "regulation.error_mv", "samples": 8}
    found, missing = datasheet.logged_figures(tmp_path, "coprail", spec)
    assert found == [("fast sample 5", 21.0), ("typical sample 2", 21.8)]
    assert missing == ["slow sample 2"]


def test_logged_figures_fails_on_a_garbled_figure_or_a_missing_bench(tmp_path):
    spec = {"name": "ripple", "figure": "regulator.ripple_mv"}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logged_figures(tmp_path, "coprail", spec)
    write_run(tmp_path, "regulator", "typical", "ripple_mv = 5.0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logged_figures(tmp_path, "coprail", spec)
    write_run(tmp_path, "regulator", "typical", "ripple_mv = nan\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logged_figures(tmp_path, "coprail", spec)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logged_figures(tmp_path, "coprail", dict(spec, corners=["slow"]))


def test_partial_status_names_the_runs_without_a_figure():
    assert datasheet.partial_status(True, ["fast"], {"k": "reason"}, "k") == "pending, no figure at fast"
    assert datasheet.partial_status(True, ["slow sample 2", "slow sample 4"], {}, "k") == \
        "missed, no figure at slow sample 2, slow sample 4"
    assert datasheet.partial_status(False, ["typical", "slow", "fast"], {"k": "reason"}, "k") == "pending, no figure"
    assert datasheet.partial_status(True, [], {}, "k") == "missed"
