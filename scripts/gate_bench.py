#!/usr/bin/env python3
"""tda_gate block bench."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import corners  # noqa: E402
import waveform  # noqa: E402

GATE = ROOT / "ip" / "tda_gate.sp"
STAGE_FILES = {1: ROOT / "ip" / "tda_stage1.sp", 2: ROOT / "ip" / "tda_stage2.sp"}
CELLS = (pathlib.Path(corners.PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
         / "spice" / "sky130_fd_sc_hd.spice")
DECKS = {name: ROOT / "benches" / f"gate_{name}.sp" for name in ("capacitance", "transient", "leakage")}
PARAMS = "gate_params.spice"
CORNERS = tuple(name for name in corners.corners() if name not in corners.CROSSINGS)
SIZES = ("header_fingers", "ramp_width", "kick_width", "miller_side", "decap_fingers")

# Everything below that a deck also needs reaches it through gate_params.spice, as
# .param NAME1 and NAME2 for a stage's value and .param NAME for a shared one; the
# timeline of the transient, its levels and the leakage run's length are the decks' own.

# Stage loads, which exist in this bench only. The average is each stage's mean supply
# current in the power bench at tt (signoff sim signoff/tda.toml power --corner tt, stage 1
# extracted), and average plus pulse is the largest mean over 0.5 ns of that stage's
# current in the same deck at tt, written out with wrdata (3.64 and 4.51 mA). The pulses
# come on top of the average, so the mean here is above the measured one, which errs on
# the side of droop.
LOADS = {
    1: {"own_cap": 3e-12, "average": 0.98e-3, "pulse": 2.66e-3},
    2: {"own_cap": 8e-12, "average": 0.89e-3, "pulse": 3.62e-3},
}

# Leakage run: the bleed that takes each VDDV down, and the settling that the read waits for
BLEED_OHMS = 100e3
LEAKAGE_TEMP = 125
SETTLED_FRACTION = 0.01

# Capacitance run: the band (Hz) and its points, and how far the figure may move over it.
# benches/gate_capacitance.sp says why the band is where it is.
CAP_BAND = (1e6, 2e6)
CAP_POINTS = 3
CAP_AGREEMENT = 0.05

SPICEINIT = waveform.SPICEINIT

# Transient figures of each stage: (figure, measure of benches/gate_transient.sp without
# the stage number, scale). The droop is sag_peak less sag_start, and charge_short,
# how far VDDV is below its charged level when the loads start, must not be positive.
STAGE_FIGURES = (
    ("charge_ns", "charge", 1e9),
    ("inrush_mA", "inrush", 1e3),
    ("drop_mV", "drop", 1e3),
    ("clamp_rise_ps", "clamp_rise", 1e12),
    ("clamp_fall_ps", "clamp_fall", 1e12),
    ("off_ns", "off", 1e9),
    ("overshoot_mV", "overshoot", 1e3),
)
STAGE_CHECKS = ("charge_short", "sag_start", "sag_peak")

# Budgets: (figure, limit, sense, unit, where). Every budget is judged at every
# corner of its scope, and the worst corner is the one that binds it.
BUDGETS = (
    ("charge_ns", 8.0, "max", "ns", "every"),
    ("inrush_mA", 30.0, "max", "mA", "every"),
    ("capacitance_pF", 30.0, "below", "pF", "every"),
    ("droop_mV", 20.0, "max", "mV", "every"),
    ("drop_mV", 40.0, "max", "mV", "every"),
    ("leakage_nA", 500.0, "max", "nA", "hot"),
    ("clamp_ps", 300.0, "max", "ps", "every"),
    ("clamp_ps", 50.0, "min", "ps", "every"),
)
WORDS = {"max": "at most", "min": "at least", "below": "below"}


class BenchError(RuntimeError):
    pass


def in_scope(where, corner):
    if where == "every":
        return True
    if where == "hot":
        return corners.corners()[corner]["temp"] == LEAKAGE_TEMP
    raise ValueError(f"unknown budget scope {where!r}")


# Sizes from the netlists

def statement(text, pattern):
    """Join the first line matching pattern with its continuation lines."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(pattern, line, re.IGNORECASE):
            joined = [line]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                joined.append(more[1:])
            return " ".join(joined)
    return None


