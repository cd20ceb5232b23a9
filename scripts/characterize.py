#!/usr/bin/env python3
"""TDA stage characterisation"""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import corners  # noqa: E402
import waveform  # noqa: E402

ROOT = corners.ROOT
IP = ROOT / "ip"
CELLS = (pathlib.Path(corners.PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
         / "spice" / "sky130_fd_sc_hd.spice")
CORNERS = tuple(name for name in corners.corners() if name not in corners.CROSSINGS)

PICO = 1e-12
NANO = 1e-9

# Stimulus (s)
FIRST_EDGE = 2e-9
CLAMP_RELEASE = 1e-9
PERIOD = 4e-9
HIGH = 2.5e-9
EDGE = 50e-12
SOURCE_OHMS = 200
LOAD_CAP = "20f"

# Input sweep at IN (ps). The warm-up and tail conversions are not measured.
# The tail gives the last measured conversion a next input edge for the
# recovery check.
WARM_UP = 0.0
SWEEP_ORDER = (0.0, 20.0, -20.0, 5.0, -15.0, 15.0, -5.0, 10.0, -10.0)
TAIL = 0.0
FULL_SCALE = 20.0

TRACKING = (-0.15, 0.25)
RECOVERY_LIMIT = 0.005
EDGE_START = 0.02
STEP_AGREEMENT = 0.01


class MeasureError(Exception):
    pass


def progress(message):
    print(f"characterize: {message}", file=sys.stderr, flush=True)


# Probes of each stage

@dataclasses.dataclass(frozen=True)
class Latch:
    set: str
    reset: str
    q: str
    qb: str
    xor: str


@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    inputs: tuple
    held: tuple
    outputs: tuple
    latches: tuple
    fall_nodes: tuple
    supply: str


def fall_nodes(prefix):
    return tuple(f"v({prefix}.xdelay.fall_{path})" for path in ("sp", "lp", "sn", "ln"))


# Stage 2's own input edges are its hold outputs
STAGE1 = Stage(
    "stage1",
    inputs=("v(in_p)", "v(in_n)"),
    held=("v(in_p)", "v(in_n)"),
    outputs=("v(s2p)", "v(s2n)"),
    # stage 1 is drawn in halves; the first half of each input stands for both
    latches=(Latch("v(xs1.xa1.set)", "v(xs1.xa1.reset)", "v(xs1.qa)", "v(xs1.qba)", "v(s2p)"),
             Latch("v(xs1.xb1.set)", "v(xs1.xb1.reset)", "v(xs1.qb)", "v(xs1.qbb)", "v(s2n)")),
    fall_nodes=("v(xs1.xa1.fall_s)", "v(xs1.xa1.fall_l)", "v(xs1.xb1.fall_s)", "v(xs1.xb1.fall_l)"),
    supply="v(xs1.vddv)",
)
STAGE2 = Stage(
    "stage2",
    inputs=("v(s2p)", "v(s2n)"),
    held=("v(xs2.hp)", "v(xs2.hn)"),
    outputs=("v(out_p)", "v(out_n)"),
    latches=(Latch("v(xs2.sa)", "v(xs2.ra)", "v(xs2.qa)", "v(xs2.qba)", "v(out_p)"),
             Latch("v(xs2.sb)", "v(xs2.rb)", "v(xs2.qb)", "v(xs2.qbb)", "v(out_n)")),
    fall_nodes=fall_nodes("xs2"),
    supply="v(xs2.vddv)",
)
STAGES = (STAGE1, STAGE2)


def probe_names():
    names = []
    for stage in STAGES:
        names += list(stage.inputs + stage.held + stage.outputs + stage.fall_nodes) + [stage.supply]
        for latch in stage.latches:
            names += [latch.set, latch.reset, latch.q, latch.qb, latch.xor]
    return list(dict.fromkeys(names))


# Deck

def conversions():
    return (WARM_UP,) + SWEEP_ORDER + (TAIL,)


def pulse_points(shifts_ps):
    points = ["0 0"]
    for index, shift in enumerate(shifts_ps):
        rise = FIRST_EDGE + index * PERIOD + shift * PICO
        fall = rise + HIGH
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return " ".join(points)


def stop_time():
    return FIRST_EDGE + len(conversions()) * PERIOD


def deck(corner, step_ps):
    names = probe_names()
    saved = " ".join(name[2:-1] for name in names)
    return f"""* TDA stage characterisation at {corner}
{corners.header(corner)}
.include {IP / "tda_stage1.sp"}
.include {IP / "tda_stage2.sp"}
.include {CELLS}

* supplies: the output load buffers have their own
vdd vdd 0 {{vdd}}
vload vload 0 {{vdd}}

* inputs through the source impedance
vinp in_p_source 0 pwl({pulse_points([0.0] * len(conversions()))})
rinp in_p_source in_p {SOURCE_OHMS}
vinn in_n_source 0 pwl({pulse_points(conversions())})
rinn in_n_source in_n {SOURCE_OHMS}

* stages awake, clamps released before the warm-up conversion as the sequencer does
vclamp clamp 0 pwl(0 0 {CLAMP_RELEASE:.6e} 0 {CLAMP_RELEASE + EDGE:.6e} {{vdd}})
xs1 in_p in_n s2p s2n 0 clamp vdd 0 tda_stage1
xs2 s2p s2n out_p out_n 0 clamp vdd 0 tda_stage2

* output clamps of the top level, held off
xclampp out_p 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclampn out_n 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loads: a buf_4 input and 20 fF on each output
xloadp out_p 0 0 vload vload loadp sky130_fd_sc_hd__buf_4
xloadn out_n 0 0 vload vload loadn sky130_fd_sc_hd__buf_4
cloadp out_p 0 {LOAD_CAP}
cloadn out_n 0 {LOAD_CAP}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {saved}
tran {step_ps:g}p {stop_time():.6e}
wrdata waves.dat {" ".join(names)}
.endc
.end
"""


# Waveforms

def read_waves(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    # Keep the first of repeated time stamps: at a PWL corner the steps can be shorter than the printed digits
    return waveform.read(path, MeasureError, columns=names, merge_repeats=True)


crossings = waveform.crossings


class Edges:
    """VDD/2 crossings of every probe, looked up by window."""

    def __init__(self, waves, vdd):
        self.waves = waves
        self.vdd = vdd
        self.time = waves["time"]
        self.rising = {}
        self.falling = {}

    def _get(self, table, name, rising):
        if name not in table:
            if name not in self.waves:
                raise MeasureError(f"missing column {name}")
            table[name] = crossings(self.time, self.waves[name], self.vdd / 2, rising)
        return table[name]

    def rise(self, name):
        return self._get(self.rising, name, True)

    def fall(self, name):
        return self._get(self.falling, name, False)

    def one_rise(self, name, start, stop, label):
        edges = self.rise(name)
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{label}: {len(inside)} rising edges of {name} between "
                               f"{start / NANO:.3f} and {stop / NANO:.3f} ns, one expected")
        return float(inside[0])

    def next_fall(self, name, after, label):
        edges = self.fall(name)
        later = edges[edges > after]
        if not len(later):
            raise MeasureError(f"{label}: {name} never falls after {after / NANO:.3f} ns")
        return float(later[0])

    def next_rise(self, name, after, level, label):
        """First crossing of a level by a rising node after an instant."""
        if name not in self.waves:
            raise MeasureError(f"missing column {name}")
        edges = crossings(self.time, self.waves[name], level, True)
        later = edges[edges > after]
        if not len(later):
            raise MeasureError(f"{label}: {name} never rises through {level:.3f} V after {after / NANO:.3f} ns")
        return float(later[0])

    def deviation(self, names, supply, at):
        """Largest share by which any named node differs from the supply at one instant."""
        reference = float(np.interp(at, self.time, self.waves[supply]))
        worst = max(abs(float(np.interp(at, self.time, self.waves[name])) / reference - 1) for name in names)
        return worst

    def settled(self, names, supply, after, before, limit):
        """Last instant before a deadline at which a node was still outside the limit, or after."""
        inside = (self.time > after) & (self.time < before)
        if not np.any(inside):
            return after
        reference = self.waves[supply][inside]
        spread = np.max([np.abs(self.waves[name][inside] / reference - 1) for name in names], axis=0)
        outside = np.nonzero(spread > limit)[0]
        return float(self.time[inside][outside[-1]]) if len(outside) else after


# Measurement

@dataclasses.dataclass
class StageFigures:
    t_off: float
    tau: float
    tau_rms: float
    gain: float
    decision: dict
    margin: dict
    recovery: float
    recovery_margin: float
    delta: np.ndarray
    t_out: np.ndarray

    @property
    def ratio(self):
        return 2 * self.tau / self.t_off


def measure_stage(edges, stage, windows, shifts, vdd, label):
    """Figures of one stage from its edges in each conversion window."""
    measured = range(1, len(shifts) - 1)
    deltas, outs, input_difference, output_difference = [], [], [], []
    decision, margin = {}, {}
    recovery, recovery_margin = [], []
    zero = []
    nodes = [node for latch in stage.latches for node in (latch.q, latch.qb)] + list(stage.fall_nodes)

    for k in measured:
        start, stop = windows[k], windows[k + 1]
        where = f"{label}, conversion {k} ({shifts[k]:+g} ps)"
        p, n = (edges.one_rise(name, start, stop, where) for name in stage.inputs)
        out_p, out_n = (edges.one_rise(name, start, stop, where) for name in stage.outputs)
        input_difference.append(n - p)
        output_difference.append(out_n - out_p)

        # Time each latch from its later input
        xors = []
        pair = []
        for latch in stage.latches:
            s = edges.one_rise(latch.set, start, stop, where)
            r = edges.one_rise(latch.reset, start, stop, where)
            x = edges.one_rise(latch.xor, start, stop, where)
            if r <= s:
                raise MeasureError(f"{where}: R of {latch.set[2:-1]}'s latch rises {(s - r) / PICO:.1f} ps "
                                   "before S, so the offset delay is used up")
            if x <= r:
                raise MeasureError(f"{where}: {latch.xor} rises before R")
            deltas.append(r - s)
            outs.append(x - r)
            pair.append(r - s)
            xors.append(x)
        if shifts[k] == 0:
            zero.append(float(np.mean(pair)))

        # Time the decision from the stage's own input edge to the later output, and on
        # to the fall of those inputs (the input pulse for stage 1, the hold release for stage 2)
        held = [edges.one_rise(name, start, stop, where) for name in stage.held]
        instant = max(xors)
        first_fall = min(edges.next_fall(name, rise, where) for name, rise in zip(stage.held, held))
        if shifts[k] in (FULL_SCALE, -FULL_SCALE):
            decision[shifts[k]] = instant - min(held)
            margin[shifts[k]] = first_fall - instant

        # Judge the recovery just before the next conversion starts to move the stage
        following = f"{label}, conversion {k + 1}"
        level = EDGE_START * vdd
        next_edge = min(edges.next_rise(name, stop - 0.2 * NANO, level, following) for name in stage.inputs)
        deviation = edges.deviation(nodes, stage.supply, next_edge)
        recovery.append(deviation)
        if deviation <= RECOVERY_LIMIT:
            recovery_margin.append(next_edge - edges.settled(nodes, stage.supply, instant, next_edge, RECOVERY_LIMIT))
        else:
            recovery_margin.append(math.nan)

    if len(zero) != 1:
        raise MeasureError(f"{label}: {len(zero)} conversions at 0 ps, one expected")
    if set(decision) != {FULL_SCALE, -FULL_SCALE}:
        raise MeasureError(f"{label}: no conversion at +-{FULL_SCALE:g} ps")

    # Fit tau over both latches and the gain over the sweep
    deltas, outs = np.array(deltas), np.array(outs)
    slope, intercept = np.polyfit(np.log(deltas / PICO), outs, 1)
    rms = float(np.sqrt(np.mean((outs - (slope * np.log(deltas / PICO) + intercept)) ** 2)))
    gain = float(np.polyfit(np.array(input_difference) / PICO, np.array(output_difference) / PICO, 1)[0])
    return StageFigures(t_off=zero[0], tau=float(-slope), tau_rms=rms, gain=gain, decision=decision,
                        margin=margin, recovery=float(max(recovery)), recovery_margin=float(min(recovery_margin)) if not np.any(np.isnan(recovery_margin)) else math.nan,
                        delta=deltas, t_out=outs)


def measure(waves, vdd, shifts):
    """Figures of both stages from one run of the whole conversion sequence."""
    edges = Edges(waves, vdd)
    count = len(shifts)
    end = float(waves["time"][-1])

    # Open each stage-1 window at the earlier IN edge
    rises = [edges.rise(name) for name in STAGE1.inputs]
    if any(len(found) != count for found in rises):
        found = ", ".join(f"{len(times)} rising edges of {name}" for name, times in zip(STAGE1.inputs, rises))
        raise MeasureError(f"stage1: {found}, {count} conversions expected")
    starts = np.minimum(rises[0], rises[1])
    windows1 = list(starts) + [end]
    first = measure_stage(edges, STAGE1, windows1, shifts, vdd, "stage1")

    # Open each stage-2 window at the earlier stage-1 output edge
    starts2 = []
    for k in range(count):
        where = f"stage1 output, conversion {k}"
        starts2.append(min(edges.one_rise(name, windows1[k], windows1[k + 1], where) for name in STAGE1.outputs))
    windows2 = starts2 + [end]
    second = measure_stage(edges, STAGE2, windows2, shifts, vdd, "stage2")
    return {"stage1": first, "stage2": second}


# Runs

def simulate(corner, step_ps, runs):
    folder = pathlib.Path(runs) / f"{corner}_{step_ps:g}ps"
    progress(f"{corner}: running ngspice with tran {step_ps:g}p in {folder}")
    corners.run(deck(corner, step_ps), folder, name="stages")
    waves = read_waves(folder / "waves.dat", probe_names())
    vdd = corners.corners()[corner]["vdd"]
    figures = measure(waves, vdd, conversions())
    progress(f"{corner}: measured {len(waves['time'])} samples")
    return figures


def run_corners(names, step_ps, runs, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, name, step_ps, runs) for name in names}
        return {name: future.result() for name, future in futures.items()}


