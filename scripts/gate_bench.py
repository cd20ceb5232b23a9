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
CORNERS = tuple(name for name in corners.corners() if name not in corners.CROSSINGS)
SIZES = ("header_fingers", "ramp_width", "kick_width", "miller_side", "decap_fingers")

# Stage loads, which exist in this bench only. They are estimates for the resized
# stages (2.1 mW at tt for both), and each pulse is five times its stage's average.
LOADS = {
    1: {"own_cap": 3e-12, "average": 0.45e-3, "pulse": 2.25e-3},
    2: {"own_cap": 8e-12, "average": 0.7e-3, "pulse": 3.5e-3},
}

# Timeline of the transient (s)
SLEEP_FALL = 2e-9
CLAMP_RISE = 12e-9
LOAD_ON = 12e-9
DROP_WINDOW = (20e-9, 24e-9)
PULSE_FIRST = 24e-9
PULSE_WIDTH = 0.5e-9
PULSE_PERIOD = 4e-9
PULSE_COUNT = 6
CLAMP_FALL = 48e-9
LOAD_OFF = 50e-9
SLEEP_RISE = 52e-9
STOP = 64e-9
EDGE = 50e-12
SOURCE_OHMS = 200
START_BLEED_OHMS = 1e6
CHARGED_FRACTION = 0.98
GATE_OFF_VOLTS = 0.01

# Leakage run. Each VDDV is bled to VSS so that it decays to a few mV and the
# header sees the whole supply, which is the worst case for its leakage.
BLEED_OHMS = 100e3
LEAKAGE_STOP = 60e-6
LEAKAGE_TEMP = 125
SETTLED_FRACTION = 0.01

# Capacitance run. The header gate follows VDDV through the Miller capacitor
# above about 10 MHz, so the band is kept well below that, and the figure is the
# one at its low end. VDDV is held 0.1 mV below VDD. At exactly VDD the header
# model's capacitance jumps by up to 25% from one finger count to the next, and
# a larger offset lets the header's transconductance, acting on the gate's
# small response, read as extra capacitance (1.5 pF at 5 mV).
CAP_BAND = (1e6, 2e6)
CAP_BELOW_VDD = 1e-4
CAP_POINTS = 3
CAP_AGREEMENT = 0.05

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


def vdd_of(corner):
    return corners.corners()[corner]["vdd"]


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


# Decks

def common(corner):
    return (f"* tda_gate bench at {corner}\n{corners.header(corner)}"
            f".include {GATE}\n.include {CELLS}\n"
            "vdd vdd 0 {vdd}\n")


def supply(stage):
    """A zero-volt source that reads one stage's supply current."""
    return f"vsupply{stage} vdd vdd{stage} 0\n"


def clamp_load(stage):
    """Four clamp NAND2 inputs and 7 fF of wiring on CLAMPD_N."""
    lines = [f"xload{stage}_{k} clampd{stage} 0 0 0 vddv{stage} vddv{stage} nand{stage}_{k} "
             "sky130_fd_sc_hd__nand2_1" for k in range(4)]
    lines.append(f"cwire{stage} clampd{stage} 0 7f")
    return "\n".join(lines) + "\n"


