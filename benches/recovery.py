#!/usr/bin/env python3
# Stage-2 recovery bench

import dataclasses
import os
import pathlib
import sys

import numpy as np

import transfer
import waveform

PICO = 1e-12
NANO = 1e-9

# Probes
IN_P = "v(in_p)"
IN_N = "v(in_n)"
OUT_P = "v(out_p)"
OUT_N = "v(out_n)"
STAGE2_P = "v(s2p)"
STAGE2_N = "v(s2n)"
LATCH_A = ("v(xs2.qa)", "v(xs2.qba)")
LATCH_B = ("v(xs2.qb)", "v(xs2.qbb)")
LATCH_A_INPUTS = ("v(xs2.sa)", "v(xs2.ra)")
LATCH_B_INPUTS = ("v(xs2.sb)", "v(xs2.rb)")
TRIAL_PROBES = (IN_P, IN_N) + LATCH_B + LATCH_B_INPUTS
JUDGED_PROBES = (IN_P, IN_N, STAGE2_P, STAGE2_N, OUT_P, OUT_N) + LATCH_A + LATCH_B + LATCH_A_INPUTS + LATCH_B_INPUTS
LATCHES = {"metastable_b": (LATCH_B, LATCH_B_INPUTS), "metastable_a": (LATCH_A, LATCH_A_INPUTS)}

# Stimulus
SOURCE_RESISTANCE = 200
EDGE = 50e-12
PERIOD = 4e-9
HIGH_TIME = 2.5e-9
FIRST_EDGE = 1.5e-9
CLAMP_RELEASE = 0.5e-9
OUTPUT_LOAD = "20f"
STEP = 5e-12
# The judged run ends this long after its last input edge, once the outputs have fallen
# again at ss_hot (5.3 ns after the edge in the sweep)
TAIL = 6.5e-9

# Search
WARM_UP = 0.0
# A trial reads latch B just before its inputs fall, where its sign is most developed
TRIAL_LENGTH = 1.25 * PERIOD
READ_BEFORE_FALL = 20e-12
INPUT_TOLERANCE = 0.5e-12
SCAN_START = 20e-12
SCAN_STEP = 10e-12
SCAN_COUNT = 15

# Twelve steps leave the point within 1.2 fs of the flip. With ten (4.9 fs), the stage sized for the
# offset at the slow corners left latch B 0.58 V apart at the next input edge at ff_cold, the fastest
# corner, in the judged run, past UNDECIDED; on the stage before, 10 fs off the point had kept OUT_N
# back until 4.5 ns after the trial's input edge there, and every tenfold step closer added 0.85 ns.
BISECTION_STEPS = 12

# Judged run
REFERENCE = "reference"
REFERENCES = (20e-12, -20e-12, 0.0)
EVENTS = ("metastable_b", "metastable_a", "lone_p", "lone_n")
FOLLOWERS = (20e-12, -20e-12, 0.0)
JUDGED_POSITIONS = (2, 3)
EDGE_TOLERANCE = 0.2e-9
UNDECIDED = 0.25

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = pathlib.Path(PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SPICEINIT = waveform.SPICEINIT


class RecoveryError(Exception):
    pass


def progress(message):
    print(f"recovery: {message}", file=sys.stderr, flush=True)


# Stimulus

@dataclasses.dataclass(frozen=True)
class Conversion:
    delta: float
    pulse_p: bool = True
    pulse_n: bool = True


def pwl(vdd, rises):
    """Return-to-zero pulses, one for each rising edge given; None leaves that period low."""
    points = [(0.0, 0.0)]
    for rise in rises:
        if rise is None:
            continue
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (rise + HIGH_TIME - EDGE / 2, vdd), (rise + HIGH_TIME + EDGE / 2, 0.0)]
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in points)


def edge_times(conversions):
    """Nominal rising edges of IN_P and IN_N, half the input on either side of each period's start."""
    rises_p, rises_n = [], []
    for k, conversion in enumerate(conversions):
        start = FIRST_EDGE + k * PERIOD
        rises_p.append(start - conversion.delta / 2 if conversion.pulse_p else None)
        rises_n.append(start + conversion.delta / 2 if conversion.pulse_n else None)
    return rises_p, rises_n