def assignments(tokens, where):
    found = {}
    for token in tokens:
        match = re.fullmatch(r"(\w+)=([0-9.]+(?:e-?[0-9]+)?)", token)
        if not match:
            raise BenchError(f"{where}: cannot read {token!r} as a size")
        found[match.group(1)] = float(match.group(2))
    unknown = sorted(set(found) - set(SIZES))
    if unknown:
        raise BenchError(f"{where}: unknown size {', '.join(unknown)}")
    return found


def gate_defaults(path=GATE):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    line = statement(path.read_text(), r"\.subckt\s+tda_gate\s")
    if line is None:
        raise BenchError(f"{path}: no .subckt tda_gate")
    tokens = line.split()
    found = assignments([t for t in tokens if "=" in t], f"{path}: .subckt tda_gate")
    missing = [name for name in SIZES if name not in found]
    if missing:
        raise BenchError(f"{path}: .subckt tda_gate has no default for {', '.join(missing)}")
    return found


def stage_sizes(path, defaults):
    """Header sizes of the xgate instance of one stage, with the subcircuit defaults."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    line = statement(path.read_text(), r"xgate\s")
    if line is None:
        raise BenchError(f"{path}: no xgate instance")
    tokens = line.split()
    if "tda_gate" not in tokens:
        raise BenchError(f"{path}: xgate does not instantiate tda_gate")
    sizes = dict(defaults)
    sizes.update(assignments(tokens[tokens.index("tda_gate") + 1:], f"{path}: xgate"))
    return sizes


def stages(gate=GATE, files=STAGE_FILES):
    defaults = gate_defaults(gate)
    return {stage: stage_sizes(path, defaults) for stage, path in files.items()}


def size_text(sizes):
    return " ".join(f"{name}={sizes[name]:g}" for name in SIZES)


# Run folders

def params_text(sizes):
    """gate_params.spice: each stage's header sizes and load, the leakage bleed and the AC band."""
    lines = ["* tda_gate bench parameters, written by scripts/gate_bench.py"]
    for stage in LOADS:
        lines.append(".param " + " ".join(f"{name}{stage}={sizes[stage][name]!r}" for name in SIZES))
        lines.append(".param " + " ".join(f"{name}{stage}={value!r}" for name, value in LOADS[stage].items()))
    lines.append(f".param bleed_ohms={BLEED_OHMS!r}")
    lines.append(f".param cap_low={CAP_BAND[0]!r} cap_high={CAP_BAND[1]!r} cap_points={CAP_POINTS:d}")
    return "\n".join(lines) + "\n"


def prepare(folder, corner, sizes):
    """Write the files that the decks include, and the .spiceinit, into a corner's run folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(f"* tda_gate bench at {corner}\n{corners.header(corner)}")
    (folder / "cells.spice").write_text(f".include {GATE}\n.include {CELLS}\n")
    (folder / PARAMS).write_text(params_text(sizes))


def run_bench(folder, name):
    print(f"running {name} in {folder}", flush=True)
    waveform.run_deck(folder, name, DECKS[name], BenchError)


def benches(corner):
    found = ["capacitance", "transient"]
    if in_scope("hot", corner):
        found.append("leakage")
    return found


# Measurements

def read_table(path, columns, scale="time"):
    return waveform.read(path, BenchError, scale=scale, columns=columns)


def read_log(path, names):
    """The .meas values that an ngspice log gives for names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    try:
        return waveform.read_measures(path.read_text(), names, BenchError)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def series(time, *signals):
    time = np.asarray(time, float)
    arrays = [np.asarray(signal, float) for signal in signals]
    if time.ndim != 1 or time.size < 2 or any(a.shape != time.shape for a in arrays):
        raise ValueError("series must be one-dimensional, equal and at least two points long")
    if not all(np.all(np.isfinite(a)) for a in (time, *arrays)) or np.any(np.diff(time) < 0):
        raise ValueError("series must be finite with a rising time scale")
    return (time, *arrays)


