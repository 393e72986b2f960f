import os
import subprocess
import sys
from pathlib import Path

import pytest

import make_cases
from coprail.post_regulation import Regulation
from coprail.post_regulator import Regulator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(module, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def regulator_case(folder, **options):
    folder.mkdir(exist_ok=True)
    make_cases.write_table(folder / "regulator.dat", make_cases.regulator_table(**options), notice=False)
    make_cases.write_cpu(folder / "cpu.txt", make_cases.REGULATOR_FIGURES["cpu_s"], notice=False)
    return folder


def computed(figures):
    """Each figure's value, or its error message."""
    results = {}
    for name, figure in figures.items():
        try:
            results[name] = figure()
        except ValueError as error:
            results[name] = str(error)
    return results


def test_committed_cases_match_the_generator(tmp_path):
    make_cases.write_cases(tmp_path)
    for path in tmp_path.rglob("*.*"):
        assert path.read_text() == (CASES / path.relative_to(tmp_path)).read_text(), path


# known figures
def test_regulator_figures():
    figures = computed(Regulator(CASES / "regulator").figures())
    assert list(figures) == list(make_cases.REGULATOR_FIGURES)
    for name, expected in make_cases.REGULATOR_FIGURES.items():
        assert figures[name] == pytest.approx(expected, rel=1e-6), name


def test_regulation_figures():
    figures = computed(Regulation(CASES / "regulation").figures())
    assert list(figures) == list(make_cases.REGULATION_FIGURES)
    for name, expected in make_cases.REGULATION_FIGURES.items():
        assert figures[name] == pytest.approx(expected, rel=1e-6), name


@pytest.mark.parametrize("up, down", [(30.0, 45.0), (50.0, 35.0)])
def test_recovery_takes_the_worse_step(tmp_path, up, down):
    figures = Regulator(regulator_case(tmp_path, up_recovery=up, down_recovery=down)).figures()
    assert figures["recovery_ns"]() == pytest.approx(max(up, down), rel=1e-6)


@pytest.mark.parametrize("up, down", [(1.048, 0.930), (1.080, 0.960)])
def test_ringing_after_each_step(tmp_path, up, down):
    figures = computed(Regulator(regulator_case(tmp_path, rebound_up=up, rebound_down=down)).figures())
    assert figures["peak_after_up_mv"] == pytest.approx(1e3 * (up - 0.998), rel=1e-6)
    assert figures["dip_after_down_mv"] == pytest.approx(1e3 * (0.998 - down), rel=1e-6)
    for name in ("undershoot_mv", "overshoot_mv", "recovery_ns"):
        assert figures[name] == pytest.approx(make_cases.REGULATOR_FIGURES[name], rel=1e-6), name


# events that never happen
def test_never_locks(tmp_path):
    figures = computed(Regulator(regulator_case(tmp_path, lock_at=None)).figures())
    for name in ("settle_error_mv", "undershoot_mv", "ripple_mv", "prop_on_ns", "iq_ua", "locked_window_ns"):
        assert "no rising crossing of 0.6" in figures[name], name
    assert figures["startup_ns"] == pytest.approx(848.0)
    assert figures["recovery_ns"] == pytest.approx(45.0)


def test_step_missing(tmp_path):
    figures = computed(Regulator(regulator_case(tmp_path, steps=False)).figures())
    for name in ("settle_error_mv", "undershoot_mv", "overshoot_mv", "peak_after_up_mv", "dip_after_down_mv",
                 "recovery_ns", "startup_ns", "efficiency_pct"):
        assert "no rising crossing of 10.5" in figures[name], name
    assert figures["cpu_s"] == pytest.approx(123.4)


def test_never_settles(tmp_path):
    figures = computed(Regulator(regulator_case(tmp_path, settles=False)).figures())
    assert "settles within" in figures["recovery_ns"] and "before 3e-06 s" in figures["recovery_ns"]
    assert figures["undershoot_mv"] == pytest.approx(60.0)


def test_locked_window_too_short(tmp_path):
    figures = computed(Regulator(regulator_case(tmp_path, lock_at=1600.0)).figures())
    for name in ("settle_error_mv", "undershoot_mv", "ripple_mv", "prop_on_ns", "iq_ua", "locked_window_ns"):
        assert "locked window of 140.0 ns is shorter than 512 ns" in figures[name], name


def test_lock_falls_in_the_locked_window(tmp_path):
    columns = make_cases.regulator_table()
    columns["lock"][(columns["time"] > 1.5e-6) & (columns["time"] < 1.6e-6)] = 0.0
    make_cases.write_table(tmp_path / "regulator.dat", columns)
    figures = computed(Regulator(tmp_path).figures())
    assert "lock falls inside the locked window" in figures["ripple_mv"]


def test_regulation_plateau_missing(tmp_path):
    columns = make_cases.regulation_table()
    columns["iload_ma"] = columns["iload_ma"].clip(max=10.0)
    make_cases.write_table(tmp_path / "regulation.dat", columns)
    figures = computed(Regulation(tmp_path).figures())
    for name in ("error_mv", "error_1ma_mv", "error_10ma_mv", "error_20ma_mv", "peak_after_10ma_mv", "peak_after_20ma_mv",
                 "prop_on_settled_ns", "unlocked_settled_ns"):
        assert "2 load plateaus after the first lock (1, 10 mA)" in figures[name], name
    assert figures["prop_on_lock_ns"] == pytest.approx(8.0)


# end to end
@pytest.mark.parametrize("module, case, expected", [
    ("coprail.post_regulator", "regulator", make_cases.REGULATOR_FIGURES),
    ("coprail.post_regulation", "regulation", make_cases.REGULATION_FIGURES),
])
def test_post_script_prints_figures(module, case, expected):
    result = run(module, CASES / case)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = printed(result.stdout)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


def test_post_script_fails_on_a_truncated_table(tmp_path):
    folder = regulator_case(tmp_path)
    path = folder / "regulator.dat"
    text = path.read_text()
    path.write_text(text[:text.rindex(" ", 0, len(text) - 1)])
    lines = len(path.read_text().splitlines())
    result = run("coprail.post_regulator", folder)
    assert result.returncode == 1
    assert result.stdout == "cpu_s = 123.4\n"
    errors = result.stderr.splitlines()
    assert len(errors) == 13
    assert all(line.startswith("error: ") and f"regulator.dat:{lines}: 12 fields" in line for line in errors)


def test_post_script_leaves_out_a_figure_whose_event_is_missing(tmp_path):
    folder = regulator_case(tmp_path)
    path = folder / "regulator.dat"
    lines = path.read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    names = lines[header].split()
    rows = [line.split() for line in lines[header + 1:]]
    end = float(rows[-1][0])
    for row in rows:
        if float(row[0]) > end - 30e-9:
            row[names.index("vreg")] = repr(float(row[names.index("vreg")]) + 0.03)
    path.write_text("\n".join(lines[:header + 1] + [" ".join(row) for row in rows]) + "\n")
    result = run("coprail.post_regulator", folder)
    assert result.returncode == 0
    figures = printed(result.stdout)
    assert "recovery_ns" not in figures
    assert "undershoot_mv" in figures
    assert result.stderr.startswith("not measured: recovery_ns: ")
    assert "error" not in result.stderr.replace("_error", "")


def test_post_script_fails_on_a_missing_file(tmp_path):
    folder = regulator_case(tmp_path)
    (folder / "cpu.txt").unlink()
    result = run("coprail.post_regulator", folder)
    assert result.returncode == 1
    assert len(printed(result.stdout)) == 13
    assert result.stderr == f"error: cpu_s: {folder / 'cpu.txt'}: no such rusage file\n"


def test_post_script_fails_on_nan_and_missing_column(tmp_path):
    make_cases.write_cases(tmp_path)
    folder = tmp_path / "regulation"
    path = folder / "regulation.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[1], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("coprail.post_regulation", folder)
    assert result.returncode == 1
    assert "regulation.dat:41: vreg is not finite: 'nan'" in result.stderr

    path.write_text(path.read_text().replace(" snk2", " snk_2"))
    result = run("coprail.post_regulation", folder)
    assert result.returncode == 1
    assert result.stdout == "cpu_s = 45.6\n"
    assert "regulation.dat:2: columns snk2 missing" in result.stderr


def test_post_script_without_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "coprail.post_regulator"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == "error: SIGNOFF_DIR is not set\n"
