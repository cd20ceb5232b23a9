#!/usr/bin/env python3
# Model gain against the transistors

import math
import os
import pathlib
import re
import sys

import stages
import transfer
import waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import tda  # noqa: E402

TOP = ROOT / "ip" / "tda_top.sp"
SEQUENCER = ROOT / "build" / "logic" / "tda_seq.sp"
SWEEP = ROOT / "benches" / "sweep.sp"
TOP_INCLUDE = ".include ip/tda_top.sp"


class ModelBenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Transistor sweep deck

def top_cell(path=TOP, sequencer=SEQUENCER):
    """tda_top without its own includes, since the cells come from the run's netlist, and the sequencer."""
    path, sequencer = pathlib.Path(path), pathlib.Path(sequencer)
    for needed in (path, sequencer):
        if not needed.is_file():
            raise ModelBenchError(f"{needed}: no such file")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+tda_top\s", text, flags=re.MULTILINE | re.IGNORECASE):
        raise ModelBenchError(f"{path}: no .subckt tda_top")
    kept = [line for line in text.splitlines() if not re.match(r"\s*\.include\s", line, flags=re.IGNORECASE)]
    return f".include {sequencer.resolve()}\n" + "\n".join(kept) + "\n"


def sweep_deck(path=SWEEP):
    """The sweep bench's deck on the run folder's header and cells, its other includes made absolute."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelBenchError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    if lines.count(TOP_INCLUDE) != 1:
        raise ModelBenchError(f"{path}: expected one line '{TOP_INCLUDE}'")
    found = []
    for line in lines:
        if line == TOP_INCLUDE:
            found += [".include header.spice", ".include cells.spice", ".include top.spice"]
            continue
        match = re.match(r"\.include\s+(\S+)\s*$", line, flags=re.IGNORECASE)
        if match:
            included = ROOT / match.group(1)
            if not included.is_file():
                raise ModelBenchError(f"{path}: included file {included} does not exist")
            line = f".include {included}"
        found.append(line)
    return "\n".join(found) + "\n"


# Command

def environment():
    return waveform.signoff_environment(ModelBenchError)


def transistor_sweep(folder, header, netlist, vdd):
    """Gain and linearity of the whole circuit over the sweep's 17 inputs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(stages.SPICEINIT)
    (folder / "header.spice").write_text(header.read_text())
    (folder / "cells.spice").write_text(f".include {netlist}\n.include {stages.CELLS}\n")
    (folder / "top.spice").write_text(top_cell())
    progress(f"running the transistor sweep in {folder}")
    waveform.simulate(folder, "sweep", sweep_deck(), ModelBenchError)
    try:
        data = transfer.read_wrdata(folder / "sweep.dat")
        return transfer.measure_sweep(data, vdd)
    except transfer.MeasureError as error:
        raise ModelBenchError(f"transistor sweep: {error}") from None


def run():
    folder, vdd, header, netlist = environment()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    progress(f"corner {corner}, {vdd} V, transistor netlist {netlist}, run folder {folder}")

    # Take tau and T_off of each stage from the block run
    try:
        values = stages.run(folder / "block", header.read_text(), [netlist])
        figures = stages.measure(values)
    except stages.StageError as error:
        raise ModelBenchError(f"block run: {error}") from None
    blocks = folder / "blocks.txt"
    blocks.write_text(stages.block_results(figures, f"benches/stages.sp at {corner}, netlist {netlist}"))
    for name, item in figures.items():
        progress(f"{name}: T_off {item.t_off / stages.PICO:.1f} ps, tau {item.tau / stages.PICO:.1f} ps "
                 f"(fit rms {item.tau_rms / stages.PICO:.2f} ps), 2tau/T_off - 1 = {item.ratio - 1:.3f}, "
                 f"measured stage gain {item.gain:.3f}")

    # Model the cascade over the sweep's inputs
    try:
        model_stages = tda.read_block_results(blocks)
        fit = tda.transfer(model_stages)
    except tda.ModelError as error:
        raise ModelBenchError(f"model: {error}") from None
    progress(f"model: gain {fit.gain:.4f}, deviation {fit.deviation_pct:.3f}% of full scale")

    # Compare with the transistors
    measured = transistor_sweep(folder / "sweep", header, netlist, vdd)
    try:
        error = tda.gain_error_pct(fit.gain, measured["gain"])
    except tda.ModelError as problem:
        raise ModelBenchError(f"model: {problem}") from None
    if not math.isfinite(error):
        raise ModelBenchError("gain error is not finite")
    progress(f"transistors: gain {measured['gain']:.4f}, linearity {measured['linearity_pct']:.3f}%; "
             f"model against transistors {error:.2f}%")
    return {
        "gain_error_pct": error,
        "model_gain": fit.gain,
        "transistor_gain": measured["gain"],
        "model_deviation_pct": fit.deviation_pct,
        "transistor_linearity_pct": measured["linearity_pct"],
        "tau1_ps": figures["stage1"].tau / stages.PICO,
        "t_off1_ps": figures["stage1"].t_off / stages.PICO,
        "tau2_ps": figures["stage2"].tau / stages.PICO,
        "t_off2_ps": figures["stage2"].t_off / stages.PICO,
        "stage1_gain": figures["stage1"].gain,
        "stage2_gain": figures["stage2"].gain,
    }


def main():
    try:
        figures = run()
    except ModelBenchError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.5g}")
    progress("model figures come from the Python model on the block run's tau and T_off; transistor figures "
             "from the sweep deck on the same netlist")
    return 0


if __name__ == "__main__":
    sys.exit(main())