def deck(title, header, netlist, vdd, conversions, stop, probes, output):
    rises_p, rises_n = edge_times(conversions)
    saved = " ".join(probes)
    return f"""{title}
.include {header}
.include {netlist}
.include {CELLS}

* supplies: the output load buffers have their own
vdd vdd 0 {vdd:.6g}
vload vload 0 {vdd:.6g}
vsleep sleep 0 0

* clamps released before the first input edge, as the sequencer does, so the holds start cleared
vclamp clamp 0 pwl(0 0 {CLAMP_RELEASE:.6e} 0 {CLAMP_RELEASE + EDGE:.6e} {vdd:.6g})

* inputs through the source resistance
vsrcp srcp 0 pwl({pwl(vdd, rises_p)})
vsrcn srcn 0 pwl({pwl(vdd, rises_n)})
rsrcp srcp in_p {SOURCE_RESISTANCE}
rsrcn srcn in_n {SOURCE_RESISTANCE}

* both stages as the top level connects them
xs1 in_p in_n s2p s2n sleep clamp vdd 0 tda_stage1
xs2 s2p s2n out_p out_n sleep clamp vdd 0 tda_stage2

* output clamps of the top level, held off
xclampp out_p 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclampn out_n 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loads: a buf_4 input and 20 fF on each output
xloadp out_p 0 0 vload vload loadp sky130_fd_sc_hd__buf_4
xloadn out_n 0 0 vload vload loadn sky130_fd_sc_hd__buf_4
cloadp out_p 0 {OUTPUT_LOAD}
cloadn out_n 0 {OUTPUT_LOAD}

.options klu

.control
save {saved}
tran {STEP / PICO:g}p {stop / NANO:.6f}n 0 {STEP / PICO:g}p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {output} {saved}
rusage tranpoints totalcputime
.endc
.end
"""


# Runs

def simulate(folder, name, text):
    return waveform.simulate(folder, name, text, RecoveryError)


def read_table(path, columns):
    return waveform.read(path, RecoveryError, "time", columns)


# Search

def find_bracket(decide, start, step, count):
    """Step away from start until the decision flips; return the last point before and the first after."""
    side = decide(start)
    before = start
    for k in range(1, count + 1):
        after = start + k * step
        if decide(after) != side:
            return before, after
        before = after
    raise RecoveryError(f"the decision never flips from {start / PICO:.1f} ps to {before / PICO:.1f} ps "
                        f"in steps of {step / PICO:.1f} ps")


def bisect(decide, first, second, steps):
    """Halve a bracket whose ends decide opposite ways; return its final midpoint and width."""
    if steps < 1:
        raise RecoveryError(f"{steps} bisection steps")
    first_side, second_side = decide(first), decide(second)
    if first_side == second_side:
        raise RecoveryError(f"both ends of the bracket {first / PICO:.3f} ps and {second / PICO:.3f} ps "
                            f"decide the same way ({first_side:+d})")
    for _ in range(steps):
        middle = (first + second) / 2
        if decide(middle) == first_side:
            first = middle
        else:
            second = middle
    return (first + second) / 2, abs(second - first)


class Trials:
    """Latch B's decision against the input of the trial conversion, one ngspice run each."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.decisions = {}
        self.count = 0

    def __call__(self, delta):
        if delta not in self.decisions:
            self.decisions[delta] = self.run(delta)
        return self.decisions[delta]

    def run(self, delta):
        name = f"trial{self.count:02d}"
        self.count += 1
        conversions = [Conversion(WARM_UP), Conversion(delta)]
        start = FIRST_EDGE + PERIOD
        text = deck(f"Recovery trial at {delta / PICO:.6f} ps", self.header, self.netlist, self.vdd,
                    conversions, start + TRIAL_LENGTH, TRIAL_PROBES, f"{name}.dat")
        simulate(self.folder, name, text)
        data = read_table(self.folder / f"{name}.dat", TRIAL_PROBES)
        side, difference, at = trial_decision(data, self.vdd, delta, start)
        progress(f"{name}: input {delta / PICO:10.5f} ps, qb - qbb {difference * 1e3:+9.3f} mV at "
                 f"{at / NANO:.3f} ns, before latch B's inputs fall")
        return side


def trial_decision(data, vdd, delta, start):
    """Sign of qb - qbb just before latch B's inputs fall in the trial conversion, and that instant.

    Stage 2 holds its inputs, so the previous conversion's latch inputs may still be high at
    the trial's input edge; the window is the first in which both rise after that edge."""
    time = data["time"]

    # Check the inputs of the trial conversion
    edges_p = waveform.crossings(time, data[IN_P], vdd / 2, rising=True)
    edges_n = waveform.crossings(time, data[IN_N], vdd / 2, rising=True)
    if len(edges_p) != 2 or len(edges_n) != 2:
        raise RecoveryError(f"{len(edges_p)} and {len(edges_n)} rising input edges, two each expected")
    measured = edges_n[1] - edges_p[1]
    if abs(measured - delta) > INPUT_TOLERANCE:
        raise RecoveryError(f"trial input measures {measured / PICO:.4f} ps at the pins, "
                            f"{delta / PICO:.4f} ps was driven")

    # The latch resets once its inputs fall, so its sign is read before that
    rises = []
    for name in LATCH_B_INPUTS:
        edges = waveform.crossings(time, data[name], vdd / 2, rising=True)
        edges = edges[edges > start]
        if not len(edges):
            raise RecoveryError(f"{name} never rises after the trial's input edge at {start / NANO:.3f} ns, "
                                "so latch B is never deciding in the trial")
        rises.append(edges[0])
    opened = max(rises)
    # near the metastable input the latch may still be deciding when the trial ends; it is read there
    falls = [time[-1] + READ_BEFORE_FALL - STEP]
    for name in LATCH_B_INPUTS:
        edges = waveform.crossings(time, data[name], vdd / 2, rising=False)
        edges = edges[edges > opened]
        if len(edges):
            falls.append(edges[0])
    at = min(falls) - READ_BEFORE_FALL
    if at <= opened:
        raise RecoveryError(f"latch B's inputs are both high only from {opened / NANO:.4f} to "
                            f"{min(falls) / NANO:.4f} ns, too short to read")
    difference = float(np.interp(at, time, data[LATCH_B[0]] - data[LATCH_B[1]]))
    if difference == 0:
        raise RecoveryError(f"qb and qbb are equal at {at / NANO:.3f} ns, so the trial has no sign")
    return (1 if difference > 0 else -1), difference, at