def transient_deck(corner, sizes):
    vdd = vdd_of(corner)
    text = common(corner)
    text += (f"vsleep sleep_src 0 pwl(0 {vdd} {SLEEP_FALL} {vdd} {SLEEP_FALL + EDGE} 0 "
             f"{SLEEP_RISE} 0 {SLEEP_RISE + EDGE} {vdd})\n"
             f"rsleep sleep_src sleep {SOURCE_OHMS}\n")
    names = ["sleep"]
    for stage, load in LOADS.items():
        top = PULSE_WIDTH - EDGE
        text += supply(stage)
        text += (f"vclamp{stage} clamp_src{stage} 0 pwl(0 0 {CLAMP_RISE} 0 {CLAMP_RISE + EDGE} {vdd} "
                 f"{CLAMP_FALL} {vdd} {CLAMP_FALL + EDGE} 0)\n"
                 f"rclamp{stage} clamp_src{stage} clamp{stage} {SOURCE_OHMS}\n"
                 f"x{stage} vdd{stage} 0 sleep clamp{stage} vddv{stage} clampd{stage} tda_gate "
                 f"{size_text(sizes[stage])}\n"
                 f"cown{stage} vddv{stage} 0 {load['own_cap']}\n"
                 f"rbleed{stage} vddv{stage} 0 {START_BLEED_OHMS}\n"
                 f"iaverage{stage} vddv{stage} 0 pwl(0 0 {LOAD_ON} 0 {LOAD_ON + 1e-9} {load['average']} "
                 f"{LOAD_OFF} {load['average']} {LOAD_OFF + 1e-9} 0)\n"
                 f"ipulse{stage} vddv{stage} 0 pulse(0 {load['pulse']} {PULSE_FIRST} {EDGE} {EDGE} "
                 f"{top} {PULSE_PERIOD} {PULSE_COUNT})\n")
        text += clamp_load(stage)
        names += [f"vddv{stage}", f"clamp{stage}", f"clampd{stage}", f"x{stage}.gate", f"i(vsupply{stage})"]
    names.append("i(vdd)")
    saved = " ".join(re.sub(r"i\((\w+)\)", r"\1#branch", name) for name in names)
    text += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
             f"save {saved}\n"
             f"tran 2p {STOP} 0 5p\n"
             f"wrdata transient.txt {' '.join(names)}\n.endc\n.end\n")
    return text


def leakage_deck(corner, sizes):
    vdd = vdd_of(corner)
    text = common(corner)
    text += f"vsleep sleep 0 {vdd}\n"
    for stage, load in LOADS.items():
        text += (f"x{stage} vdd 0 sleep 0 vddv{stage} clampd{stage} tda_gate {size_text(sizes[stage])}\n"
                 f"cown{stage} vddv{stage} 0 {load['own_cap']}\n"
                 f"rbleed{stage} vddv{stage} 0 {BLEED_OHMS}\n")
        text += clamp_load(stage)
    text += (f".ic v(vddv1)={vdd} v(vddv2)={vdd}\n"
             ".options vntol=1e-9 abstol=1e-15\n"
             ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
             "save vddv1 vddv2 vdd#branch\n"
             f"tran 1n {LEAKAGE_STOP} 0 50n\n"
             "wrdata leakage.txt vddv1 vddv2 i(vdd)\n.endc\n.end\n")
    return text


def capacitance_deck(corner, sizes):
    """Small-signal VDDV capacitance of the block, awake, with VDDV held just below VDD."""
    text = common(corner)
    text += "vsleep sleep 0 0\n"
    for stage in LOADS:
        text += (f"vforce{stage} vddv{stage} 0 dc {{vdd-{CAP_BELOW_VDD}}} ac 1\n"
                 f"x{stage} vdd 0 sleep vdd vddv{stage} clampd{stage} tda_gate {size_text(sizes[stage])}\n")
    low, high = CAP_BAND
    text += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
             f"ac lin {CAP_POINTS} {low} {high}\n"
             "let c1 = -imag(i(vforce1)) / (2 * pi * frequency)\n"
             "let c2 = -imag(i(vforce2)) / (2 * pi * frequency)\n"
             "wrdata capacitance.txt real(c1) real(c2)\n.endc\n.end\n")
    return text


# Measurements

def read_table(path, columns, scale="time"):
    return waveform.read(path, BenchError, scale=scale, columns=columns)


def series(time, *signals):
    time = np.asarray(time, float)
    arrays = [np.asarray(signal, float) for signal in signals]
    if time.ndim != 1 or time.size < 2 or any(a.shape != time.shape for a in arrays):
        raise ValueError("series must be one-dimensional, equal and at least two points long")
    if not all(np.all(np.isfinite(a)) for a in (time, *arrays)) or np.any(np.diff(time) < 0):
        raise ValueError("series must be finite with a rising time scale")
    return (time, *arrays)


def crossing(time, signal, level, rising, start=0.0, stop=math.inf):
    """First crossing of level in the given direction inside [start, stop]."""
    time, signal = series(time, signal)
    below = signal < level
    for k in range(1, time.size):
        if time[k] < start or time[k - 1] > stop:
            continue
        if (rising and below[k - 1] and not below[k]) or (not rising and not below[k - 1] and below[k]):
            fraction = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
            moment = time[k - 1] + fraction * (time[k] - time[k - 1])
            if start <= moment <= stop:
                return moment
    direction = "rising" if rising else "falling"
    raise ValueError(f"no {direction} crossing of {level:g} in [{start:g}, {stop:g}]")