def mean_over(time, signal, start, stop):
    """Time-weighted mean inside [start, stop]."""
    time, signal = series(time, signal)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("mean window holds fewer than two points")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settled_current(time, voltage, current, capacitance, fraction):
    """First time from which C dV/dt stays below fraction of the current, and the mean current after it."""
    time, voltage, current = series(time, voltage, current)
    if time.size < 3:
        raise ValueError("settled_current needs at least three points")
    if not capacitance > 0:
        raise ValueError("capacitance must be positive")
    charging = np.abs(capacitance * np.gradient(voltage, time))
    unsettled = np.nonzero(charging >= fraction * np.abs(current))[0]
    if unsettled.size and unsettled[-1] >= time.size - 3:
        raise ValueError("C dV/dt does not stay below the settle fraction of the current")
    first = 0 if unsettled.size == 0 else unsettled[-1] + 1
    return float(time[first]), float(np.mean(current[first:]))


def worst(values, sense):
    """Largest value for a maximum limit, smallest for a minimum limit."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise ValueError("worst needs finite values")
    if sense in ("max", "below"):
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"unknown sense {sense!r}")


def meets(value, limit, sense):
    if sense == "max":
        return value <= limit
    if sense == "below":
        return value < limit
    if sense == "min":
        return value >= limit
    raise ValueError(f"unknown sense {sense!r}")


def transient_measures():
    """Names of the .meas lines of benches/gate_transient.sp that the figures come from."""
    names = ["inrush"]
    for stage in LOADS:
        names += [f"{measure}{stage}" for _, measure, _ in STAGE_FIGURES]
        names += [f"{measure}{stage}" for measure in STAGE_CHECKS]
    return names


def measure_transient(log, errors):
    """Figures of one transient log. The whole log fails on a missing, failed or garbled .meas;
    a charge that VDDV has lost again when the loads start is None, with its reason in errors."""
    found = read_log(log, transient_measures())
    result = {"inrush_mA": 1e3 * found["inrush"]}
    for stage in LOADS:
        item = {figure: scale * found[f"{measure}{stage}"] for figure, measure, scale in STAGE_FIGURES}
        item["droop_mV"] = 1e3 * (found[f"sag_peak{stage}"] - found[f"sag_start{stage}"])
        short = found[f"charge_short{stage}"]
        if short > 0:
            errors.append(f"stage {stage} charge: VDDV is {1e3 * short:.2f} mV below its charged level "
                          "when the loads start")
            item["charge_ns"] = None
        result[stage] = item
    return result


def measure_capacitance(path):
    """VDDV capacitance of each block plus its stage's own, checked over a band of frequencies."""
    names = [f"real(c{stage})" for stage in LOADS]
    data = read_table(path, names, scale="frequency")
    if data["frequency"].size != CAP_POINTS:
        raise BenchError(f"{path}: {data['frequency'].size} frequencies, expected {CAP_POINTS}")
    result = {}
    for stage in LOADS:
        values = data[f"real(c{stage})"]
        if not np.all(values > 0):
            raise BenchError(f"{path}: stage {stage} capacitance is not positive")
        if abs(values[-1] / values[0] - 1) > CAP_AGREEMENT:
            raise BenchError(f"{path}: stage {stage} admittance is not a capacitance "
                             f"({values[0]:.4g} F against {values[-1]:.4g} F)")
        result[stage] = float(values[0]) + LOADS[stage]["own_cap"]
    return result


def header_current(time, vddv, capacitance):
    """Current into VDDV through the header: the bleed current plus the charge of VDDV."""
    time, vddv = series(time, vddv)
    return vddv / BLEED_OHMS + capacitance * np.gradient(vddv, time)


def measure_leakage(path, capacitance):
    """Header current of each stage once its VDDV has settled, and the VDD current of both after that."""
    data = read_table(path, ["vddv1", "vddv2", "i(vdd)"])
    time = data["time"]
    result = {}
    for stage in LOADS:
        vddv = data[f"vddv{stage}"]
        header = header_current(time, vddv, capacitance[stage])
        moment, current = settled_current(time, vddv, header, capacitance[stage], SETTLED_FRACTION)
        result[stage] = {"header_nA": 1e9 * current, "settled_us": 1e6 * moment,
                         "vddv_mV": 1e3 * float(vddv[-1])}
    settled = max(result[stage]["settled_us"] for stage in LOADS) * 1e-6
    result["supply_nA"] = -1e9 * mean_over(time, data["i(vdd)"], settled, time[-1])
    return result