# Judged run

@dataclasses.dataclass(frozen=True)
class Slot:
    conversion: Conversion
    event: str
    position: int


def schedule(point):
    """Reference conversions, then each event followed by its in-range conversions."""
    events = {
        "metastable_b": Conversion(point),
        "metastable_a": Conversion(-point),
        "lone_p": Conversion(0.0, pulse_n=False),
        "lone_n": Conversion(0.0, pulse_p=False),
    }
    slots = [Slot(Conversion(delta), REFERENCE, 0) for delta in REFERENCES]
    for event in EVENTS:
        slots.append(Slot(events[event], event, 0))
        slots += [Slot(Conversion(delta), event, k) for k, delta in enumerate(FOLLOWERS, start=1)]
    return slots


def stop_time(slots):
    return FIRST_EDGE + (len(slots) - 1) * PERIOD + TAIL


def match_edges(measured, scheduled, name):
    """Pair measured rising edges with the scheduled ones, None where a period has no pulse."""
    wanted = [(k, rise) for k, rise in enumerate(scheduled) if rise is not None]
    if len(measured) != len(wanted):
        raise RecoveryError(f"{len(measured)} rising edges of {name}, {len(wanted)} scheduled")
    found = [None] * len(scheduled)
    for edge, (k, rise) in zip(measured, wanted):
        if abs(edge - rise) > EDGE_TOLERANCE:
            raise RecoveryError(f"{name} rises at {edge / NANO:.4f} ns, scheduled at {rise / NANO:.4f} ns")
        found[k] = float(edge)
    return found


@dataclasses.dataclass
class Verdict:
    slot: Slot
    delta: float
    output: float
    missing: bool
    extra: bool
    wrong_sign: bool = False
    off_reference: bool = False

    @property
    def error(self):
        return self.missing or self.extra or self.wrong_sign or self.off_reference


