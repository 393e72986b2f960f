#!/usr/bin/env python3
"""Datasheet tables and plots from a sign-off run: tools/datasheet.py RUNS RUN_NAME [WINDOW_CODES_LOG]"""
# RUNS is the build/signoff folder that `make check` leaves (one folder a configuration). The
# electrical table goes to doc/datasheet_figures.rst and the plots to doc/datasheet_*.png. Every
# input must be there: a missing run folder, table or waveform stops the script.

import csv
import math
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coprail.measure import crossing  # noqa: E402
from coprail.waveform import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
CONFIGS = ("coprail", "coupling_cap", "lttc", "lock_range", "sink_array", "strongarm")
NETLIST = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted"}


class DatasheetError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing")
    return path


def rows_of(config):
    """Row name to (about, min, max, unit, stretch) from a configuration and what it includes."""
    data = tomllib.loads(need(ROOT / "signoff" / f"{config}.toml").read_text())
    specs = []
    if "include" in data:
        specs += tomllib.loads(need(ROOT / data["include"]).read_text()).get("spec", [])
    specs += data.get("spec", [])
    return {spec["name"]: spec for spec in specs}


def figures_of(runs, config):
    """Row name to a list of (where, value, unit, netlist) from the run's values.csv."""
    figures = {}
    with need(runs / config / "spec" / "values.csv").open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{config}: {record['row']} at {record['where']}: not a number") from None
            figures.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    return figures


LOGS = ("run.log", "post.log", "command.log")


def logged_figures(runs, config, spec):
    """Each run's figure of a row that values.csv leaves out, from the run's own logs.

    signoff writes no row to values.csv when one of its runs gave no value, so the runs that did
    are read here: a list of (where, value) and a list of the runs that printed none."""
    bench, _, name = spec.get("figure", "").partition(".")
    folder = runs / config / "spec" / bench
    if not name or not folder.is_dir():
        raise DatasheetError(f"{config}: row {spec['name']} has no figure in values.csv and no run folder {folder}")
    corners = spec.get("corners", CORNERS)
    found, missing = [], []
    for run in sorted(folder.iterdir()):
        corner, _, sample = run.name.partition("_sample_")
        if not run.is_dir() or corner not in corners or bool(sample) != bool(spec.get("samples")):
            continue
        where = f"{corner} sample {sample}" if sample else corner
        values = [last_printed(log.read_text(), name, log) for log in (run / n for n in LOGS) if log.exists()]
        values = [value for value in values if value is not None]
        if values:
            found.append((where, values[-1]))
        else:
            missing.append(where)
    if not found and not missing:
        raise DatasheetError(f"{config}: row {spec['name']}: no run of {bench} at {', '.join(corners)}")
    return found, missing