def settle_time(time, signal, level, start, stop):
    """Time from start until signal rises through level for the last time before stop."""
    time, signal = series(time, signal)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("settle window holds fewer than two points")
    window_time, window = time[inside], signal[inside]
    if window[-1] < level:
        raise ValueError(f"signal ends at {window[-1]:g}, below {level:g}")
    low = np.nonzero(window < level)[0]
    if low.size == 0:
        raise ValueError(f"signal is above {level:g} from the start of the window")
    last = low[-1]
    return crossing(window_time[last:], window[last:], level, True) - start


def peak(time, signal, start, stop):
    """Largest value inside [start, stop]."""
    time, signal = series(time, signal)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError("peak window holds no points")
    return float(np.max(signal[inside]))


def mean_over(time, signal, start, stop):
    """Time-weighted mean inside [start, stop]."""
    time, signal = series(time, signal)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("mean window holds fewer than two points")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def droop(time, signal, pulse_start, window):
    """Fall of signal below its value at pulse_start within the window after it."""
    time, signal = series(time, signal)
    if not time[0] <= pulse_start <= time[-1]:
        raise ValueError("pulse start lies outside the record")
    inside = (time >= pulse_start) & (time <= pulse_start + window)
    if not inside.any():
        raise ValueError("droop window holds no points")
    return float(np.interp(pulse_start, time, signal)) - float(np.min(signal[inside]))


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


def attempt(errors, label, function, *args):
    """Return function(*args), or None with the reason kept in errors."""
    try:
        return function(*args)
    except ValueError as error:
        errors.append(f"{label}: {error}")
        return None


def transient_columns():
    names = ["sleep", "i(vdd)"]
    for stage in LOADS:
        names += [f"vddv{stage}", f"clamp{stage}", f"clampd{stage}", f"x{stage}.gate", f"i(vsupply{stage})"]
    return names


def measure_transient(vdd, path, errors):
    """Figures of one transient record; a figure that cannot be measured is None, with its reason in errors."""
    data = read_table(path, transient_columns())
    time = data["time"]
    sleep_fall = crossing(time, data["sleep"], vdd / 2, False, SLEEP_FALL - 1e-9, SLEEP_RISE)
    sleep_rise = crossing(time, data["sleep"], vdd / 2, True, SLEEP_RISE - 1e-9)
    last_pulse = PULSE_FIRST + (PULSE_COUNT - 1) * PULSE_PERIOD
    result = {"inrush_mA": attempt(errors, "inrush of both", lambda: 1e3 * peak(
        time, -data["i(vdd)"], sleep_fall, CLAMP_RISE))}
    for stage in LOADS:
        vddv, gate = data[f"vddv{stage}"], data[f"x{stage}.gate"]
        clamp, driven = data[f"clamp{stage}"], data[f"clampd{stage}"]
        label = f"stage {stage}"

        def delay(rising, start):
            moment = crossing(time, clamp, vdd / 2, rising, start)
            return 1e12 * (crossing(time, driven, vdd / 2, rising, moment) - moment)

        result[stage] = {
            "charge_ns": attempt(errors, f"{label} charge", lambda: 1e9 * settle_time(
                time, vddv, CHARGED_FRACTION * vdd, sleep_fall, LOAD_ON)),
            "inrush_mA": attempt(errors, f"{label} inrush", lambda: 1e3 * peak(
                time, data[f"i(vsupply{stage})"], sleep_fall, CLAMP_RISE)),
            "drop_mV": attempt(errors, f"{label} drop", lambda: 1e3 * (vdd - mean_over(time, vddv, *DROP_WINDOW))),
            "droop_mV": attempt(errors, f"{label} droop", lambda: 1e3 * droop(
                time, vddv, last_pulse, 3 * PULSE_WIDTH)),
            "clamp_rise_ps": attempt(errors, f"{label} clamp rise", delay, True, CLAMP_RISE),
            "clamp_fall_ps": attempt(errors, f"{label} clamp fall", delay, False, CLAMP_FALL),
            "off_ns": attempt(errors, f"{label} turn-off", lambda: 1e9 * (crossing(
                time, gate, vdd - GATE_OFF_VOLTS, True, sleep_rise) - sleep_rise)),
            "overshoot_mV": attempt(errors, f"{label} overshoot", lambda: 1e3 * (peak(
                time, vddv, sleep_rise, STOP) - vdd)),
        }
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