def judge_run(data, vdd, slots):
    """Judge every conversion of the run; return the figures and one verdict a conversion."""
    for name in JUDGED_PROBES:
        if name not in data:
            raise RecoveryError(f"missing column {name}")
    time = data["time"]
    if time[-1] < stop_time(slots) - STEP:
        raise RecoveryError(f"the run ends at {time[-1] / NANO:.3f} ns, before the end of its tail "
                            f"at {stop_time(slots) / NANO:.3f} ns")

    # Find the input edges of every period
    rises_p, rises_n = edge_times([slot.conversion for slot in slots])
    edges_p = match_edges(transfer.rising_edges(data, IN_P, vdd), rises_p, IN_P)
    edges_n = match_edges(transfer.rising_edges(data, IN_N, vdd), rises_n, IN_N)
    times, deltas = [], []
    for edge_p, edge_n in zip(edges_p, edges_n):
        present = [edge for edge in (edge_p, edge_n) if edge is not None]
        times.append(float(np.mean(present)))
        deltas.append(edge_n - edge_p if len(present) == 2 else np.nan)
    times = np.array(times)

    # Assign the output edges to conversions with one latency for the run
    outputs = [transfer.rising_edges(data, name, vdd) for name in (OUT_P, OUT_N)]
    assignment = transfer.assign_edges(times, PERIOD, outputs)
    counts = assignment.counts
    verdicts = []
    for k, slot in enumerate(slots):
        out_p, out_n = assignment.edges[0][k], assignment.edges[1][k]
        verdicts.append(Verdict(slot, deltas[k], out_n - out_p,
                                missing=bool(counts[0][k] == 0 or counts[1][k] == 0),
                                extra=bool(counts[0][k] > 1 or counts[1][k] > 1)))
    stray = sum(assignment.outside)

    # Fit the line through the reference conversions
    references = {}
    for verdict in verdicts:
        if verdict.slot.event == REFERENCE:
            if verdict.missing or verdict.extra:
                raise RecoveryError(f"reference conversion at {verdict.slot.conversion.delta / PICO:+.0f} ps "
                                    "lacks a clean pair of output edges, so nothing can be judged against it")
            references[verdict.slot.conversion.delta] = verdict
    line = transfer.fit_line(np.array([v.delta for v in references.values()]),
                             np.array([v.output for v in references.values()]))
    full_scale = references[transfer.FULL_SCALE_INPUT].output
    if not full_scale > 0:
        raise RecoveryError(f"the reference output at +20 ps is {full_scale / PICO:.2f} ps, not positive")

    # Judge sign and distance from the reference of the same input
    for verdict in verdicts:
        if verdict.slot.event == REFERENCE or verdict.slot.position == 0 or verdict.missing or verdict.extra:
            continue
        distance = verdict.delta - line.zero
        if abs(distance) >= transfer.SIGN_DEADBAND and np.sign(verdict.output) != np.sign(distance):
            verdict.wrong_sign = True
        reference = references[verdict.slot.conversion.delta].output
        if abs(verdict.output - reference) > transfer.LINE_TOLERANCE * full_scale:
            verdict.off_reference = True

    # An output still high after the tail is stuck
    stuck = [name for name in (OUT_P, OUT_N) if data[name][-1] > vdd / 2]

    report(verdicts, assignment.latency, line, full_scale, stray, stuck)
    judged = [v for v in verdicts if v.slot.event != REFERENCE and v.slot.position in JUDGED_POSITIONS]
    figures = {"errors": sum(v.error for v in judged) + len(stuck)}
    for event in EVENTS:
        followers = [v for v in verdicts if v.slot.event == event and v.slot.position > 0]
        figures[f"lost_{event}"] = sum(v.error for v in followers)
    figures["stray_edges"] = stray
    figures["stuck_outputs"] = len(stuck)
    figures["full_scale_ps"] = full_scale / PICO
    return figures, verdicts


def describe(slot):
    conversion = slot.conversion
    if not conversion.pulse_n:
        return "lone IN_P"
    if not conversion.pulse_p:
        return "lone IN_N"
    return f"{conversion.delta / PICO:+.4f} ps"


def report(verdicts, latency, line, full_scale, stray, stuck):
    progress(f"output latency {latency / NANO:.3f} ns, line through the references: gain {line.slope:.3f}, "
             f"zero at {line.zero / PICO:.3f} ps, full scale {full_scale / PICO:.2f} ps")
    for k, verdict in enumerate(verdicts):
        slot = verdict.slot
        if slot.event == REFERENCE:
            role = "reference"
        elif slot.position == 0:
            role = f"{slot.event}"
        else:
            role = f"{slot.event} +{slot.position}"
        faults = [name for name in ("missing", "extra", "wrong_sign", "off_reference") if getattr(verdict, name)]
        if slot.event == REFERENCE or slot.position == 0:
            verdict_text = "not judged" + (f" ({', '.join(faults)})" if faults else "")
        elif slot.position not in JUDGED_POSITIONS:
            verdict_text = "lost, not judged" if verdict.error else "ok, not judged"
        else:
            verdict_text = ("error: " + ", ".join(faults)) if faults else "ok"
        output = f"{verdict.output / PICO:9.2f} ps" if np.isfinite(verdict.output) else "     none   "
        progress(f"conversion {k:2d} {role:<18} input {describe(slot):>12}, output {output}, {verdict_text}")
    if stray:
        progress(f"{stray} output edges belong to no conversion")
    for name in stuck:
        progress(f"{name} is still high at the end of the tail")


