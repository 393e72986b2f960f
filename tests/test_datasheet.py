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
