"""Plot VREG and the load current of a regulator run: python3 -m coprail.plot RUN_FOLDER OUT.png"""
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from coprail.waveform import read_table  # noqa: E402


def plot(folder, output):
    table = read_table(Path(folder) / "regulator.dat", ["time", "vreg", "iload"])
    time_us = table["time"] * 1e6

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(time_us, table["vreg"], linewidth=0.8)
    top.set_ylabel("VREG (V)")
    bottom.plot(time_us, table["iload"] * 1e3, linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("Load (mA)")
    bottom.set_xlabel("Time (us)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        top.set_title(f"{corner} corner")

    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m coprail.plot RUN_FOLDER OUT.png")
    try:
        plot(sys.argv[1], sys.argv[2])
    except ValueError as error:
        sys.exit(f"error: {error}")