# Report

COLUMNS = ("corner", "stage", "t_off_ps", "tau_ps", "tau_fit_rms_ps", "ratio", "ratio_change_pct", "tracking",
           "gain", "ratio_minus_one", "decision_pos_ns", "decision_neg_ns", "margin_pos_ns", "margin_neg_ns",
           "recovery_pct", "recovery_margin_ns", "run")


def rows(results, step_ps):
    table = []
    for corner, stages in results.items():
        for name, figures in stages.items():
            reference = results.get("tt", {}).get(name)
            change = figures.ratio / reference.ratio - 1 if reference else math.nan
            if corner == "tt":
                tracking = "reference"
            elif math.isnan(change):
                tracking = "not checked, tt not run"
            else:
                tracking = "ok" if TRACKING[0] <= change <= TRACKING[1] else "outside"
            table.append({
                "corner": corner,
                "stage": name,
                "t_off_ps": figures.t_off / PICO,
                "tau_ps": figures.tau / PICO,
                "tau_fit_rms_ps": figures.tau_rms / PICO,
                "ratio": figures.ratio,
                "ratio_change_pct": 100 * change,
                "tracking": tracking,
                "gain": figures.gain,
                "ratio_minus_one": figures.ratio - 1,
                "decision_pos_ns": figures.decision[FULL_SCALE] / NANO,
                "decision_neg_ns": figures.decision[-FULL_SCALE] / NANO,
                "margin_pos_ns": figures.margin[FULL_SCALE] / NANO,
                "margin_neg_ns": figures.margin[-FULL_SCALE] / NANO,
                "recovery_pct": 100 * figures.recovery,
                "recovery_margin_ns": figures.recovery_margin / NANO,
                "run": f"scripts/characterize.py, schematic, corner {corner}, tran {step_ps:g}p",
            })
    return table


