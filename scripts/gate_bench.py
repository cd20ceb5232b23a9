#!/usr/bin/env python3
"""tda_gate block bench."""

import argparse
import concurrent.futures
import math
import pathlib
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corners  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
GATE = ROOT / "ip" / "tda_gate.sp"
CELLS = (pathlib.Path(corners.PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
         / "spice" / "sky130_fd_sc_hd.spice")
CORNERS = ("tt", "ss_cold", "ff_hot")

# Header parameters per stage. The stage's own VDDV capacitance and its load
# currents exist in this bench only.
STAGES = {
    1: {"params": "header_fingers=120 ramp_width=2.6 kick_width=6 miller_side=17 decap_fingers=29",
        "own_cap": 3e-12, "average": 0.3e-3, "pulse": 1.5e-3},
    2: {"params": "header_fingers=225 ramp_width=5.2 kick_width=12 miller_side=24 decap_fingers=98",
        "own_cap": 6e-12, "average": 0.6e-3, "pulse": 3e-3},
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

# Leakage run. Each VDDV is bled to VSS so that it decays to a few mV and the
# header sees the whole supply, which is the worst case for its leakage.
BLEED_OHMS = 100e3
LEAKAGE_STOP = 60e-6
SETTLED_FRACTION = 0.01
CAP_FREQUENCY = 10e6

BUDGETS = [
    # (figure, corner, limit, "max" or "min", unit)
    ("charge_ns", "ss_cold", 8.0, "max", "ns"),
    ("inrush_mA", "ff_hot", 20.0, "max", "mA"),
    ("capacitance_pF", "all", 30.0, "max", "pF"),
    ("drop_mV", "ss_cold", 40.0, "max", "mV"),
    ("droop_mV", "all", 20.0, "max", "mV"),
    ("clamp_ps", "ss_cold", 300.0, "max", "ps"),
    ("clamp_ps", "ff_hot", 50.0, "min", "ps"),
    ("leakage_nA", "ff_hot", 500.0, "max", "nA"),
]


def vdd_of(corner):
    return corners.corners()[corner]["vdd"]


# Decks

def common(corner):
    return (f"* tda_gate bench at {corner}\n{corners.header(corner)}"
            f".include {GATE}\n.include {CELLS}\n"
            "vdd vdd 0 {vdd}\n")


def clamp_load(stage):
    """Four clamp NAND2 inputs and 7 fF of wiring on CLAMPD_N."""
    lines = [f"xload{stage}_{k} clampd{stage} 0 0 0 vddv{stage} vddv{stage} nand{stage}_{k} "
             "sky130_fd_sc_hd__nand2_1" for k in range(4)]
    lines.append(f"cwire{stage} clampd{stage} 0 7f")
    return "\n".join(lines) + "\n"


def transient_deck(corner):
    vdd = vdd_of(corner)
    text = common(corner)
    text += (f"vsleep sleep_src 0 pwl(0 {vdd} {SLEEP_FALL} {vdd} {SLEEP_FALL + EDGE} 0 "
             f"{SLEEP_RISE} 0 {SLEEP_RISE + EDGE} {vdd})\n"
             f"rsleep sleep_src sleep {SOURCE_OHMS}\n")
    for stage, spec in STAGES.items():
        top = PULSE_WIDTH - EDGE
        text += (f"vclamp{stage} clamp_src{stage} 0 pwl(0 0 {CLAMP_RISE} 0 {CLAMP_RISE + EDGE} {vdd} "
                 f"{CLAMP_FALL} {vdd} {CLAMP_FALL + EDGE} 0)\n"
                 f"rclamp{stage} clamp_src{stage} clamp{stage} {SOURCE_OHMS}\n"
                 f"x{stage} vdd 0 sleep clamp{stage} vddv{stage} clampd{stage} tda_gate {spec['params']}\n"
                 f"cown{stage} vddv{stage} 0 {spec['own_cap']}\n"
                 f"rbleed{stage} vddv{stage} 0 {START_BLEED_OHMS}\n"
                 f"iaverage{stage} vddv{stage} 0 pwl(0 0 {LOAD_ON} 0 {LOAD_ON + 1e-9} {spec['average']} "
                 f"{LOAD_OFF} {spec['average']} {LOAD_OFF + 1e-9} 0)\n"
                 f"ipulse{stage} vddv{stage} 0 pulse(0 {spec['pulse']} {PULSE_FIRST} {EDGE} {EDGE} "
                 f"{top} {PULSE_PERIOD} {PULSE_COUNT})\n")
        text += clamp_load(stage)
    names = "sleep vddv1 vddv2 clamp1 clampd1 clamp2 clampd2 x1.gate x2.gate i(vdd)"
    text += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
             f"save {names.replace('i(vdd)', 'vdd#branch')}\n"
             f"tran 2p {STOP} 0 5p\n"
             f"wrdata transient.txt {names}\n.endc\n.end\n")
    return text


def leakage_deck(corner):
    vdd = vdd_of(corner)
    text = common(corner)
    text += f"vsleep sleep 0 {vdd}\n"
    for stage, spec in STAGES.items():
        text += (f"x{stage} vdd 0 sleep 0 vddv{stage} clampd{stage} tda_gate {spec['params']}\n"
                 f"cown{stage} vddv{stage} 0 {spec['own_cap']}\n"
                 f"rbleed{stage} vddv{stage} 0 {BLEED_OHMS}\n")
        text += clamp_load(stage)
    text += (f".ic v(vddv1)={vdd} v(vddv2)={vdd}\n"
             ".options vntol=1e-9 abstol=1e-15\n"
             ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
             "save vddv1 vddv2 vdd#branch\n"
             f"tran 1n {LEAKAGE_STOP} 0 50n\n"
             "wrdata leakage.txt vddv1 vddv2 i(vdd)\n.endc\n.end\n")
    return text


def capacitance_deck(corner):
    """Small-signal VDDV capacitance of the block, awake, with VDDV held at VDD."""
    text = common(corner)
    text += "vsleep sleep 0 0\n"
    for stage, spec in STAGES.items():
        text += (f"vforce{stage} vddv{stage} 0 dc {{vdd}} ac 1\n"
                 f"x{stage} vdd 0 sleep vdd vddv{stage} clampd{stage} tda_gate {spec['params']}\n")
    text += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
             f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}\n"
             "let c1 = -imag(i(vforce1)) / (2 * pi * frequency)\n"
             "let c2 = -imag(i(vforce2)) / (2 * pi * frequency)\n"
             "wrdata capacitance.txt real(c1) real(c2)\n.endc\n.end\n")
    return text


