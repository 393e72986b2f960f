from pathlib import Path

import numpy
import pytest

from coprail import measure
from coprail.measure import MeasureError
from coprail.post_sequences import Sequences, columns
from coprail.post_startup import Startup
from make_cases import logic
from test_post import computed, printed, run

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
VDD = 1.2


def wave(*points):
    times, values = zip(*points)
    return numpy.array(times) * NS, numpy.array(values, dtype=float)


# measures
def test_depth_and_height_are_zero_on_the_far_side():
    time, value = wave((0, 1.0), (10, 0.97), (20, 1.0), (40, 1.0))
    assert measure.depth_below(time, value, 0, 40 * NS, 1.0) == pytest.approx(0.03)
    assert measure.height_above(time, value, 0, 40 * NS, 1.0) == 0.0
    assert measure.height_above(time, value, 0, 40 * NS, 0.96) == pytest.approx(0.04)
    assert measure.depth_below(time, value, 20 * NS, 40 * NS, 0.99) == 0.0


def test_depth_outside_the_waveform():
    time, value = wave((0, 1.0), (10, 0.97))
    with pytest.raises(MeasureError, match="leaves the waveform"):
        measure.depth_below(time, value, 0, 20 * NS, 1.0)


def pulses(*intervals, end=200):
    """Logic pulses sampled every 0.05 ns, so that several share one time axis."""
    points = [(0, 0.0)]
    for start, stop in intervals:
        points += [(start - 0.05, 0.0), (start + 0.05, VDD), (stop - 0.05, VDD), (stop + 0.05, 0.0)]
    corners = wave(*points, (end, 0.0))
    time = numpy.linspace(0, end, round(end / 0.05) + 1) * NS
    return time, numpy.interp(time, *corners)


@pytest.mark.parametrize("order", [1, -1])
def test_last_fall_takes_the_latest_signal(order):
    time, first = pulses((20, 30), (40, 45))
    _, second = pulses((25, 60))
    signals = [first, second][::order]
    assert measure.last_fall(time, signals, VDD / 2, 10 * NS, 200 * NS, 100 * NS) == pytest.approx(50 * NS)


def test_last_fall_ignores_pulses_before_start():
    time, signal = pulses((20, 30), (50, 70))
    assert measure.last_fall(time, [signal], VDD / 2, 40 * NS, 200 * NS, 100 * NS) == pytest.approx(30 * NS)
    assert measure.last_fall(time, [signal], VDD / 2, 80 * NS, 200 * NS, 100 * NS) == 0.0


def test_last_fall_needs_a_quiet_end():
    time, signal = pulses((20, 150))
    with pytest.raises(MeasureError, match="low for only 50.0 ns"):
        measure.last_fall(time, [signal], VDD / 2, 10 * NS, 200 * NS, 100 * NS)
    time, signal = pulses((20, 300), end=200)
    with pytest.raises(MeasureError, match="still high at 2e-07 s"):
        measure.last_fall(time, [signal], VDD / 2, 10 * NS, 200 * NS, 100 * NS)
    time, signal = pulses(end=200)
    with pytest.raises(MeasureError, match="only 50.0 ns"):
        measure.last_fall(time, [signal], VDD / 2, 150 * NS, 200 * NS, 100 * NS)


def test_inside_pulse():
    time, signal = pulses((20, 24), (50, 150))
    assert measure.inside_pulse(time, signal, VDD / 2, 21 * NS, 12 * NS) == pytest.approx((20 * NS, 24 * NS))
    with pytest.raises(MeasureError, match="not inside a pulse"):
        measure.inside_pulse(time, signal, VDD / 2, 25 * NS, 12 * NS)
    with pytest.raises(MeasureError, match="longer than 12.0 ns"):
        measure.inside_pulse(time, signal, VDD / 2, 60 * NS, 12 * NS)


def test_lead_to_rise():
    time, signal = pulses((20, 24), (50, 54))
    assert measure.lead_to_rise(time, signal, VDD / 2, 16 * NS, 3 * NS, 5 * NS) == pytest.approx(4 * NS)
    with pytest.raises(MeasureError, match="rises 6.00 ns after"):
        measure.lead_to_rise(time, signal, VDD / 2, 44 * NS, 3 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="rises 2.00 ns after"):
        measure.lead_to_rise(time, signal, VDD / 2, 48 * NS, 3 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="already above"):
        measure.lead_to_rise(time, signal, VDD / 2, 22 * NS, 3 * NS, 5 * NS)


# sequences tables of known figures, from corners in ns
def step(start, end):
    """A step node crossing 0.05 V at start, rising at 0.6 V/ns to 1.5 V."""
    return [(0.0, 0.0), (start - 0.05 / 0.6, 0.0), (start + 1.45 / 0.6, 1.5), (end, 1.5)]


def write_table(path, corners):
    times = numpy.unique(numpy.concatenate([numpy.array([t for t, _ in points]) for points in corners.values()]))
    names = list(corners)
    data = [times * NS] + [numpy.interp(times, *zip(*corners[name])) for name in names]
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.12g}" for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")


