import pytest

from coprail.waveform import WaveformError, read_cpu_time, read_table

NAMES = ["time", "vreg", "lock"]
GOOD = "time vreg lock\n0 0.5 0\n1e-9 0.75 1.2\n2e-9 1.0 1.2\n"


def write(tmp_path, text, name="regulator.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["lock", "time"])
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["lock"]) == [0, 1.2, 1.2]


def test_ngspice_layout_with_padding(tmp_path):
    text = " time            vreg            lock           \n 0.00000000e+00  5.0e-01  0.0e+00 \n 1.0e-09  7.5e-01  1.2e+00 \n"
    assert read_table(write(tmp_path, text), NAMES)["vreg"][1] == 0.75


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="regulator.dat: no such waveform file"):
        read_table(tmp_path / "regulator.dat", NAMES)


def test_missing_column(tmp_path):
    with pytest.raises(WaveformError, match=r"regulator.dat:1: columns lock missing"):
        read_table(write(tmp_path, GOOD.replace("lock", "locked")), NAMES)


def test_truncated_line(tmp_path):
    with pytest.raises(WaveformError, match=r"regulator.dat:4: 2 fields where the header has 3"):
        read_table(write(tmp_path, GOOD[:-5]), NAMES)


def test_line_cut_inside_a_number(tmp_path):
    with pytest.raises(WaveformError, match=r"regulator.dat:4: vreg is not a number: '1.0e'"):
        read_table(write(tmp_path, GOOD.replace("2e-9 1.0 1.2", "2e-9 1.0e 1.2")), NAMES)


@pytest.mark.parametrize("field", ["nan", "NaN", "inf", "-inf"])
def test_not_finite(tmp_path, field):
    with pytest.raises(WaveformError, match=rf"regulator.dat:3: vreg is not finite: '{field}'"):
        read_table(write(tmp_path, GOOD.replace("0.75", field)), NAMES)


def test_text_in_number_field(tmp_path):
    with pytest.raises(WaveformError, match=r"regulator.dat:2: lock is not a number: 'high'"):
        read_table(write(tmp_path, GOOD.replace("0.5 0", "0.5 high")), NAMES)


def test_time_going_backwards(tmp_path):
    with pytest.raises(WaveformError, match=r"regulator.dat:4: time goes backwards"):
        read_table(write(tmp_path, GOOD.replace("2e-9", "0.5e-9")), NAMES)


def test_empty_and_single_row(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_table(write(tmp_path, ""), NAMES)
    with pytest.raises(WaveformError, match="fewer than two samples"):
        read_table(write(tmp_path, "time vreg lock\n0 1 0\n"), NAMES)


def test_cpu_time(tmp_path):
    text = "Total elapsed time (seconds) = 130.0\nTotal analysis time (seconds) = 123.4\n"
    assert read_cpu_time(write(tmp_path, text, "cpu.txt")) == 123.4


def test_cpu_time_errors(tmp_path):
    with pytest.raises(WaveformError, match="cpu.txt: no such rusage file"):
        read_cpu_time(tmp_path / "cpu.txt")
    with pytest.raises(WaveformError, match="cpu.txt: no 'Total analysis time"):
        read_cpu_time(write(tmp_path, "Total elapsed time (seconds) = 130.0\n", "cpu.txt"))
    with pytest.raises(WaveformError, match=r"cpu.txt:1: analysis time is not a number"):
        read_cpu_time(write(tmp_path, "Total analysis time (seconds) = soon\n", "cpu.txt"))
    with pytest.raises(WaveformError, match=r"cpu.txt:1: analysis time is not a finite"):
        read_cpu_time(write(tmp_path, "Total analysis time (seconds) = nan\n", "cpu.txt"))
