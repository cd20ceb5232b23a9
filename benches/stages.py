#!/usr/bin/env python3
# Stage figures from the block run

import dataclasses
import math
import os
import pathlib
import sys

import numpy as np

import waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import stimulus  # noqa: E402

DECK = ROOT / "benches" / "stages.sp"
CELLS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
         / "spice" / "sky130_fd_sc_hd.spice")
SPICEINIT = waveform.SPICEINIT

PICO = 1e-12
NANO = 1e-9
STAGES = tuple(stimulus.STAGE_PROBES)
FULL_SCALE = 20.0

# Inputs of the conversions; the warm-up and tail ones are not measured
INPUTS = (0.0,) + tuple(float(delta) for delta in stimulus.STAGES_ORDER) + (0.0,)
MEASURED = range(2, len(INPUTS))


class StageError(Exception):
    pass


def progress(message):
    print(f"stages: {message}", file=sys.stderr, flush=True)


@dataclasses.dataclass
class StageFigures:
    t_off: float
    tau: float
    tau_rms: float
    gain: float
    decision: dict
    margin: dict
    recovery: float
    delta: np.ndarray
    t_out: np.ndarray

    @property
    def ratio(self):
        return 2 * self.tau / self.t_off


def measure_names():
    """Names of every measure of the block run, in the order of the deck."""
    _, lines, _ = stimulus.stage_measures(len(INPUTS))
    return [line.split()[2] for line in lines]


# Run

def run(folder, header, netlists):
    """Run the block deck in a folder with the corner header text and the cell netlists, and read its measures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header)
    missing = [str(path) for path in list(netlists) + [CELLS] if not pathlib.Path(path).is_file()]
    if missing:
        raise StageError(f"no such netlist: {', '.join(missing)}")
    (folder / "cells.spice").write_text("".join(f".include {pathlib.Path(path).resolve()}\n"
                                                for path in list(netlists) + [CELLS]))
    progress(f"running {DECK.name} in {folder}")
    log = waveform.run_deck(folder, "stages", DECK, StageError)
    return waveform.read_measures(log, measure_names(), StageError)


# Measurement

def value(values, name):
    if name not in values:
        raise StageError(f"no measure {name}")
    return values[name]


def measure_stage(values, stage):
    """Figures of one stage from the edge times of its conversions."""
    # Measures give each edge after its conversion's nominal start, for their printed digits
    def edge(kind, k):
        return stimulus.stage_start(k) * NANO + value(values, f"{stage}_{kind}_{k}")

    held = "in" if stage == STAGES[0] else "held"
    count = len(INPUTS)
    starts = {k: min(edge("in_p", k), edge("in_n", k)) for k in range(1, count + 1)}
    deltas, outs, input_difference, output_difference = [], [], [], []
    decision, margin, recovery, zero = {}, {}, [], []

    for k in MEASURED:
        where = f"{stage}, conversion {k} ({INPUTS[k - 1]:+g} ps)"
        start, stop = starts[k], starts[k + 1]
        own = [f"{kind}_{side}" for kind in ("set", "reset", "out") for side in ("a", "b")]
        own += [f"release_{side}" for side in ("p", "n")]
        if held == "held":
            own += [f"held_{side}" for side in ("p", "n")]
        for name in own:
            if not start <= edge(name, k) < stop:
                raise StageError(f"{where}: {name} at {edge(name, k) / NANO:.4f} ns lies outside "
                                 f"{start / NANO:.4f} to {stop / NANO:.4f} ns, so an edge is missing or extra")

        # Time each latch from its later input
        pair = []
        for side in ("a", "b"):
            set_edge, reset_edge, out_edge = (edge(f"{kind}_{side}", k) for kind in ("set", "reset", "out"))
            if reset_edge <= set_edge:
                raise StageError(f"{where}: R of latch {side.upper()} rises {(set_edge - reset_edge) / PICO:.1f} ps "
                                 "before S, so the offset delay is used up")
            if out_edge <= reset_edge:
                raise StageError(f"{where}: the output of latch {side.upper()} rises before R")
            deltas.append(reset_edge - set_edge)
            outs.append(out_edge - reset_edge)
            pair.append(reset_edge - set_edge)
        if INPUTS[k - 1] == 0:
            zero.append(float(np.mean(pair)))
        input_difference.append(edge("in_n", k) - edge("in_p", k))
        output_difference.append(edge("out_b", k) - edge("out_a", k))

        # Time the decision from the stage's own input edge, and on to the fall of those inputs
        instant = max(edge("out_a", k), edge("out_b", k))
        if INPUTS[k - 1] in (FULL_SCALE, -FULL_SCALE):
            decision[INPUTS[k - 1]] = instant - min(edge(f"{held}_p", k), edge(f"{held}_n", k))
            margin[INPUTS[k - 1]] = min(edge("release_p", k), edge("release_n", k)) - instant

        # Read the recovery where the next conversion's earlier input edge starts
        side = min(("p", "n"), key=lambda name: edge(f"start_{name}", k + 1))
        recovery.append(value(values, f"{stage}_recovery_{side}_{k + 1}"))

    if len(zero) != 1:
        raise StageError(f"{stage}: {len(zero)} conversions at 0 ps, one expected")
    if set(decision) != {FULL_SCALE, -FULL_SCALE}:
        raise StageError(f"{stage}: no conversion at +-{FULL_SCALE:g} ps")

    # Fit tau over both latches and the gain over the inputs
    deltas, outs = np.array(deltas), np.array(outs)
    slope, intercept = np.polyfit(np.log(deltas / PICO), outs, 1)
    rms = float(np.sqrt(np.mean((outs - (slope * np.log(deltas / PICO) + intercept)) ** 2)))
    tau = -float(slope)
    if not tau > 0:
        raise StageError(f"{stage}: the decision does not speed up with the latch imbalance (tau {tau / PICO:.1f} ps)")
    gain = float(np.polyfit(np.array(input_difference) / PICO, np.array(output_difference) / PICO, 1)[0])
    return StageFigures(t_off=zero[0], tau=tau, tau_rms=rms, gain=gain, decision=decision, margin=margin,
                        recovery=float(max(recovery)), delta=deltas, t_out=outs)


def measure(values):
    return {stage: measure_stage(values, stage) for stage in STAGES}


def block_results(figures, run):
    """Lines 'stageN.figure = value' of the block run, as the model reads them."""
    lines = [f"# {run}"]
    for stage, item in figures.items():
        lines += [f"{stage}.tau_ps = {item.tau / PICO:.6g}", f"{stage}.t_off_ps = {item.t_off / PICO:.6g}",
                  f"{stage}.gain = {item.gain:.6g}", f"{stage}.tau_fit_rms_ps = {item.tau_rms / PICO:.4g}"]
    return "\n".join(lines) + "\n"