def run_deck(text, folder, name):
    print(f"running {name} in {folder}", flush=True)
    corners.run(text, folder, name)


def decks(corner, sizes):
    found = [("capacitance", capacitance_deck(corner, sizes)), ("transient", transient_deck(corner, sizes))]
    if in_scope("hot", corner):
        found.append(("leakage", leakage_deck(corner, sizes)))
    return found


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
    failed = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = {(corner, name): pool.submit(run_deck, text, base / corner, name)
                for corner in arguments.corners for name, text in decks(corner, sizes)}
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
        vdd = vdd_of(corner)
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
        transient = guarded("transient", measure_transient, vdd, folder / "transient.txt", errors)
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


def synthetic_record(path, vdd=1.8, charge=(5e-9, 7e-9), inrush=(12e-3, 20e-3), drop=(4e-3, 6e-3),
                     droop_depth=(15e-3, 11e-3), clamp_delay=((150e-12, 120e-12), (90e-12, 200e-12)),
                     off=(3e-9, 5e-9)):
    """Write a transient record whose figures are known."""
    time = np.arange(0, STOP + 1e-12, 5e-12)

    def step(at, rising):
        edge = np.clip((time - at) / EDGE + 0.5, 0, 1)
        return vdd * (edge if rising else 1 - edge)

    columns = {"time": time, "sleep": step(SLEEP_FALL + EDGE / 2, False) + step(SLEEP_RISE + EDGE / 2, True)}
    sleep_fall = SLEEP_FALL + EDGE / 2
    last_pulse = PULSE_FIRST + (PULSE_COUNT - 1) * PULSE_PERIOD
    total = np.zeros_like(time)
    for k, stage in enumerate(LOADS):
        # VDDV: linear charge that reaches 98% at the given time, then the DC drop, then one dip
        slope = CHARGED_FRACTION * vdd / charge[k]
        vddv = np.clip(slope * (time - sleep_fall), 0, vdd - drop[k])
        dip = droop_depth[k] * np.exp(-((time - last_pulse - 0.3e-9) / 0.1e-9) ** 2)
        columns[f"vddv{stage}"] = vddv - dip
        clamp = np.where(time < CLAMP_FALL, step(CLAMP_RISE + EDGE / 2, True), step(CLAMP_FALL + EDGE / 2, False))
        columns[f"clamp{stage}"] = clamp
        rise, fall = clamp_delay[k]
        columns[f"clampd{stage}"] = np.where(time < CLAMP_FALL, step(CLAMP_RISE + EDGE / 2 + rise, True),
                                             step(CLAMP_FALL + EDGE / 2 + fall, False))
        # Header gate: back at VDD less 10 mV at the given time after SLEEP rises
        gate = np.clip((time - SLEEP_RISE - EDGE / 2) / off[k], 0, 1) * vdd
        columns[f"x{stage}.gate"] = np.where(time < SLEEP_RISE, 0.0, gate)
        # Supply current: a triangle during the charge
        current = inrush[k] * np.clip(1 - np.abs(time - sleep_fall - 1e-9 * (k + 1)) / 0.5e-9, 0, None)
        columns[f"i(vsupply{stage})"] = current
        total += current
    columns["i(vdd)"] = -total
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    expected_off = [o * (1 - GATE_OFF_VOLTS / vdd) for o in off]
    return {"charge": charge, "inrush": inrush, "drop": drop, "droop": droop_depth,
            "clamp": clamp_delay, "off": expected_off}