def pending_rows():
    rows = {}
    for line in need(ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition("  ")
            rows[key.strip()] = reason.strip()
    return rows


def number(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.1f}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']:g} {unit} min")
    if "max" in spec:
        parts.append(f"{spec['max']:g} {unit} max")
    return ", ".join(parts) or "none"


def status(spec, values, pending, key):
    if not values:
        return "no figure"
    low, high = min(values), max(values)
    met = ("min" not in spec or low >= spec["min"]) and ("max" not in spec or high <= spec["max"])
    if spec.get("stretch"):
        return "met (stretch)" if met else "missed (stretch)"
    if met:
        return "met"
    return "pending" if key in pending else "missed"


def partial_status(any_found, missing, pending, key):
    """Verdict of a row that signoff failed because some of its runs gave no value."""
    verdict = "pending" if key in pending else "missed"
    if missing:
        verdict += f", no figure at {', '.join(missing)}" if any_found else ", no figure"
    return verdict


def electrical_table(runs, run_name, codes_log):
    pending = pending_rows()
    lines = [
        ".. Generated by tools/datasheet.py from the run folders of " + run_name + ". Do not edit.",
        "",
        f"Figures from {run_name}. Min and max are over the three corners (and the mismatch samples,",
        "where a row has them), typ is the typical corner. Netlist says whether the row ran on the",
        "schematic or on the extracted layout.",
        "",
    ]
    for config in CONFIGS:
        specs, figures = rows_of(config), figures_of(runs, config)
        title = "Whole regulator" if config == "coprail" else f"Block {config}"
        lines += [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Limit", "     - Min", "     - Typ", "     - Max", "     - Netlist",
                  "     - Status"]
        netlist_of_bench = {specs[row]["figure"].partition(".")[0]: netlist
                            for row, records in figures.items() if row in specs
                            for _, _, _, netlist in records if "figure" in specs[row]}
        netlists_seen = [netlist for records in figures.values() for _, _, _, netlist in records]
        usual_netlist = Counter(netlists_seen).most_common(1)[0][0] if netlists_seen else ""
        for name, spec in specs.items():
            key = f"{config}:spec:{name}"
            if name in figures:
                records = figures[name]
                verdict = None
            else:
                found, missing = logged_figures(runs, config, spec)
                netlist = netlist_of_bench.get(spec["figure"].partition(".")[0], usual_netlist)
                records = [(where, value, spec.get("unit", ""), netlist) for where, value in found]
                verdict = partial_status(bool(found), missing, pending, key)
            values = [value for _, value, _, _ in records]
            typical = [value for where, value, _, _ in records if where.split()[0] == "typical"]
            netlists = sorted({NETLIST.get(netlist, netlist) for _, _, _, netlist in records if netlist})
            about = spec.get("about", name).replace("|", "\\|")
            lines += [f"   * - {about} ({name})", f"     - {limit_text(spec)}",
                      f"     - {number(min(values)) if values else ''}",
                      f"     - {number(max(typical, key=abs)) if typical else ''}",
                      f"     - {number(max(values)) if values else ''}",
                      f"     - {', '.join(netlists)}", f"     - {verdict or status(spec, values, pending, key)}"]
        lines.append("")
    if codes_log:
        lines += codes_table(codes_log)
    lines += ["Open items", "~~~~~~~~~~", "", "Every row of the pending list, with its reason.", ""]
    for key, reason in pending.items():
        lines += [f"``{key}``", f"   {reason}", ""]
    (DOC / "datasheet_figures.rst").write_text("\n".join(lines))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    pyplot.close(figure)


def step_plot(runs):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for corner in CORNERS:
        table = read_table(need(runs / "coprail/spec/regulator" / corner / "regulator.dat"),
                           ["time", "vreg", "iload_ma"])
        time, vreg, load = table["time"], table["vreg"], table["iload_ma"]
        up = crossing(time, load, 10.0, 0.0, rising=True)
        down = crossing(time, load, 10.0, up, rising=False)
        for panel, at in zip(axes, (up, down)):
            window = (time > at - 20e-9) & (time < at + 200e-9)
            panel.plot((time[window] - at) * 1e9, vreg[window], linewidth=0.8, color=COLOURS[corner], label=corner)
    axes[0].set_title("1 to 20 mA in 1 ns")
    axes[1].set_title("20 to 1 mA in 1 ns")
    axes[0].set_ylabel("VREG (V)")
    for panel in axes:
        panel.set_xlabel("Time from the step (ns)")
        panel.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    save(figure, "datasheet_step.png")


def startup_plot(runs):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    missing = []
    sources = (("regulator", "regulator.dat", "1 mA"), ("sequences_a", "sequences.dat", "20 mA (50 ohm)"))
    for panel, (bench, name, title) in zip(axes, sources):
        for corner in CORNERS:
            path = runs / "coprail/spec" / bench / corner / name
            if not path.exists():
                missing.append(f"{bench} at {corner}")
                continue
            table = read_table(path, ["time", "vreg", "en"])
            start = crossing(table["time"], table["en"], 0.5 * table["en"].max(), 0.0, rising=True)
            window = (table["time"] > start - 50e-9) & (table["time"] < start + 2e-6)
            panel.plot((table["time"][window] - start) * 1e6, table["vreg"][window], linewidth=0.8,
                       color=COLOURS[corner], label=corner)
        panel.set_title(f"Start-up into {title}")
        panel.set_xlabel("Time from enable (us)")
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=8)
    axes[0].set_ylabel("VREG (V)")
    save(figure, "datasheet_startup.png")
    if "regulator at typical" in missing or "sequences_a at typical" in missing:
        raise DatasheetError("a start-up waveform at typical is missing")
    return missing