def write_cpu(path, seconds):
    path.write_text(f"Total analysis time (seconds) = {seconds}\n")


END = 2400.0


def case(folder, vreg, lock, rst_x, commands, steps, cpu=321.5):
    corners = {
        "vreg": vreg,
        "vref": [(0, 1.0), (END, 1.0)],
        "en": logic((20, None), end=END),
        "lock": logic(*lock, end=END),
        "rst_x": logic(*rst_x, end=END),
    }
    for name in ("src1", "src2", "snk1", "snk2"):
        corners[name] = logic(*commands.get(name, ()), end=END)
    for number, start in enumerate(steps, start=1):
        corners[f"step{number}"] = step(start, END)
    folder.mkdir(exist_ok=True)
    write_table(folder / "sequences.dat", corners)
    write_cpu(folder / "cpu.txt", cpu)
    return folder


def case_a(folder, late_command=False, lock_gap=False):
    # 20 to 18 mA inside a refresh, back to 20 mA in lock, 20 to 1 mA inside a refresh
    vreg = [(0, 0), (20, 0), (600, 1.05), (700, 1.0), (1002, 1.0), (1010, 1.02), (1030, 0.995), (1050, 1.0),
            (1702, 1.0), (1704, 1.08), (1740, 1.0), (END, 1.0)]
    commands = {"snk1": [(1005, 1030), (1703, 1730)], "src1": [(1040, 1060)]}
    if late_command:
        commands["snk2"] = [(1250, 1400)]
    lock = [(800, 1240), (1260, 1710)] if lock_gap else [(800, 1710)]
    return case(folder, vreg, [*lock, (1800, None)], [(0, 810), (1000, 1004), (1700, 1704)], commands,
                [1002, 1300, 1702])


FIGURES_A = {"startup_ns": 640.0, "startup_peak_v": 1.05, "small_fall_command_ns": 58.0,
             "small_fall_undershoot_mv": 5.0, "small_fall_overshoot_mv": 20.0, "fall_inside_overshoot_mv": 80.0,
             "cpu_s": 321.5}


def case_b(folder, lead=4.0):
    # 1 to 20 mA inside a refresh, 20 to 1 mA one cycle before one, 1 to 3 mA inside one
    vreg = [(0, 0), (20, 0), (600, 1.0), (1002, 1.0), (1005, 0.91), (1050, 1.0), (1500, 1.0), (1503, 1.06),
            (1540, 1.0), (2002, 1.0), (2010, 0.97), (2030, 1.01), (2050, 1.0), (END, 1.0)]
    commands = {"src1": [(1003, 1020), (2004, 2020)], "src2": [(1004, 1010)], "snk1": [(1501, 1520), (2025, 2035)]}
    return case(folder, vreg, [(800, 1010), (1100, 1510), (1600, None)],
                [(0, 810), (1000, 1004), (1500 + lead, 1504 + lead), (2000, 2004)], commands, [1002, 1500, 2002])


FIGURES_B = {"rise_inside_undershoot_mv": 90.0, "fall_before_overshoot_mv": 60.0, "fall_before_lead_ns": 4.0,
             "small_rise_command_ns": 33.0, "small_rise_undershoot_mv": 30.0, "small_rise_overshoot_mv": 10.0,
             "cpu_s": 321.5}


def case_c(folder, relock=False):
    vreg = [(0, 0), (20, 0), (600, 1.0), (1000, 1.0), (1003, 0.92), (1030, 1.0), (1050, 1.0), (1053, 1.07),
            (1093, 1.0), (END, 1.0)]
    lock = [(800, 1010), *([(1030, 1040)] if relock else []), (1150, None)]
    return case(folder, vreg, lock, [(0, 810), (1004, 1008)], {"src1": [(1001, 1020)], "snk1": [(1052, 1070)]},
                [1000, 1050])


FIGURES_C = {"rise_before_undershoot_mv": 80.0, "rise_before_lead_ns": 4.0, "settle_overshoot_mv": 70.0,
             "settle_recovery_ns": 3 + 40 * 5 / 7, "cpu_s": 321.5}


@pytest.mark.parametrize("deck, make, expected", [
    ("a", case_a, FIGURES_A), ("b", case_b, FIGURES_B), ("c", case_c, FIGURES_C),
])
def test_known_figures(tmp_path, deck, make, expected):
    figures = computed(Sequences(make(tmp_path), deck).figures())
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_step_that_misses_its_refresh(tmp_path):
    figures = computed(Sequences(case_b(tmp_path, lead=8.0), "b").figures())
    assert "rises 8.00 ns after" in figures["fall_before_overshoot_mv"]
    assert figures["fall_before_lead_ns"] == pytest.approx(8.0)
    assert figures["rise_inside_undershoot_mv"] == pytest.approx(90.0)