def flags(table):
    found = []
    for row in table:
        where = f"{row['stage']} at {row['corner']}"
        if row["tracking"] == "outside":
            found.append(f"{where}: 2tau/T_off is {row['ratio_change_pct']:+.1f}% of its tt value, "
                         f"outside {100 * TRACKING[0]:+.0f}% to {100 * TRACKING[1]:+.0f}%")
        if row["tracking"].startswith("not checked"):
            found.append(f"{where}: corner tracking not checked, tt was not run")
        for sign in ("pos", "neg"):
            if row[f"margin_{sign}_ns"] < 0:
                found.append(f"{where}: inputs fall {-row[f'margin_{sign}_ns']:.3f} ns before the decision "
                             f"at {'+' if sign == 'pos' else '-'}{FULL_SCALE:g} ps")
        if row["stage"] == STAGE2.name and not row["recovery_pct"] <= 100 * RECOVERY_LIMIT:
            found.append(f"{where}: a latch or fall node is {row['recovery_pct']:.2f}% away from VDDV at the next "
                         f"input edge, more than {100 * RECOVERY_LIMIT:.1f}%")
    return found


def write_csv(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in table:
            writer.writerow({key: ("" if math.isnan(value) else f"{value:.4g}") if isinstance(value, float) else value
                             for key, value in row.items()})
    progress(f"wrote {path}")


def print_table(table):
    heads = ("corner", "stage", "T_off ps", "tau ps", "2tau/T_off", "vs tt", "G", "2tau/T_off-1",
             "dec +20 ns", "dec -20 ns", "fall +20", "fall -20", "rec %", "rec margin ns")
    keys = ("corner", "stage", "t_off_ps", "tau_ps", "ratio", "ratio_change_pct", "gain", "ratio_minus_one",
            "decision_pos_ns", "decision_neg_ns", "margin_pos_ns", "margin_neg_ns", "recovery_pct",
            "recovery_margin_ns")
    formats = (None, None, ".1f", ".1f", ".3f", "+.1f", ".3f", ".3f", ".3f", ".3f", ".3f", ".3f", ".3f", ".3f")
    lines = [heads]
    for row in table:
        cells = []
        for key, spec in zip(keys, formats):
            value = row[key]
            if spec is None:
                cells.append(str(value))
            elif isinstance(value, float) and math.isnan(value):
                cells.append("-")
            else:
                cells.append(format(value, spec) + ("%" if key == "ratio_change_pct" else ""))
        lines.append(cells)
    widths = [max(len(line[i]) for line in lines) for i in range(len(heads))]
    for line in lines:
        print("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))


def compare_steps(corner, runs, jobs, fine_ps):
    """Run one corner at the working step and a finer one and compare the figures."""
    coarse_ps = 5.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        coarse, fine = (future.result() for future in
                        [pool.submit(simulate, corner, step, runs) for step in (coarse_ps, fine_ps)])
    worst = 0.0
    for name in coarse:
        for figure in ("t_off", "tau", "gain"):
            a, b = getattr(coarse[name], figure), getattr(fine[name], figure)
            difference = a / b - 1
            worst = max(worst, abs(difference))
            print(f"{name} {figure}: {a:.5g} at {coarse_ps:g} ps, {b:.5g} at {fine_ps:g} ps, {100 * difference:+.2f}%")
        for sign in (FULL_SCALE, -FULL_SCALE):
            a, b = coarse[name].decision[sign], fine[name].decision[sign]
            difference = a / b - 1
            worst = max(worst, abs(difference))
            print(f"{name} decision at {sign:+g} ps: {a / NANO:.4f} ns at {coarse_ps:g} ps, "
                  f"{b / NANO:.4f} ns at {fine_ps:g} ps, {100 * difference:+.2f}%")
    verdict = "agree" if worst <= STEP_AGREEMENT else "DISAGREE"
    print(f"{corner}: steps {coarse_ps:g} ps and {fine_ps:g} ps {verdict}: largest difference {100 * worst:.2f}% "
          f"(limit {100 * STEP_AGREEMENT:.0f}%)")
    return 0 if worst <= STEP_AGREEMENT else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS + tuple(corners.CROSSINGS))
    parser.add_argument("--out", default=str(ROOT / "build" / "characterize"))
    parser.add_argument("--runs", help="folder for the ngspice runs (default OUT/runs)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step-check", type=float, metavar="PS",
                        help="compare tran 5p with this finer step at one corner (tt unless given) instead of characterising")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    runs = pathlib.Path(arguments.runs or out / "runs")

    if arguments.step_check:
        corner = (arguments.corner or ["tt"])[0]
        return compare_steps(corner, runs, arguments.jobs, arguments.step_check)

    names = arguments.corner or list(CORNERS)
    results = run_corners(names, 5.0, runs, arguments.jobs)
    table = rows(results, 5.0)
    write_csv(out / "blocks.csv", table)
    print_table(table)
    found = flags(table)
    for line in found:
        print(f"FLAG {line}")
    if not found:
        print("no flags")
    untracked = any(row["tracking"].startswith("not checked") for row in table)
    return 1 if untracked else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"characterize: error: {error}", file=sys.stderr)
        sys.exit(1)
