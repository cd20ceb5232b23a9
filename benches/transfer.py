#!/usr/bin/env python3
# TDA transfer figures

import argparse
import dataclasses
import math
import os
import pathlib
import sys

import numpy as np

import waveform

PICO = 1e-12
NANO = 1e-9
PAIR_LIMIT = 1e-9
SCAN_STEP = 10e-12
SCAN_PERIODS = 3
FULL_SCALE_INPUT = 20e-12
SIGN_DEADBAND = 1e-12
LINE_TOLERANCE = 0.1
SETTLED_COUNT = 4

INPUTS = ("v(in_p)", "v(in_n)")
OUTPUTS = ("v(out_p)", "v(out_n)")
STAGE2 = ("s2_p", "s2_n")
STAGE2_NODES = ("s2_qa", "s2_qba", "s2_qb", "s2_qbb", "s2_fall_sp", "s2_fall_lp", "s2_fall_sn", "s2_fall_ln")
STAGE2_SUPPLY = "s2_vddv"
STAGE1_CLAMP = "v(clamp_n)"
RECOVERY_LIMIT = 0.005
EDGE_START = 0.02
ENABLE = "v(en)"


class MeasureError(Exception):
    pass


def progress(message):
    print(f"transfer: {message}", file=sys.stderr)


# Waveform file

