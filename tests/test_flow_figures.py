import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def test_clean_run_figures():
    found = figures.figures(CASES / "clean")
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(0.2150)
    assert found["hold_slack_ns"] == pytest.approx(0.0870)
    assert found["power_uw"] == pytest.approx(320.0)


def test_violations_are_counted():
    assert figures.route_violations(CASES / "dirty" / "reports" / "5_route_drc.rpt",
                                    CASES / "dirty" / "logs" / "5_2_route.log") == 2


def test_report_and_log_must_agree(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 3.\n")
    with pytest.raises(FigureError, match="ends with 3"):
        figures.route_violations(CASES / "dirty" / "reports" / "5_route_drc.rpt", tmp_path / "route.log")


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(first, second):
    text = (f"{first} setup_slack_ns -0.3000\n{first} hold_slack_ns 0.2000\n"
            f"{second} setup_slack_ns 0.1000\n{second} hold_slack_ns -0.0500\n")
    slacks = figures.corner_slacks(text)
    assert figures.worst_slack(slacks, "setup") == pytest.approx(-0.3)
    assert figures.worst_slack(slacks, "hold") == pytest.approx(-0.05)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_higher_power_in_either_order(first, second):
    text = ("finish report_power\n"
            f"Corner: {first}\nTotal   1.0e-04 2.0e-05 1.0e-08 1.2e-04 100.0%\n"
            f"Corner: {second}\nTotal   2.0e-04 4.0e-05 1.0e-08 2.4e-04 100.0%\n")
    assert figures.highest_power_uw(figures.corner_power(text)) == pytest.approx(240.0)


def test_missing_corner_fails():
    slacks = figures.corner_slacks("slow setup_slack_ns 0.1\nslow hold_slack_ns 0.1\n")
    with pytest.raises(FigureError, match="fast corner"):
        figures.worst_slack(slacks, "hold")
    with pytest.raises(FigureError, match="fast corner"):
        figures.highest_power_uw(figures.corner_power("report_power\nCorner: slow\nTotal 1e-4 1e-5 1e-9 1.1e-4 100%\n"))


def test_unconstrained_slack_fails():
    with pytest.raises(FigureError, match="no constrained path"):
        figures.corner_slacks("slow setup_slack_ns 100000000000000000000.0000\n")


def test_garbled_line_fails():
    with pytest.raises(FigureError, match="unparsed"):
        figures.corner_slacks("slow setup_slack_ns INF\n")
    with pytest.raises(FigureError, match="unparsed power"):
        figures.corner_power("report_power\nCorner: fast\nTotal 1.0e-04 nan\n")


def test_missing_report_fails_the_command(tmp_path):
    shutil.copytree(CASES / "clean", tmp_path / "run")
    (tmp_path / "run" / "reports" / "6_corners.rpt").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(tmp_path / "run")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "6_corners.rpt is missing" in result.stderr
    assert "slack" not in result.stdout


def test_command_prints_the_figures():
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(CASES / "clean")],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 0.2150",
        "hold_slack_ns = 0.0870",
        "power_uw = 320.0",
    ]


def test_power_without_its_section_fails():
    with pytest.raises(FigureError, match="no report_power section"):
        figures.corner_power("Corner: slow\nTotal 1e-4 1e-5 1e-9 1.1e-4 100%\n")