def budget_figures(capacitance, transient, leakage):
    """The values that each budget judges at one corner, by figure name."""
    figures = {}
    if capacitance is not None:
        figures["capacitance_pF"] = [1e12 * sum(capacitance.values())]
    if transient is not None:
        values = {"inrush_mA": [transient["inrush_mA"]]}
        for stage in LOADS:
            item = transient[stage]
            for name in ("charge_ns", "drop_mV", "droop_mV"):
                values.setdefault(name, []).append(item[name])
            values.setdefault("clamp_ps", []).extend([item["clamp_rise_ps"], item["clamp_fall_ps"]])
        # A figure that could not be measured leaves its budget without a figure
        figures.update({name: found for name, found in values.items() if None not in found})
    if leakage is not None:
        figures["leakage_nA"] = [sum(leakage[stage]["header_nA"] for stage in LOADS)]
    return figures


def check_budgets(figures, scope=in_scope):
    """Judge every budget at each corner of its scope; return the lines and the misses."""
    chosen = list(figures)
    lines = [f"{'budget':36s}" + "".join(f"{corner:>16s}" for corner in chosen) + "  binds at"]
    misses = []
    for name, limit, sense, unit, where in BUDGETS:
        title = f"{name} {WORDS[sense]} {limit:g} {unit}"
        cells, judged = [], {}
        for corner in chosen:
            if not scope(where, corner):
                cells.append(f"{'-':>16s}")
                continue
            values = figures[corner].get(name)
            if not values:
                misses.append(f"{title} at {corner}: no figure")
                cells.append(f"{'no figure':>16s}")
                continue
            value = worst(values, sense)
            judged[corner] = value
            good = meets(value, limit, sense)
            if not good:
                misses.append(f"{title} at {corner}: {value:.2f} {unit}")
            cells.append(f"{value:10.2f} {'met' if good else 'MISS':>5s}")
        if judged:
            binding = (max if sense in ("max", "below") else min)(judged, key=judged.get)
            margin = abs(limit - judged[binding]) / limit
            tail = f"  {binding} ({100 * margin:.0f}% {'margin' if meets(judged[binding], limit, sense) else 'over'})"
        else:
            tail = "  no corner judged"
        lines.append(f"{title:36s}" + "".join(cells) + tail)
    return lines, misses


# Runs

def print_sizes(sizes):
    print("header sizes, from the xgate lines of the stages and the defaults of tda_gate")
    for stage in LOADS:
        load = LOADS[stage]
        print(f"  stage {stage}: {size_text(sizes[stage])}; own {1e12 * load['own_cap']:g} pF, "
              f"average {1e3 * load['average']:g} mA, pulses {1e3 * load['pulse']:g} mA")


def number(value, width, digits):
    return f"{'-':>{width}s}" if value is None else f"{value:{width}.{digits}f}"


