import os
import struct
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot_writes_a_small_png(tmp_path):
    output = tmp_path / "regulator.png"
    environment = dict(os.environ, SIGNOFF_CORNER="typical")
    result = subprocess.run([sys.executable, "-m", "coprail.plot", str(ROOT / "tests" / "cases" / "regulator"), str(output)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert png_size(output) == (800, 500)


def test_plot_fails_without_a_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "coprail.plot", str(tmp_path), str(tmp_path / "out.png")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "regulator.dat: no such waveform file" in result.stderr
    assert not (tmp_path / "out.png").exists()