def read_wrdata(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    data = waveform.read(path, MeasureError)
    time = data["time"]
    progress(f"{pathlib.Path(path).name}: {len(data) - 1} vectors, {len(time)} samples, "
             f"{time[0] / NANO:.3f} to {time[-1] / NANO:.3f} ns")
    return data


def column(data, name):
    if name not in data:
        available = ", ".join(key for key in data if key != "time")
        raise MeasureError(f"missing column {name} (file has {available})")
    return data[name]


# Edges

crossings = waveform.crossings


def rising_edges(data, name, vdd):
    return crossings(data["time"], column(data, name), vdd / 2, rising=True)


def falling_edges(data, name, vdd):
    return crossings(data["time"], column(data, name), vdd / 2, rising=False)


def pair_inputs(edges_p, edges_n):
    """Pair the k-th rising edges of IN_P and IN_N into conversions."""
    if len(edges_p) != len(edges_n):
        raise MeasureError(f"cannot pair inputs: {len(edges_p)} rising edges of v(in_p), {len(edges_n)} of v(in_n)")
    if len(edges_p) < 2:
        raise MeasureError(f"cannot pair inputs: {len(edges_p)} conversions, at least two are needed")
    delta = edges_n - edges_p
    far = np.nonzero(np.abs(delta) > PAIR_LIMIT)[0]
    if len(far):
        k = int(far[0])
        raise MeasureError(f"cannot pair inputs: conversion {k} at {edges_p[k] / NANO:.3f} ns has its edges "
                           f"{delta[k] / NANO:.3f} ns apart (limit 1 ns)")
    return (edges_p + edges_n) / 2, delta


# Latency scan

@dataclasses.dataclass
class Assignment:
    latency: float
    counts: list
    edges: list
    outside: list


def assign_edges(times, period, edge_sets):
    """Assign each signal's rising edges to conversion windows with one latency for the run."""
    steps = int(math.ceil(round(SCAN_PERIODS * period / SCAN_STEP, 6)))
    latencies = np.arange(steps) * SCAN_STEP

    # Score every latency at once: most clean windows, then fewest edges left outside, then smallest
    starts = np.append(times, times[-1] + period)
    bounds = starts[None, :] + latencies[:, None]
    clean = np.ones((steps, len(times)), dtype=bool)
    stray = np.zeros(steps, dtype=int)
    for edges in edge_sets:
        positions = np.searchsorted(edges, bounds, side="left")
        clean &= np.diff(positions, axis=1) == 1
        stray += len(edges) - (positions[:, -1] - positions[:, 0])
    score = clean.sum(axis=1) * (sum(len(edges) for edges in edge_sets) + 1) - stray
    latency = float(latencies[int(np.argmax(score))])

    # Collect counts and single edges at the chosen latency
    bounds = starts + latency
    counts, singles, outside = [], [], []
    for edges in edge_sets:
        positions = np.searchsorted(edges, bounds, side="left")
        count = np.diff(positions)
        single = np.full(len(times), np.nan)
        single[count == 1] = edges[positions[:-1][count == 1]]
        counts.append(count)
        singles.append(single)
        outside.append(int(len(edges) - count.sum()))
    return Assignment(latency, counts, singles, outside)


# Conversions

@dataclasses.dataclass
class Conversions:
    times: np.ndarray
    delta: np.ndarray
    period: float
    latency: float
    out_p: np.ndarray
    out_n: np.ndarray
    missing: np.ndarray
    extra: np.ndarray
    extra_edges: int
    outside_edges: int

    @property
    def output(self):
        return self.out_n - self.out_p

    @property
    def complete(self):
        return ~np.isnan(self.out_p) & ~np.isnan(self.out_n)

    @property
    def edge_errors(self):
        return self.missing | self.extra


def find_conversions(data, vdd, outputs=OUTPUTS, after=-math.inf):
    """Pair the inputs and assign the rising output edges later than after to conversions."""
    times, delta = pair_inputs(rising_edges(data, INPUTS[0], vdd), rising_edges(data, INPUTS[1], vdd))
    period = float(np.median(np.diff(times)))
    progress(f"{len(times)} conversions, spacing {period / NANO:.3f} ns")

    # Assign the output edges
    outputs = [edges[edges > after] for edges in (rising_edges(data, name, vdd) for name in outputs)]
    assignment = assign_edges(times, period, outputs)
    counts = assignment.counts
    missing = (counts[0] == 0) | (counts[1] == 0)
    extra = (counts[0] > 1) | (counts[1] > 1)
    outside = sum(assignment.outside)
    extra_edges = int(sum(np.maximum(count - 1, 0).sum() for count in counts)) + outside
    progress(f"output latency {assignment.latency / NANO:.3f} ns, {int(missing.sum())} with a missing edge, "
             f"{int(extra.sum())} with an extra edge, {outside} edges outside every window")
    return Conversions(times, delta, period, assignment.latency, assignment.edges[0], assignment.edges[1],
                       missing, extra, extra_edges, outside)


# Best-fit line

@dataclasses.dataclass
class Line:
    slope: float
    intercept: float

    def __call__(self, delta):
        return self.slope * delta + self.intercept

    @property
    def zero(self):
        return -self.intercept / self.slope

    @property
    def full_scale(self):
        return self(FULL_SCALE_INPUT)


def fit_line(delta, output):
    if len(np.unique(delta)) < 2:
        raise MeasureError(f"cannot fit a line: {len(delta)} conversions with both output edges, "
                           f"{len(np.unique(delta))} distinct inputs")
    scale = PICO
    slope, intercept = np.polyfit(delta / scale, output / scale, 1)
    line = Line(float(slope), float(intercept) * scale)
    if line.slope == 0 or line.full_scale == 0:
        raise MeasureError("the best-fit line is flat, so its zero crossing and full scale are undefined")
    return line


def judge(conversions, against_line):
    """Fit the line and flag every conversion that is an error."""
    complete = conversions.complete
    delta = conversions.delta[complete]
    output = conversions.output[complete]
    line = fit_line(delta, output)
    deviation = np.abs(output - line(delta))
    linearity = 100 * float(deviation.max()) / abs(line.full_scale)

    # Judge the sign against the input less the zero crossing
    distance = delta - line.zero
    judged = np.abs(distance) >= SIGN_DEADBAND
    wrong = judged & (np.sign(output) != np.sign(distance))
    if against_line:
        wrong |= deviation > LINE_TOLERANCE * abs(line.full_scale)

    error = conversions.edge_errors.copy()
    error[np.nonzero(complete)[0][wrong]] = True
    errors = int(error.sum()) + conversions.outside_edges

    # Report the transfer, one conversion a line
    for index in range(len(conversions.times)):
        verdict = "error" if error[index] else "ok"
        progress(f"conversion {index:2d}: input {conversions.delta[index] / PICO:8.3f} ps, "
                 f"output {conversions.output[index] / PICO:9.2f} ps, {verdict}")
    progress(f"fit over {int(complete.sum())} conversions: gain {line.slope:.4f}, zero at {line.zero / PICO:.3f} ps, "
             f"full scale {line.full_scale / PICO:.2f} ps, {int(wrong.sum())} off in sign or line")
    return line, linearity, errors


# Stage-2 timing margin

def limit_crossing(time, spread, index):
    """Instant between samples index and index + 1 at which the spread crosses the recovery limit."""
    fraction = (spread[index] - RECOVERY_LIMIT) / (spread[index] - spread[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def stage2_timing(data, vdd, conversions):
    """Recovery of stage 2 at each next stage-2 input edge, and its margin.

    A conversion's margin runs from the last instant after its decision at which a stage-2 latch
    or fall node was more than 0.5% away from VDDV to the start of the next stage-2 input edge.
    Where a node is still outside at that edge, the margin is the negative of the further time
    it takes, and if it is never back before the next decision, the negative of that whole time.
    """
    time = data["time"]
    supply = column(data, STAGE2_SUPPLY)
    spread = np.max([np.abs(column(data, name) / supply - 1) for name in STAGE2_NODES], axis=0)
    rising = [rising_edges(data, name, vdd) for name in STAGE2]
    assignment = assign_edges(conversions.times, conversions.period, rising)
    progress(f"stage-2 latency {assignment.latency / NANO:.3f} ns")
    starts = [crossings(time, column(data, name), EDGE_START * vdd, rising=True) for name in STAGE2]

    margins, deviations = [], []
    complete = conversions.complete
    for k in range(len(conversions.times) - 1):
        if not (complete[k] and complete[k + 1]):
            continue
        edges = []
        for name, count, edge, early in zip(STAGE2, assignment.counts, assignment.edges, starts):
            if count[k + 1] != 1:
                raise MeasureError(f"cannot pair stage-2 edges: conversion {k + 1} has {count[k + 1]} rising edges of {name}")
            before = early[early <= edge[k + 1]]
            edges.append(before[-1])
        next_start = min(edges)
        decided = max(conversions.out_p[k], conversions.out_n[k])
        next_decided = max(conversions.out_p[k + 1], conversions.out_n[k + 1])
        if not decided < next_start:
            raise MeasureError(f"conversion {k} decides {(decided - next_start) / NANO:.3f} ns after the next "
                               "stage-2 input edge")
        deviation = float(np.interp(next_start, time, spread))
        deviations.append(deviation)
        if deviation <= RECOVERY_LIMIT:
            outside = np.nonzero((time > decided) & (time < next_start) & (spread > RECOVERY_LIMIT))[0]
            back = limit_crossing(time, spread, outside[-1]) if len(outside) else decided
            margins.append(next_start - back)
        else:
            inside = np.nonzero((time > next_start) & (time < next_decided) & (spread <= RECOVERY_LIMIT))[0]
            late = limit_crossing(time, spread, inside[0] - 1) if len(inside) else next_decided
            if not len(inside):
                progress(f"conversion {k}: stage 2 is not back within {100 * RECOVERY_LIMIT:.1f}% of VDDV before "
                         "the next decision")
            margins.append(next_start - late)
    if not margins:
        raise MeasureError("no two following conversions have both output edges, so the stage-2 margin is undefined")
    return float(min(margins)), float(max(deviations))


# Benches

def measure_sweep(data, vdd):
    conversions = find_conversions(data, vdd)
    line, linearity, errors = judge(conversions, against_line=False)
    figures = {
        "gain": line.slope,
        "linearity_pct": linearity,
        "errors": errors,
        "offset_ps": line.zero / PICO,
        "conversions": len(conversions.times),
    }
    present = [name for name in STAGE2 + STAGE2_NODES + (STAGE2_SUPPLY,) if name in data]
    if present:
        margin, deviation = stage2_timing(data, vdd, conversions)
        figures["stage2_margin_ns"] = margin / NANO
        figures["stage2_recovery_pct"] = 100 * deviation
    return figures


def measure_stage1_offset(data, vdd):
    # Find the clamp release, before the first input
    released = rising_edges(data, STAGE1_CLAMP, vdd)
    if len(released) != 1:
        raise MeasureError(f"{STAGE1_CLAMP} rises {len(released)} times, exactly one clamp release is needed")
    released = float(released[0])
    inputs = [rising_edges(data, name, vdd) for name in INPUTS]
    first_input = min((float(edges[0]) for edges in inputs if len(edges)), default=math.inf)
    if not released < first_input:
        raise MeasureError(f"the clamp is released at {released / NANO:.3f} ns, not before the first input edge "
                           f"at {first_input / NANO:.3f} ns")

    # Leave out the output edges given while clamped, when stage 2 is clamped too
    clamped = sum(int(np.sum(rising_edges(data, name, vdd) <= released)) for name in STAGE2)
    progress(f"clamp released at {released / NANO:.3f} ns, {clamped} rising output edges before it")
    conversions = find_conversions(data, vdd, outputs=STAGE2, after=released)

    # Fit every conversion or none, since a lost edge would move the zero
    faults = int(conversions.edge_errors.sum()) + conversions.outside_edges
    if faults:
        raise MeasureError(f"stage 1 gives {int(conversions.missing.sum())} conversions with a missing edge, "
                           f"{int(conversions.extra.sum())} with an extra edge and {conversions.outside_edges} "
                           "edges outside every window, so its line is not fitted")
    line, _, errors = judge(conversions, against_line=False)
    return {
        "offset_ps": line.zero / PICO,
        "gain": line.slope,
        "errors": errors,
        "conversions": len(conversions.times),
        "clamped_edges": clamped,
    }


def measure_sequence(data, vdd):
    conversions = find_conversions(data, vdd)
    line, linearity, errors = judge(conversions, against_line=True)
    return {
        "errors": errors,
        "conversions": len(conversions.times),
        "gain": line.slope,
        "linearity_pct": linearity,
        "extra_edges": conversions.extra_edges,
    }


def measure_wakeup(data, vdd, gain_min, gain_max):
    if not gain_min < gain_max:
        raise MeasureError(f"gain limits {gain_min} to {gain_max} are empty")
    enable = rising_edges(data, ENABLE, vdd)
    if len(enable) != 1:
        raise MeasureError(f"v(en) rises {len(enable)} times, exactly one enable is needed")
    enabled_at = float(enable[0])
    conversions = find_conversions(data, vdd)

    # Keep the conversions after enable
    after = conversions.times > enabled_at
    delta = conversions.delta[after]
    output = conversions.output[after]
    complete = conversions.complete[after]
    out_p = conversions.out_p[after]
    out_n = conversions.out_n[after]
    sign = np.sign(delta)
    if np.any(sign == 0):
        raise MeasureError("a conversion after enable has a zero input, so its sign is undefined")

    # Take the settled output of each sign
    settled = {}
    for polarity in (1, -1):
        index = np.nonzero(sign == polarity)[0]
        label = "positive" if polarity > 0 else "negative"
        if len(index) < SETTLED_COUNT:
            raise MeasureError(f"{len(index)} {label} conversions after enable, at least {SETTLED_COUNT} are needed")
        last = index[-SETTLED_COUNT:]
        if not np.all(complete[last]):
            raise MeasureError(f"one of the last {SETTLED_COUNT} {label} conversions lacks a clean output pair")
        settled[polarity] = float(np.median(output[last]))
    full_scale = settled[1]
    if full_scale == 0:
        raise MeasureError("the settled output at +20 ps is zero")
    reference = np.where(sign > 0, settled[1], settled[-1])
    progress(f"enable at {enabled_at / NANO:.3f} ns, {len(delta)} conversions after it, settled outputs "
             f"{settled[1] / PICO:.2f} ps and {settled[-1] / PICO:.2f} ps")

    # Find the first conversion from which every later one is good
    with np.errstate(invalid="ignore"):
        ratio = output / delta
        good = (complete & (ratio >= gain_min) & (ratio <= gain_max)
                & (np.abs(output - reference) <= LINE_TOLERANCE * abs(full_scale)))
    if not good[-1]:
        raise MeasureError("the last conversion is not good, so no conversion qualifies")
    bad = np.nonzero(~good)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    finished = max(out_p[first], out_n[first])
    return {
        "wakeup_ns": (finished - enabled_at) / NANO,
        "good_conversion": first,
    }


# Command line

FORMATS = {
    "gain": "{:.4f}",
    "linearity_pct": "{:.3f}",
    "offset_ps": "{:.4f}",
    "stage2_margin_ns": "{:.4f}",
    "stage2_recovery_pct": "{:.4f}",
    "wakeup_ns": "{:.4f}",
}


def supply(text):
    if text is None:
        text = os.environ.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        raise MeasureError("no supply: give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply {text!r} must be a positive number of volts")
    return vdd


def waveform_path(bench, given):
    if given is not None:
        return pathlib.Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no waveform file: give --file or set SIGNOFF_DIR")
    return pathlib.Path(folder) / f"{bench}.dat"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="transfer.py", description="Transfer figures from a TDA bench's wrdata file.")
    benches = parser.add_subparsers(dest="bench", required=True)
    for bench in ("sweep", "offset", "stage1_offset", "sequence", "wakeup"):
        sub = benches.add_parser(bench)
        sub.add_argument("--file", help=f"waveform file (default $SIGNOFF_DIR/{bench}.dat)")
        sub.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
        if bench == "wakeup":
            sub.add_argument("--gain-min", type=float, required=True)
            sub.add_argument("--gain-max", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        vdd = supply(args.vdd)
        data = read_wrdata(waveform_path(args.bench, args.file))
        for name in INPUTS + ((*STAGE2, STAGE1_CLAMP) if args.bench == "stage1_offset" else OUTPUTS):
            column(data, name)
        if args.bench in ("sweep", "offset"):
            figures = measure_sweep(data, vdd)
        elif args.bench == "stage1_offset":
            figures = measure_stage1_offset(data, vdd)
        elif args.bench == "sequence":
            figures = measure_sequence(data, vdd)
        else:
            figures = measure_wakeup(data, vdd, args.gain_min, args.gain_max)
    except MeasureError as error:
        print(f"transfer: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {FORMATS.get(name, '{}').format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