def test_step_outside_a_refresh(tmp_path):
    folder = case_b(tmp_path)
    path = folder / "sequences.dat"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("rst_x")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if 990 * NS < float(row[0]) < 1010 * NS:
            row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    figures = computed(Sequences(folder, "b").figures())
    assert "is not inside a pulse" in figures["rise_inside_undershoot_mv"]
    assert figures["fall_before_overshoot_mv"] == pytest.approx(60.0)


def test_step_that_never_starts(tmp_path):
    folder = case_b(tmp_path)
    path = folder / "sequences.dat"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("step2")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    figures = computed(Sequences(folder, "b").figures())
    assert "step 2 (one cycle before a refresh) never started" in figures["fall_before_overshoot_mv"]
    assert "step 2 (one cycle before a refresh) never started" in figures["fall_before_lead_ns"]
    assert figures["rise_inside_undershoot_mv"] == pytest.approx(90.0)


def test_small_step_with_a_command_at_the_end(tmp_path):
    figures = computed(Sequences(case_a(tmp_path, late_command=True), "a").figures())
    assert "still high at 1.3e-06 s" in figures["small_fall_command_ns"]
    assert figures["small_fall_overshoot_mv"] == pytest.approx(20.0)
    assert figures["fall_inside_overshoot_mv"] == pytest.approx(80.0)


def test_step_into_a_lock_that_fell(tmp_path):
    assert Sequences(case_a(tmp_path / "held"), "a").placed(2) == pytest.approx(1300 * NS)
    with pytest.raises(MeasureError, match="lock falls in the 100 ns before step 2"):
        Sequences(case_a(tmp_path / "gap", lock_gap=True), "a").placed(2)


def test_settle_step_after_a_relock(tmp_path):
    figures = computed(Sequences(case_c(tmp_path, relock=True), "c").figures())
    assert "not in a recovery or settle after step 1" in figures["settle_recovery_ns"]
    assert "not in a recovery or settle after step 1" in figures["settle_overshoot_mv"]


def test_columns():
    assert columns(3)[-3:] == ["step1", "step2", "step3"]
    assert "step4" not in columns(3)


# end to end
def test_post_script_prints_figures(tmp_path):
    result = run("coprail.post_sequences", case_c(tmp_path), "c")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = printed(result.stdout)
    assert list(figures) == list(FIGURES_C)
    for name, value in FIGURES_C.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


def test_post_script_marks_an_unplaced_step_not_measured(tmp_path):
    result = run("coprail.post_sequences", case_b(tmp_path, lead=8.0), "b")
    assert result.returncode == 0
    assert result.stderr.startswith("not measured: fall_before_overshoot_mv: ")
    assert "error" not in result.stderr
    assert "fall_before_overshoot_mv" not in printed(result.stdout)


def test_post_script_fails_on_a_garbled_table(tmp_path):
    folder = case_b(tmp_path)
    path = folder / "sequences.dat"
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    lines[30] = " ".join(fields[:1] + ["1.0x"] + fields[2:])
    path.write_text("\n".join(lines) + "\n")
    result = run("coprail.post_sequences", folder, "b")
    assert result.returncode == 1
    assert "sequences.dat:31: vreg is not a number: '1.0x'" in result.stderr
    assert result.stdout == "cpu_s = 321.5\n"


def test_post_script_fails_on_a_missing_column_or_file(tmp_path):
    folder = case_b(tmp_path)
    path = folder / "sequences.dat"
    path.write_text(path.read_text().replace(" step2", " step_2", 1))
    result = run("coprail.post_sequences", folder, "b")
    assert result.returncode == 1
    assert "columns step2 missing" in result.stderr

    path.unlink()
    result = run("coprail.post_sequences", folder, "b")
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr


def test_post_script_needs_its_deck():
    result = run("coprail.post_sequences", ROOT, "c")
    assert result.returncode != 0
    assert "usage" in result.stderr


# start-up into a constant current
def startup_case(folder, locked=0.16):
    corners = {
        "vreg": [(0, 0), (20, 0), (700, 1.06), (760, 1.0), (1100, 1.0)],
        "vref": [(0, 1.0), (1100, 1.0)],
        "en": logic((20, None), end=1100),
        "timer": [(0, 0), (940, 0), (1100, locked)],
    }
    folder.mkdir(exist_ok=True)
    write_table(folder / "startup.dat", corners)
    write_cpu(folder / "cpu.txt", 200.0)
    return folder


def test_startup_figures(tmp_path):
    figures = computed(Startup(startup_case(tmp_path)).figures())
    assert figures == pytest.approx({"startup_ns": 700 + 40 - 20, "startup_peak_v": 1.06, "cpu_s": 200.0})


def test_startup_that_never_holds_lock(tmp_path):
    figures = computed(Startup(startup_case(tmp_path, locked=0.05)).figures())
    assert "lock held for only 50 ns" in figures["startup_ns"]
    assert "lock held for only 50 ns" in figures["startup_peak_v"]


def test_startup_post_script_fails_on_a_missing_table(tmp_path):
    folder = startup_case(tmp_path)
    (folder / "startup.dat").unlink()
    result = run("coprail.post_startup", folder)
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr
