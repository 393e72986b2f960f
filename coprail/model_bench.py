"""The model bench: block runs at this corner, the model on their figures, and a short transistor step."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from coprail import model
from coprail.model import ModelError, Segment

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# the regulator bench's reference impedance, and a stiff one for the comparator's own offset
REFERENCE_LINE = "Rref refs vref 300"
REGULATOR_REFERENCE = "500"
STIFF_REFERENCE = "1m"

# the load that the code carries before the step, the excursion of the unit runs and the last
# fine count below the controller's carry into coarse
REST_LOAD = 1e-3
UNIT_EXCURSION = 0.1
CARRY_AT = 56

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def parse_figures(text, names):
    """The figures printed as 'name = number', by name; each wanted name must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"{name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {field!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def deck_text(source, header, netlist, replace=None):
    """The deck with the corner's header and the cells after its title line, $ROOT filled in and one line replaced."""
    lines = source.read_text().splitlines()
    if replace:
        old, new = replace
        if lines.count(old) != 1:
            raise BenchError(f"{source.name}: '{old}' found {lines.count(old)} times")
        lines[lines.index(old)] = new
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"


def simulate(folder, name, source, names, replace=None):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(source, header, netlist, replace))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    try:
        return parse_figures(result.stdout, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def conductance(near, far):
    """Rise of a current per volt of excursion, from its value at the rest level and 100 mV away."""
    return (far - near) / UNIT_EXCURSION


# block runs
def units(folder):
    names = ["s1_ma", "s2_ma", "coarse_unit_ma", "fine_unit_ma", "snk1_ma", "snk2_ma",
             "s1_low_ma", "s2_low_ma", "coarse_unit_low_ma", "fine_unit_low_ma", "snk1_high_ma", "snk2_high_ma",
             "coarse_unit_high_ma"]
    figures = simulate(folder, "units", BENCHES / "model_units.sp", names)
    return {name: 1e-3 * value for name, value in figures.items()}


def detector(folder):
    names = ["edge_s1_mv", "edge_s2_mv", "edge_k1_mv", "edge_k2_mv",
             "s1_t10_ps", "s1_t90_ps", "s2_t10_ps", "s2_t90_ps", "k1_t10_ps", "k1_t90_ps", "k2_t10_ps", "k2_t90_ps"]
    return simulate(folder, "detector", BENCHES / "model_detector.sp", names)


def comparator(folder):
    names = ["offset_mv", "decision_ps", "resolves_1mv"]
    stiff = simulate(folder, "strongarm_stiff", BENCHES / "strongarm.sp", names,
                     (REFERENCE_LINE, f"Rref refs vref {STIFF_REFERENCE}"))
    loaded = simulate(folder, "strongarm_regulator", BENCHES / "strongarm.sp", names,
                      (REFERENCE_LINE, f"Rref refs vref {REGULATOR_REFERENCE}"))
    for run in (stiff, loaded):
        if run["resolves_1mv"] != 1:
            raise BenchError("the StrongARM does not resolve 1 mV")
    return {"offset_mv": stiff["offset_mv"], "kickback_mv": loaded["offset_mv"] - stiff["offset_mv"],
            "decision_ps": max(stiff["decision_ps"], loaded["decision_ps"])}


def fine_count(fine_unit):
    count = round(REST_LOAD / fine_unit)
    if not 1 <= count < CARRY_AT:
        raise BenchError(f"{count} fine units of {fine_unit * 1e6:.1f} uA for 1 mA is outside the fine array's range")
    return count


def step_run(folder, count):
    bits = [f"Vfine{bit} fine{bit} 0 {{{'vdd' if bit < count else '0'}}}" for bit in range(64)]
    (folder / "fine_code.inc").write_text(f"* fine code of {count} units, written by the model bench\n"
                                          + "\n".join(bits) + "\n")
    names = ["trim_ua", "rest_v", "undershoot_mv", "droop_turn_ns"]
    return simulate(folder, "step", BENCHES / "model_step.sp", names)


# the model on the block figures
def figures(units, detector, comparator, count):
    capacitance = model.DOMAIN_CAPACITANCE + model.VREG_WIRE
    source = [
        Segment(1e-3 * detector["edge_s1_mv"], 1e-12 * detector["s1_t10_ps"], 1e-12 * detector["s1_t90_ps"],
                units["s1_ma"], conductance(units["s1_ma"], units["s1_low_ma"])),
        Segment(1e-3 * detector["edge_s2_mv"], 1e-12 * detector["s2_t10_ps"], 1e-12 * detector["s2_t90_ps"],
                units["s2_ma"], conductance(units["s2_ma"], units["s2_low_ma"])),
    ]
    sink = [
        Segment(1e-3 * detector["edge_k1_mv"], 1e-12 * detector["k1_t10_ps"], 1e-12 * detector["k1_t90_ps"],
                units["snk1_ma"], conductance(units["snk1_ma"], units["snk1_high_ma"])),
        Segment(1e-3 * detector["edge_k2_mv"], 1e-12 * detector["k2_t10_ps"], 1e-12 * detector["k2_t90_ps"],
                units["snk2_ma"], conductance(units["snk2_ma"], units["snk2_high_ma"])),
    ]
    # the code at 1 mA before the rise, and at 20 mA before the fall, in proportion to one unit
    rest_code = count * conductance(units["fine_unit_ma"], units["fine_unit_low_ma"])
    full_code = -((REST_LOAD + model.LOAD_STEP) / units["coarse_unit_ma"]
                 * conductance(units["coarse_unit_ma"], units["coarse_unit_high_ma"]))

    undershoot, _ = model.load_step(model.LOAD_STEP, model.LOAD_EDGE, capacitance, source, sink, rest_code, 0.0)
    _, overshoot = model.load_step(-model.LOAD_STEP, model.LOAD_EDGE, capacitance, source, sink, 0.0, full_code)
    answer = model.crossing_time(source[0].edge, model.LOAD_STEP, model.LOAD_EDGE, capacitance) + source[0].delay_90
    decision = 1e-12 * comparator["decision_ps"]
    return {
        "model_undershoot_mv": 1e3 * undershoot,
        "model_overshoot_mv": 1e3 * overshoot,
        "model_recovery_ns": 1e9 * model.recovery_time(model.LOAD_STEP, units["coarse_unit_ma"], answer),
        "model_ripple_mv": 1e3 * model.ripple(units["fine_unit_ma"], capacitance, decision),
        "model_systematic_error_mv": model.regulation_error(0.0, comparator["offset_mv"], comparator["kickback_mv"]),
    }


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        unit_figures = units(folder)
        detector_figures = detector(folder)
        comparator_figures = comparator(folder)
        count = fine_count(unit_figures["fine_unit_ma"])
        result = figures(unit_figures, detector_figures, comparator_figures, count)
        transistor = step_run(folder, count)
    except (BenchError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    result["transistor_undershoot_mv"] = transistor["undershoot_mv"]
    result["undershoot_error_pct"] = (100 * abs(result["model_undershoot_mv"] - transistor["undershoot_mv"])
                                      / transistor["undershoot_mv"])
    for name in ("s1_ma", "s2_ma", "snk1_ma", "snk2_ma", "coarse_unit_ma", "fine_unit_ma"):
        result[name] = 1e3 * unit_figures[name]
    result.update(detector_figures)
    result.update(comparator_figures)
    result["fine_count"] = count
    result["trim_ua"] = transistor["trim_ua"]
    result["droop_turn_ns"] = transistor["droop_turn_ns"]
    result["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