def last_printed(text, name, source):
    """The last value printed as 'name = value' in a log, or None where the name is not printed."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f"{source}: {name} = {found[-1]}: not a number")
    return value


def printed(path, names):
    """Figures printed as 'name = value' in a run log."""
    text = need(path).read_text()
    values = {}
    for name in names:
        values[name] = last_printed(text, name, path)
        if values[name] is None:
            raise DatasheetError(f"{path}: {name} not printed")
    return values


def window_codes(codes_log):
    """Edges by corner and code from the log of make window-codes."""
    pattern = re.compile(r"^edges (\w+) code=([0-9.]+): .*edge_lo_mv=([-0-9.e]+), edge_hi_mv=([-0-9.e]+)", re.M)
    found = {}
    for corner, code, low, high in pattern.findall(need(codes_log).read_text()):
        found.setdefault(corner, {})[int(float(code))] = (float(low), float(high))
    if not found:
        raise DatasheetError(f"{codes_log}: no edges found")
    return found


def codes_table(codes_log):
    found = window_codes(codes_log)
    lines = ["Window edges against the tuning code", "~" * 36, "",
             "The drawn detector alone on its extracted netlist (``make window-codes``, outside CI), lower",
             "and upper edge at VREG in mV, with tune_lo and tune_hi at the same code. A blank is a run",
             "that gave no figure.", "", ".. list-table::", "   :header-rows: 1", "", "   * - Code"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for code in range(1, 8):
        lines.append(f"   * - {code:03b}")
        for corner in CORNERS:
            edges = found.get(corner, {}).get(code)
            lines.append(f"     - {edges[0]:.1f} / {edges[1]:.1f}" if edges else "     -")
    return lines + [""]


def window_plot(runs, codes_log):
    panels = 2 if codes_log else 1
    figure, axes = pyplot.subplots(1, panels, figsize=(4.5 * panels, 3.6), dpi=100, squeeze=False)
    axes = axes[0]
    temps = {"slow": -20, "typical": 27, "fast": 100}
    lower, upper = [], []
    for corner in CORNERS:
        values = printed(runs / "coprail/spec/window" / corner / "run.log", ["edge_lo_mv", "edge_hi_mv"])
        lower.append(values["edge_lo_mv"])
        upper.append(values["edge_hi_mv"])
    order = sorted(range(3), key=lambda index: temps[CORNERS[index]])
    axes[0].plot([temps[CORNERS[i]] for i in order], [lower[i] for i in order], "o-", label="lower edge")
    axes[0].plot([temps[CORNERS[i]] for i in order], [upper[i] for i in order], "s-", label="upper edge")
    axes[0].set_xlabel("Temperature of the corner (C)")
    axes[0].set_title("Default code 100, whole-circuit window bench")
    gaps = []
    if codes_log:
        found = window_codes(codes_log)
        for corner in CORNERS:
            points = found.get(corner, {})
            gaps += [f"code {code} at {corner}" for code in range(1, 8) if code not in points]
            codes = sorted(points)
            axes[1].plot(codes, [points[code][0] for code in codes], "o-", color=COLOURS[corner], label=f"{corner} lower")
            axes[1].plot(codes, [points[code][1] for code in codes], "s--", color=COLOURS[corner], label=f"{corner} upper")
        axes[1].set_xlabel("Tuning code (tune_lo = tune_hi)")
        axes[1].set_title("Drawn detector, make window-codes")
        axes[1].legend(fontsize=7, ncol=2)
    for panel in axes:
        panel.set_ylabel("Edge at VREG (mV)")
        panel.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    save(figure, "datasheet_window.png")
    return gaps


def units_plot(runs):
    names = ["coarse_unit_ma", "fine_unit_ma", "s1_ma", "s2_ma", "snk1_ma", "snk2_ma"]
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    corners = [corner for corner in CORNERS if (runs / "coprail/spec/units" / corner).exists()]
    if not corners:
        raise DatasheetError("no units run")
    for offset, corner in enumerate(corners):
        values = printed(runs / "coprail/spec/units" / corner / "run.log", names)
        width = 0.8 / len(corners)
        for panel, chosen in zip(axes, (names[:2], names[2:])):
            positions = [index + offset * width for index in range(len(chosen))]
            panel.bar(positions, [values[name] for name in chosen], width=width, color=COLOURS[corner], label=corner)
            panel.set_xticks([index + 0.4 - width / 2 for index in range(len(chosen))])
            panel.set_xticklabels([name.removesuffix("_ma") for name in chosen])
    axes[0].set_title("Integral units at VREG 1.0 V")
    axes[1].set_title("Proportional segments at VREG 1.0 V")
    for panel in axes:
        panel.set_ylabel("Current (mA)")
        panel.grid(True, axis="y", linewidth=0.3)
        panel.legend(fontsize=8)
    save(figure, "datasheet_units.png")
    return corners


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    runs, run_name = Path(argv[1]), argv[2]
    codes_log = Path(argv[3]) if len(argv) == 4 else None
    try:
        electrical_table(runs, run_name, codes_log)
        step_plot(runs)
        missing = startup_plot(runs)
        gaps = window_plot(runs, codes_log)
        unit_corners = units_plot(runs)
    except (DatasheetError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("start-up waveforms missing: " + (", ".join(missing) or "none"))
    print("window codes missing: " + (", ".join(gaps) or "none"))
    print("unit currents at: " + ", ".join(unit_corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