def latch_reading(data, vdd, slots, event):
    """How far apart an event's latch gets before the next input edge, or before its own inputs fall."""
    nodes, inputs = LATCHES[event]
    k = next(k for k, slot in enumerate(slots) if slot.event == event and slot.position == 0)
    start = FIRST_EDGE + k * PERIOD
    stop = start + PERIOD
    time = data["time"]

    # Take the window from the later latch input edge
    rises, falls = [], []
    for name in inputs:
        edges = waveform.crossings(time, data[name], vdd / 2, rising=True)
        edges = edges[(edges > start) & (edges < stop)]
        if not len(edges):
            raise RecoveryError(f"{name} never rises in the {event} conversion")
        rises.append(edges[0])
        later = waveform.crossings(time, data[name], vdd / 2, rising=False)
        falls += list(later[later > edges[0]])
    begin = max(rises)
    end = min([stop] + falls)
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise RecoveryError(f"the latch inputs of the {event} conversion fall as soon as they rise")
    apart = float(np.max(np.abs(data[nodes[0]][window] - data[nodes[1]][window])))
    levels = [float(np.interp(end, time, data[name])) for name in nodes]
    progress(f"{event}: {nodes[0]} and {nodes[1]} from {(begin - start) / NANO:.3f} ns to "
             f"{(end - start) / NANO:.3f} ns after the event's input edge: at most {apart:.4f} V apart, "
             f"{levels[0]:.3f} V and {levels[1]:.3f} V at the end")
    return apart


def measure_judged(data, vdd, slots):
    """Figures of the judged run, which fails unless latch B was left undecided."""
    figures, _ = judge_run(data, vdd, slots)

    # Read latch A, whose point is the mirror of latch B's only as far as the stage is symmetric
    try:
        latch_reading(data, vdd, slots, "metastable_a")
    except RecoveryError as error:
        progress(f"metastable_a: latch A not read, {error}")

    # Check that the judged run really left latch B undecided
    apart = latch_reading(data, vdd, slots, "metastable_b")
    if apart >= UNDECIDED * vdd:
        raise RecoveryError(f"latch B decided in the judged run ({apart:.3f} V apart), so the point found in the "
                            "trials does not hold after the reference conversions")
    return figures


# Command

def environment():
    found = waveform.signoff_environment(RecoveryError)
    if not CELLS.is_file():
        raise RecoveryError(f"standard cells {CELLS}: no such file")
    return found


def run():
    folder, vdd, header, netlist = environment()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    progress(f"corner {corner}, {vdd} V, transistor netlist {netlist}, run folder {folder}")

    # Bracket the input that leaves latch B metastable
    # Past stage 1's own offset delay the decision flips back, at about 55 ps at ff_cold, below the
    # point at ss_cold (78 ps; schematic, 10 ps steps), so no one bracket holds the point at every
    # corner. The bracket is found by stepping up from full scale instead.
    trials = Trials(folder, header, netlist, vdd)
    if trials(SCAN_START) > 0:
        raise RecoveryError(f"latch B decides qb high at {SCAN_START / PICO:+.0f} ps, where an in-range input "
                            "must set qb low, so its probes or the stage's inputs are swapped")
    low, high = find_bracket(trials, SCAN_START, SCAN_STEP, SCAN_COUNT)
    progress(f"bracket {low / PICO:.1f} ps to {high / PICO:.1f} ps")

    # Bisect it
    point, width = bisect(trials, low, high, BISECTION_STEPS)
    progress(f"latch B metastable at {point / PICO:.5f} ps after {BISECTION_STEPS} steps, "
             f"bracket {width / PICO:.5f} ps wide, {trials.count} trial runs")

    # Drive the events and judge their followers
    slots = schedule(point)
    text = deck("Recovery from out-of-range inputs", header, netlist, vdd, [slot.conversion for slot in slots],
                stop_time(slots), JUDGED_PROBES, "judged.dat")
    progress(f"judged run: {len(slots)} conversions and {TAIL / NANO:.1f} ns of tail")
    simulate(folder, "judged", text)
    data = read_table(folder / "judged.dat", JUDGED_PROBES)
    figures = measure_judged(data, vdd, slots)
    return {"metastable_ps": point / PICO, "resolution_ps": width / PICO, "trials": trials.count, **figures}


FORMATS = {"metastable_ps": "{:.5f}", "resolution_ps": "{:.5f}", "full_scale_ps": "{:.2f}"}


def main():
    try:
        figures = run()
    except RecoveryError as error:
        print(f"recovery: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {FORMATS.get(name, '{}').format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