def main(arguments):
    base = pathlib.Path(arguments.folder)
    sizes = stages()
    print_sizes(sizes)

    # Run the decks, two at a time
    for corner in arguments.corners:
        prepare(base / corner, corner, sizes)
    failed = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = {(corner, name): pool.submit(run_bench, base / corner, name)
                for corner in arguments.corners for name in benches(corner)}
        for key, job in jobs.items():
            try:
                job.result()
            except RuntimeError as error:
                failed[key] = str(error)

    # Measure each corner
    print()
    print("corner          stage  C_VDDV pF  charge ns  inrush mA  drop mV  droop mV  clamp rise ps"
          "  clamp fall ps  off ns  overshoot mV  leakage nA")
    figures, problems = {}, []
    for corner in arguments.corners:
        folder = base / corner
        errors = []

        def guarded(name, function, *args):
            if (corner, name) in failed:
                errors.append(f"{name}: {failed[(corner, name)]}")
                return None
            try:
                return function(*args)
            except (BenchError, ValueError) as error:
                errors.append(f"{name}: {error}")
                return None

        capacitance = guarded("capacitance", measure_capacitance, folder / "capacitance.txt")
        transient = guarded("transient", measure_transient, folder / "transient.log", errors)
        leakage = None
        if in_scope("hot", corner):
            if capacitance is None:
                errors.append("leakage: needs the capacitance of this corner")
            else:
                leakage = guarded("leakage", measure_leakage, folder / "leakage.txt", capacitance)
        figures[corner] = budget_figures(capacitance, transient, leakage)

        for stage in LOADS:
            item = transient[stage] if transient else {}
            cap = None if capacitance is None else 1e12 * capacitance[stage]
            leak = None if leakage is None else leakage[stage]["header_nA"]
            print(f"{corner:15s} {stage:5d}  {number(cap, 9, 2)}  {number(item.get('charge_ns'), 9, 2)}"
                  f"  {number(item.get('inrush_mA'), 9, 2)}  {number(item.get('drop_mV'), 7, 1)}"
                  f"  {number(item.get('droop_mV'), 8, 1)}  {number(item.get('clamp_rise_ps'), 13, 0)}"
                  f"  {number(item.get('clamp_fall_ps'), 13, 0)}  {number(item.get('off_ns'), 6, 2)}"
                  f"  {number(item.get('overshoot_mV'), 12, 0)}  {number(leak, 10, 2)}")
        total_cap = None if capacitance is None else 1e12 * sum(capacitance.values())
        total_inrush = transient["inrush_mA"] if transient else None
        total_leak = None if leakage is None else sum(leakage[stage]["header_nA"] for stage in LOADS)
        print(f"{corner:15s} {'both':>5s}  {number(total_cap, 9, 2)}  {'':9s}  {number(total_inrush, 9, 2)}"
              f"  {'':7s}  {'':8s}  {'':13s}  {'':13s}  {'':6s}  {'':12s}  {number(total_leak, 10, 2)}")
        if leakage is not None:
            settled = max(leakage[stage]["settled_us"] for stage in LOADS)
            print(f"{corner:15s} leakage read after {settled:.1f} us, VDD current of both blocks asleep "
                  f"{leakage['supply_nA']:.2f} nA")
        problems += [f"{corner} {error}" for error in errors]

    # Compare with the budgets
    print()
    lines, misses = check_budgets(figures)
    print("\n".join(lines))
    for problem in problems:
        print(f"not measured: {problem}")
    for miss in misses:
        print(f"MISSED: {miss}")
    if not misses and not problems:
        print("every budget met at " + ", ".join(arguments.corners))
    return 1 if misses or problems else 0


# Self-test of the measurements

def expect_error(function, *args):
    try:
        function(*args)
    except (ValueError, RuntimeError):
        return
    raise AssertionError(f"{function.__name__} accepted a bad input")


def measure_line(name, value):
    """One result line as ngspice 45 prints it, with the tail that each kind of .meas adds."""
    line = f"{name:<20s}=  {value:.6e}"
    if re.match(r"(charge|clamp_rise|clamp_fall|off)\d", name):
        return line + f" targ=  {value + 5e-9:.6e} trig=  5.000000e-09"
    if re.match(r"(inrush|sag_peak|overshoot)\d*$", name):
        return line + " at=  2.000000e-08"
    if name.startswith("drop"):
        return line + " from=  2.000000e-08 to=  2.400000e-08"
    return line


def measure_log(values, extra=()):
    """An ngspice log whose .meas results are values; a par() measure is printed twice."""
    lines = ["Note: Compatibility modes selected: hs a", "No. of Data Rows : 12914",
             "  Measurements for Transient Analysis", *extra]
    for name, value in values.items():
        lines.append(measure_line(name, value))
        if name.startswith(("inrush", "charge_short", "drop", "sag", "overshoot")) and name != "inrush1":
            lines.append(measure_line(name, value))
    return "\n".join(lines) + "\n"