# Measurements

def read_table(path):
    """Read a wrdata file with one scale column and a header of vector names."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise RuntimeError(f"{path} holds no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RuntimeError(f"{path} has an unparsed line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise RuntimeError(f"{path} has {rows.shape} values for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise RuntimeError(f"{path} holds a value that is not finite")
    return {name: rows[:, k] for k, name in enumerate(names)}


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
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"unknown sense {sense!r}")


# Runs

def run_deck(text, folder, name):
    print(f"running {name} in {folder}", flush=True)
    corners.run(text, folder, name)


def measure_transient(corner, folder):
    vdd = vdd_of(corner)
    data = read_table(folder / "transient.txt")
    time = data["time"]
    supply = -data["i(vdd)"]
    sleep_fall = crossing(time, data["sleep"], vdd / 2, False, SLEEP_FALL - 1e-9)
    sleep_rise = crossing(time, data["sleep"], vdd / 2, True, SLEEP_RISE - 1e-9)
    result = {"inrush_mA": 1e3 * peak(time, supply, sleep_fall, CLAMP_RISE)}
    last_pulse = PULSE_FIRST + (PULSE_COUNT - 1) * PULSE_PERIOD
    for stage in STAGES:
        vddv = data[f"vddv{stage}"]
        clamp, driven = data[f"clamp{stage}"], data[f"clampd{stage}"]
        rise_in = crossing(time, clamp, vdd / 2, True, CLAMP_RISE)
        fall_in = crossing(time, clamp, vdd / 2, False, CLAMP_FALL)
        off = crossing(time, data[f"x{stage}.gate"], vdd - 0.01, True, sleep_rise) - sleep_rise
        result[stage] = {
            "charge_ns": 1e9 * settle_time(time, vddv, 0.98 * vdd, sleep_fall, LOAD_ON),
            "drop_mV": 1e3 * (vdd - mean_over(time, vddv, *DROP_WINDOW)),
            "droop_mV": 1e3 * droop(time, vddv, last_pulse, 3 * PULSE_WIDTH),
            "clamp_rise_ps": 1e12 * (crossing(time, driven, vdd / 2, True, rise_in) - rise_in),
            "clamp_fall_ps": 1e12 * (crossing(time, driven, vdd / 2, False, fall_in) - fall_in),
            "off_ns": 1e9 * off,
            "overshoot_mV": 1e3 * (peak(time, vddv, sleep_rise, STOP) - vdd),
        }
    return result


def measure_capacitance(folder):
    data = read_table(folder / "capacitance.txt")
    return {stage: float(data[f"real(c{stage})"][0]) + STAGES[stage]["own_cap"] for stage in STAGES}


def measure_leakage(folder, capacitance):
    data = read_table(folder / "leakage.txt")
    time = data["time"]
    result = {}
    for stage in STAGES:
        vddv = data[f"vddv{stage}"]
        header = vddv / BLEED_OHMS + capacitance[stage] * np.gradient(vddv, time)
        moment, current = settled_current(time, vddv, header, capacitance[stage], SETTLED_FRACTION)
        result[stage] = {"header_nA": 1e9 * current, "settled_us": 1e6 * moment,
                         "vddv_mV": 1e3 * float(vddv[-1])}
    settled = max(result[stage]["settled_us"] for stage in STAGES) * 1e-6
    result["supply_nA"] = -1e9 * mean_over(time, data["i(vdd)"], settled, time[-1])
    return result


def run_corner(corner, base):
    folder = base / corner
    run_deck(capacitance_deck(corner), folder, "capacitance")
    run_deck(transient_deck(corner), folder, "transient")


def check_budgets(figures):
    """Compare the worst figure of every budget; return the lines and the misses."""
    lines, misses = [], []
    for name, corner, limit, sense, unit in BUDGETS:
        chosen = [c for c in figures if corner in ("all", c)]
        values = [v for c in chosen for v in figures[c].get(name, [])]
        if not values:
            misses.append(f"{name} at {corner}: no figure")
            lines.append(f"{name:15s} {corner:8s} no figure")
            continue
        value = worst(values, sense)
        good = value <= limit if sense == "max" else value >= limit
        word = "<=" if sense == "max" else ">="
        lines.append(f"{name:15s} {corner:8s} {value:9.2f} {unit:3s} {word} {limit:g}  {'met' if good else 'MISSED'}")
        if not good:
            misses.append(f"{name} at {corner}: {value:.2f} {unit}")
    return lines, misses


def main(arguments):
    base = pathlib.Path(arguments.folder)

    # Run the decks, two at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = [pool.submit(run_corner, corner, base) for corner in arguments.corners]
        if "ff_hot" in arguments.corners:
            jobs.append(pool.submit(run_deck, leakage_deck("ff_hot"), base / "leakage", "leakage"))
        for job in jobs:
            job.result()

    # Measure each corner
    print()
    print("corner   stage  C_VDDV pF  charge ns  drop mV  droop mV  clamp rise ps  clamp fall ps"
          "  off ns  overshoot mV")
    figures = {}
    for corner in arguments.corners:
        capacitance = measure_capacitance(base / corner)
        transient = measure_transient(corner, base / corner)
        figures[corner] = {
            "capacitance_pF": [1e12 * sum(capacitance.values())],
            "inrush_mA": [transient["inrush_mA"]],
        }
        for stage in STAGES:
            item = transient[stage]
            for key in ("charge_ns", "drop_mV", "droop_mV"):
                figures[corner].setdefault(key, []).append(item[key])
            figures[corner].setdefault("clamp_ps", []).extend([item["clamp_rise_ps"], item["clamp_fall_ps"]])
            print(f"{corner:8s} {stage:5d}  {1e12 * capacitance[stage]:9.2f}  {item['charge_ns']:9.2f}"
                  f"  {item['drop_mV']:7.1f}  {item['droop_mV']:8.1f}  {item['clamp_rise_ps']:13.0f}"
                  f"  {item['clamp_fall_ps']:13.0f}  {item['off_ns']:6.2f}  {item['overshoot_mV']:12.0f}")
        print(f"{corner:8s} both   {figures[corner]['capacitance_pF'][0]:9.2f}"
              f"  inrush from VDD {transient['inrush_mA']:.2f} mA")

    # Measure leakage asleep at 125 C
    if "ff_hot" in arguments.corners:
        capacitance = measure_capacitance(base / "ff_hot")
        leak = measure_leakage(base / "leakage", capacitance)
        for stage in STAGES:
            item = leak[stage]
            print(f"ff_hot   {stage:5d}  header leakage {item['header_nA']:.2f} nA, settled at "
                  f"{item['settled_us']:.1f} us, VDDV {item['vddv_mV']:.2f} mV")
        total = sum(leak[stage]["header_nA"] for stage in STAGES)
        print(f"ff_hot   both   header leakage {total:.2f} nA, VDD current of both blocks {leak['supply_nA']:.2f} nA")
        figures["ff_hot"]["leakage_nA"] = [total]

    # Compare with the budgets
    print()
    lines, misses = check_budgets(figures)
    print("\n".join(lines))
    if misses:
        print("missed: " + "; ".join(misses))
    return 1 if misses else 0


# Self-test of the measurements

def expect_error(function, *args):
    try:
        function(*args)
    except (ValueError, RuntimeError):
        return
    raise AssertionError(f"{function.__name__} accepted a bad input")


def selftest():
    print("checking crossing", flush=True)
    time = np.linspace(0, 4e-9, 401)
    ramp = np.clip((time - 1e-9) / 1e-9, 0, 1)
    assert abs(crossing(time, ramp, 0.5, True) - 1.5e-9) < 1e-13
    assert abs(crossing(time, 1 - ramp, 0.25, False) - 1.75e-9) < 1e-13
    expect_error(crossing, time, ramp, 0.5, False)
    expect_error(crossing, time, ramp[:-1], 0.5, True)
    expect_error(crossing, time, np.where(time > 2e-9, np.nan, ramp), 0.5, True)

    print("checking settle_time", flush=True)
    time = np.linspace(0, 20e-9, 20001)
    for tau in (1e-9, 2e-9):
        rise = 1 - np.exp(-time / tau)
        assert abs(settle_time(time, rise, 0.98, 0, 20e-9) / (tau * math.log(50)) - 1) < 1e-3
    dip = 1 - np.exp(-time / 1e-9) - 0.05 * ((time > 6e-9) & (time < 7e-9))
    assert abs(settle_time(time, dip, 0.98, 0, 20e-9) - 7e-9) < 2e-12
    expect_error(settle_time, time, 0.9 * (1 - np.exp(-time / 1e-9)), 0.98, 0, 20e-9)
    expect_error(settle_time, time, np.ones_like(time), 0.98, 0, 20e-9)

    print("checking peak, mean_over and droop", flush=True)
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

    print("checking settled_current", flush=True)
    time = np.linspace(0, 20e-6, 20001)
    for tau in (1e-6, 2e-6):
        voltage = np.exp(-time / tau)
        current = np.full_like(time, 10e-9)
        moment, value = settled_current(time, voltage, current, 1e-12, 0.01)
        assert abs(moment / (tau * math.log(1e-12 / (tau * 0.01 * 10e-9))) - 1) < 0.01
        assert abs(value - 10e-9) < 1e-15
    expect_error(settled_current, time, np.exp(-time / 10e-6), np.full_like(time, 10e-9), 1e-12, 0.01)
    expect_error(settled_current, time, time, time[:-1], 1e-12, 0.01)

    print("checking worst and the budget check", flush=True)
    assert worst([3.0, 5.0], "max") == 5.0 and worst([5.0, 3.0], "max") == 5.0
    assert worst([3.0, 5.0], "min") == 3.0 and worst([5.0, 3.0], "min") == 3.0
    expect_error(worst, [], "max")
    expect_error(worst, [1.0, math.nan], "max")
    expect_error(worst, [1.0], "largest")
    good = {"ss_cold": {"charge_ns": [6.0, 7.0], "drop_mV": [5.0], "droop_mV": [19.0],
                        "capacitance_pF": [29.0], "clamp_ps": [150.0, 250.0]},
            "ff_hot": {"inrush_mA": [19.0], "droop_mV": [10.0], "capacitance_pF": [29.0],
                       "clamp_ps": [60.0, 80.0], "leakage_nA": [400.0]}}
    assert check_budgets(good)[1] == []
    for corner, name, values in (("ss_cold", "charge_ns", [9.0, 7.0]), ("ss_cold", "charge_ns", [7.0, 9.0]),
                                 ("ff_hot", "clamp_ps", [40.0, 80.0]), ("ff_hot", "clamp_ps", [80.0, 40.0])):
        bad = {c: dict(f) for c, f in good.items()}
        bad[corner][name] = values
        misses = check_budgets(bad)[1]
        assert len(misses) == 1 and name in misses[0], misses
    partial = {"ss_cold": dict(good["ss_cold"]), "ff_hot": dict(good["ff_hot"])}
    del partial["ff_hot"]["leakage_nA"]
    assert any("no figure" in miss for miss in check_budgets(partial)[1])

    print("checking read_table", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "table.txt"
        path.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
        table = read_table(path)
        assert list(table) == ["time", "v(a)"] and table["v(a)"][1] == 2.0
        for text in (" time v(a)\n 0 1\n 1e-9 x\n", " time v(a)\n 0 1\n 1e-9\n", " time v(a)\n", ""):
            path.write_text(text)
            expect_error(read_table, path)
        expect_error(read_table, pathlib.Path(folder) / "missing.txt")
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