def selftest():
    print("checking crossing", flush=True)
    time = np.linspace(0, 4e-9, 401)
    ramp = np.clip((time - 1e-9) / 1e-9, 0, 1)
    assert abs(crossing(time, ramp, 0.5, True) - 1.5e-9) < 1e-13
    assert abs(crossing(time, 1 - ramp, 0.25, False) - 1.75e-9) < 1e-13
    expect_error(crossing, time, ramp, 0.5, False)
    expect_error(crossing, time, ramp[:-1], 0.5, True)
    expect_error(crossing, time, np.where(time > 2e-9, np.nan, ramp), 0.5, True)

    print("checking settle_time (charge time)", flush=True)
    time = np.linspace(0, 20e-9, 20001)
    for tau in (1e-9, 2e-9):
        rise = 1 - np.exp(-time / tau)
        assert abs(settle_time(time, rise, 0.98, 0, 20e-9) / (tau * math.log(50)) - 1) < 1e-3
    dip = 1 - np.exp(-time / 1e-9) - 0.05 * ((time > 6e-9) & (time < 7e-9))
    assert abs(settle_time(time, dip, 0.98, 0, 20e-9) - 7e-9) < 2e-12
    expect_error(settle_time, time, 0.9 * (1 - np.exp(-time / 1e-9)), 0.98, 0, 20e-9)
    expect_error(settle_time, time, np.ones_like(time), 0.98, 0, 20e-9)

    print("checking peak (inrush), mean_over (drop) and droop", flush=True)
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time > 4e-9) & (time < 5e-9), 2.0, 1.0)
    assert peak(time, wave, 0, 10e-9) == 2.0 and peak(time, wave, 6e-9, 10e-9) == 1.0
    assert abs(mean_over(time, np.full_like(time, 3.0), 1e-9, 9e-9) - 3.0) < 1e-12
    assert abs(mean_over(time, time / 1e-9, 0, 10e-9) - 5.0) < 1e-9
    sag = 1.8 - 0.02 * np.exp(-((time - 5e-9) / 0.3e-9) ** 2)
    assert abs(droop(time, sag, 4e-9, 3e-9) - 0.02) < 1e-6
    assert droop(time, 3.6 - sag, 4e-9, 3e-9) < 1e-6
    expect_error(droop, time, sag, 12e-9, 1e-9)
    expect_error(peak, time, wave, 11e-9, 12e-9)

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

    print("checking a synthetic transient record", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "transient.txt"
        known = synthetic_record(path)
        errors = []
        found = measure_transient(1.8, path, errors)
        assert errors == [], errors
        for k, stage in enumerate(LOADS):
            item = found[stage]
            assert abs(item["charge_ns"] - 1e9 * known["charge"][k]) < 0.01, item
            assert abs(item["inrush_mA"] - 1e3 * known["inrush"][k]) < 0.01, item
            assert abs(item["drop_mV"] - 1e3 * known["drop"][k]) < 0.01, item
            assert abs(item["droop_mV"] - 1e3 * known["droop"][k]) < 0.05, item
            assert abs(item["clamp_rise_ps"] - 1e12 * known["clamp"][k][0]) < 1, item
            assert abs(item["clamp_fall_ps"] - 1e12 * known["clamp"][k][1]) < 1, item
            assert abs(item["off_ns"] - 1e9 * known["off"][k]) < 0.01, item
        assert abs(found["inrush_mA"] - 20.0) < 0.01, found["inrush_mA"]

        # A charge that ends after the loads start is no figure, and so a miss
        synthetic_record(path, charge=(5e-9, 10.5e-9))
        errors = []
        found = measure_transient(1.8, path, errors)
        assert found[2]["charge_ns"] is None and any("stage 2 charge" in e for e in errors), errors
        figures = budget_figures({1: 8e-12, 2: 20e-12}, found, None)
        assert "charge_ns" not in figures

        # A record without one stage's supply current fails
        lines = path.read_text().splitlines()
        names = lines[0].split()
        drop = names.index("i(vsupply2)")
        path.write_text("\n".join(" ".join(f for i, f in enumerate(line.split()) if i != drop)
                                  for line in lines) + "\n")
        expect_error(measure_transient, 1.8, path, [])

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
        time = np.linspace(0, LEAKAGE_STOP, 1201)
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

    print("checking the reader and the size parser", flush=True)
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
        gate.write_text(".subckt tda_gate VDD VSS SLEEP CLAMP_N VDDV CLAMPD_N header_fingers=100\n.ends\n")
        expect_error(gate_defaults, gate)
        expect_error(gate_defaults, pathlib.Path(folder) / "missing.sp")
    print("measurement self-test passed")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "gate_bench"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS + tuple(corners.CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--selftest", action="store_true", help="check the measurements and exit")
    options = parser.parse_args()
    sys.exit(selftest() if options.selftest else main(options))