def known_transient():
    """Measures of a transient log and the figures that they give."""
    values = {"inrush": 21.5e-3}
    figures = {}
    for stage, offset in ((1, 0.0), (2, 1.0)):
        values.update({f"charge{stage}": (4.25 + offset) * 1e-9, f"charge_short{stage}": -0.03,
                       f"inrush{stage}": (9.5 + offset) * 1e-3, f"drop{stage}": (2.5 + offset) * 1e-3,
                       f"sag_start{stage}": 7.5e-3, f"sag_peak{stage}": (20 + offset) * 1e-3,
                       f"clamp_rise{stage}": (110 + offset) * 1e-12, f"clamp_fall{stage}": (95 + offset) * 1e-12,
                       f"off{stage}": (3.5 + offset) * 1e-9, f"overshoot{stage}": (140 + offset) * 1e-3})
        figures[stage] = {"charge_ns": 4.25 + offset, "inrush_mA": 9.5 + offset, "drop_mV": 2.5 + offset,
                          "droop_mV": 12.5 + offset, "clamp_rise_ps": 110 + offset, "clamp_fall_ps": 95 + offset,
                          "off_ns": 3.5 + offset, "overshoot_mV": 140 + offset}
    return values, figures


def selftest():
    print("checking mean_over", flush=True)
    time = np.linspace(0, 10e-9, 1001)
    assert abs(mean_over(time, np.full_like(time, 3.0), 1e-9, 9e-9) - 3.0) < 1e-12
    assert abs(mean_over(time, time / 1e-9, 0, 10e-9) - 5.0) < 1e-9
    assert abs(mean_over(time, time / 1e-9, 2e-9, 4e-9) - 3.0) < 1e-9
    expect_error(mean_over, time, time, 11e-9, 12e-9)
    expect_error(mean_over, time, np.where(time > 2e-9, np.nan, time), 0, 10e-9)

    print("checking settled_current (leakage settling)", flush=True)
    time = np.linspace(0, 20e-6, 20001)
    for tau in (1e-6, 2e-6):
        voltage = np.exp(-time / tau)
        current = np.full_like(time, 10e-9)
        moment, value = settled_current(time, voltage, current, 1e-12, 0.01)
        assert abs(moment / (tau * math.log(1e-12 / (tau * 0.01 * 10e-9))) - 1) < 0.01
        assert abs(value - 10e-9) < 1e-15
    expect_error(settled_current, time, np.exp(-time / 10e-6), np.full_like(time, 10e-9), 1e-12, 0.01)
    expect_error(settled_current, time, time, time[:-1], 1e-12, 0.01)

    print("checking measure_transient on a log of known measures", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "transient.log"
        values, figures = known_transient()
        path.write_text(measure_log(values))
        errors = []
        found = measure_transient(path, errors)
        assert errors == [], errors
        assert abs(found["inrush_mA"] - 21.5) < 1e-6, found
        for stage in LOADS:
            assert sorted(found[stage]) == sorted(figures[stage]), found[stage]
            for name, value in figures[stage].items():
                assert abs(found[stage][name] - value) < 1e-4, (stage, name, found[stage][name], value)

        # VDDV below its charged level when the loads start: that charge is no figure, and so a miss
        path.write_text(measure_log(dict(values, charge_short2=0.004)))
        errors = []
        found = measure_transient(path, errors)
        assert found[2]["charge_ns"] is None and found[1]["charge_ns"] is not None, found
        assert len(errors) == 1 and "stage 2 charge" in errors[0] and "4.00 mV" in errors[0], errors
        figures = budget_figures({1: 8e-12, 2: 20e-12}, found, None)
        assert "charge_ns" not in figures and figures["clamp_ps"] == [110.0, 95.0, 111.0, 96.0], figures

        # A missing, failed or garbled measure fails the whole log
        missing = dict(values)
        del missing["off2"]
        failed = ("Error: measure  off2  trig : out of interval",
                  " .meas tran off2 trig v(sleep) val= 9.0e-01 rise= 1 failed!")
        for text in (measure_log(missing), measure_log(missing, failed),
                     measure_log(values).replace("=  9.500000e-11", "=  9.5OOOOOe-11"),
                     measure_log(values) + measure_line("drop1", 2.6e-3), ""):
            path.write_text(text)
            expect_error(measure_transient, path, [])
        expect_error(measure_transient, pathlib.Path(folder) / "missing.log", [])

    print("checking measure_capacitance", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "capacitance.txt"
        header = " frequency real(c1) real(c2)\n"
        path.write_text(header + " 1e6 3e-12 10e-12\n 1.5e6 2.99e-12 9.98e-12\n 2e6 2.98e-12 9.95e-12\n")
        found = measure_capacitance(path)
        assert abs(found[1] - 3e-12 - LOADS[1]["own_cap"]) < 1e-18, found
        assert abs(found[2] - 10e-12 - LOADS[2]["own_cap"]) < 1e-18, found
        for rows in (" 1e6 3e-12 10e-12\n 1.5e6 3e-12 10e-12\n 2e6 3.3e-12 10e-12\n",
                     " 1e6 3e-12 10e-12\n 2e6 3e-12 10e-12\n",
                     " 1e6 3e-12 -10e-12\n 1.5e6 3e-12 -10e-12\n 2e6 3e-12 -10e-12\n"):
            path.write_text(header + rows)
            expect_error(measure_capacitance, path)
        path.write_text(" frequency real(c1)\n 1e6 3e-12\n 1.5e6 3e-12\n 2e6 3e-12\n")
        expect_error(measure_capacitance, path)

    print("checking measure_leakage", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "leakage.txt"
        time = np.linspace(0, 60e-6, 1201)
        start, capacitance, current = 1.8, {1: 6e-12, 2: 15e-12}, {1: 10e-9, 2: 25e-9}
        columns = {"time": time}
        for stage in LOADS:
            settled = current[stage] * BLEED_OHMS
            tau = BLEED_OHMS * capacitance[stage]
            columns[f"vddv{stage}"] = settled + (start - settled) * np.exp(-time / tau)
        columns["i(vdd)"] = -(current[1] + current[2] + 5e-9) * np.ones_like(time)
        names = list(columns)
        with open(path, "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, np.column_stack([columns[n] for n in names]), fmt="%.12e")
        slow = 10e-9 * BLEED_OHMS + (start - 10e-9 * BLEED_OHMS) * np.exp(-time / (BLEED_OHMS * 150e-12))
        assert np.all(np.abs(header_current(time, slow, 150e-12)[1:-1] / 10e-9 - 1) < 0.01)
        found = measure_leakage(path, capacitance)
        for stage in LOADS:
            tau = BLEED_OHMS * capacitance[stage]
            expected = tau * math.log((start - current[stage] * BLEED_OHMS) / (SETTLED_FRACTION * current[stage]
                                                                              * BLEED_OHMS))
            assert abs(found[stage]["header_nA"] - 1e9 * current[stage]) < 0.05, found
            assert abs(found[stage]["settled_us"] - 1e6 * expected) < 0.2, (found, expected)
            assert abs(found[stage]["vddv_mV"] - 1e3 * columns[f"vddv{stage}"][-1]) < 1e-9, found
        assert abs(found["supply_nA"] - 40.0) < 1e-6, found
        columns["vddv2"] = start * np.exp(-time / 100e-6)
        with open(path, "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, np.column_stack([columns[n] for n in names]), fmt="%.12e")
        expect_error(measure_leakage, path, capacitance)

    print("checking worst and the budget check", flush=True)
    assert worst([3.0, 5.0], "max") == 5.0 and worst([5.0, 3.0], "max") == 5.0
    assert worst([3.0, 5.0], "min") == 3.0 and worst([5.0, 3.0], "min") == 3.0
    expect_error(worst, [], "max")
    expect_error(worst, [1.0, math.nan], "max")
    expect_error(worst, [1.0], "largest")
    assert meets(29.9, 30, "below") and not meets(30.0, 30, "below") and meets(30.0, 30, "max")

    def hot(where, corner):
        return where == "every" or corner == "hot"

    good = {"cold": {"charge_ns": [6.0, 7.0], "inrush_mA": [25.0], "drop_mV": [5.0], "droop_mV": [19.0],
                     "capacitance_pF": [29.0], "clamp_ps": [150.0, 250.0]},
            "hot": {"charge_ns": [7.5, 7.9], "inrush_mA": [19.0], "drop_mV": [4.0], "droop_mV": [10.0],
                    "capacitance_pF": [29.0], "clamp_ps": [60.0, 80.0], "leakage_nA": [400.0]}}
    lines, misses = check_budgets(good, hot)
    assert misses == [], misses
    assert any(line.startswith("charge_ns") and "binds at" not in line and "hot (1% margin)" in line
               for line in lines), lines
    assert any(line.startswith("inrush_mA") and "cold (17% margin)" in line for line in lines), lines
    for corner, name, values in (("cold", "charge_ns", [9.0, 7.0]), ("cold", "charge_ns", [7.0, 9.0]),
                                 ("hot", "clamp_ps", [40.0, 80.0]), ("hot", "clamp_ps", [80.0, 40.0]),
                                 ("hot", "clamp_ps", [80.0, 320.0]), ("cold", "capacitance_pF", [30.0]),
                                 ("hot", "leakage_nA", [501.0])):
        bad = {c: dict(f) for c, f in good.items()}
        bad[corner][name] = values
        misses = check_budgets(bad, hot)[1]
        assert len(misses) == 1 and name in misses[0] and corner in misses[0], misses
    partial = {c: dict(f) for c, f in good.items()}
    del partial["hot"]["leakage_nA"]
    assert any("leakage_nA" in miss and "no figure" in miss for miss in check_budgets(partial, hot)[1])
    del partial["cold"]["charge_ns"]
    assert any("charge_ns" in miss and "cold: no figure" in miss for miss in check_budgets(partial, hot)[1])

    print("checking the reader, the size parser and the parameters file", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "table.txt"
        path.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
        table = read_table(path, ["v(a)"])
        assert table["v(a)"][1] == 2.0
        for text in (" time v(a)\n 0 1\n 1e-9 x\n", " time v(a)\n 0 1\n 1e-9\n", " time v(a)\n", "",
                     " time v(b)\n 0 1\n 1e-9 2\n", " time v(a)\n 0 1\n 0 2\n"):
            path.write_text(text)
            expect_error(read_table, path, ["v(a)"])
        expect_error(read_table, pathlib.Path(folder) / "missing.txt", ["v(a)"])

        gate = pathlib.Path(folder) / "gate.sp"
        gate.write_text(".subckt tda_gate VDD VSS SLEEP CLAMP_N VDDV CLAMPD_N\n"
                        "+ header_fingers=100 ramp_width=2 kick_width=5 miller_side=10 decap_fingers=20\n.ends\n")
        defaults = gate_defaults(gate)
        stage = pathlib.Path(folder) / "stage.sp"
        stage.write_text("* power gate\nxgate VDD VSS SLEEP CLAMP_N vddv clamp\n"
                         "+ tda_gate header_fingers=300 decap_fingers=40\n")
        sizes = stage_sizes(stage, defaults)
        assert sizes["header_fingers"] == 300 and sizes["decap_fingers"] == 40 and sizes["ramp_width"] == 2
        for text in ("xgate VDD VSS SLEEP CLAMP_N vddv clamp tda_gate header_fingers=3OO\n",
                     "xgate VDD VSS SLEEP CLAMP_N vddv clamp tda_gate header_width=300\n",
                     "xgate VDD VSS SLEEP CLAMP_N vddv clamp tda_latch\n",
                     "* no header here\n"):
            stage.write_text(text)
            expect_error(stage_sizes, stage, defaults)
        other = pathlib.Path(folder) / "other.sp"
        other.write_text("xgate VDD VSS SLEEP CLAMP_N vddv clamp\n+ tda_gate\n")
        stage.write_text("xgate VDD VSS SLEEP CLAMP_N vddv clamp tda_gate kick_width=7\n")
        both = stages(gate, {1: other, 2: stage})
        assert both[1] == defaults and both[2]["kick_width"] == 7 and both[2]["header_fingers"] == 100, both
        params = params_text(both)
        assert ".param header_fingers1=100.0 ramp_width1=2.0 kick_width1=5.0 miller_side1=10.0" in params, params
        assert "kick_width2=7.0 " in params and ".param own_cap2=8e-12 average2=0.00089 pulse2=0.00362\n" in params
        assert ".param bleed_ohms=100000.0\n" in params and "cap_points=3\n" in params, params
        gate.write_text(".subckt tda_gate VDD VSS SLEEP CLAMP_N VDDV CLAMPD_N header_fingers=100\n.ends\n")
        expect_error(gate_defaults, gate)
        expect_error(gate_defaults, pathlib.Path(folder) / "missing.sp")
    print("measurement self-test passed")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "gate_bench"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS + tuple(corners.CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--selftest", action="store_true", help="check the measurements and exit")
    options = parser.parse_args()
    sys.exit(selftest() if options.selftest else main(options))
