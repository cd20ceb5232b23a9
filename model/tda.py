#!/usr/bin/env python3
# TDA model

import argparse
import csv
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

FULL_SCALE_PS = 20.0
SWEEP_STEP_PS = 2.5
SWEEP_INPUTS_PS = tuple(-FULL_SCALE_PS + SWEEP_STEP_PS * index for index in range(17))

BLOCK_NAMES = ("stage1.tau_ps", "stage1.t_off_ps", "stage2.tau_ps", "stage2.t_off_ps")

# Threshold shift of the sensitivity runs, and the unit pairs they write
SHIFT_MV = 10.0
UNITS = {"mV": ("ps/10mV", SHIFT_MV), "fF": ("ps/fF", 1.0)}
SENSITIVITY_COLUMNS = ("name", "kind", "type", "w_um", "l_um", "nf", "sigma", "sigma_unit", "sensitivity",
                       "sensitivity_unit", "offset_sigma_ps", "group")
LISTED_AGREEMENT = 0.01

PICO = 1e-12


class ModelError(Exception):
    pass


def progress(message):
    print(f"tda: {message}", file=sys.stderr)


def positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise ModelError(f"{what} {value!r} is not finite and positive")
    return number


# Stage transfer

@dataclasses.dataclass(frozen=True)
class Stage:
    tau_ps: float
    t_off_ps: float

    def __post_init__(self):
        object.__setattr__(self, "tau_ps", positive(self.tau_ps, "tau"))
        object.__setattr__(self, "t_off_ps", positive(self.t_off_ps, "T_off"))

    @property
    def small_signal_gain(self):
        return 2 * self.tau_ps / self.t_off_ps - 1


def inputs_array(delta_ps, what):
    try:
        delta = np.asarray(delta_ps, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: input {delta_ps!r} is not a number") from None
    if not np.all(np.isfinite(delta)):
        raise ModelError(f"{what}: input is not finite")
    return delta


def stage_output(delta_ps, stage, name="stage"):
    """Output t(OUT_N) - t(OUT_P) in ps of one stage for an input t(IN_N) - t(IN_P) in ps."""
    delta = inputs_array(delta_ps, name)
    worst = float(np.max(np.abs(delta))) if delta.size else 0.0
    if worst >= stage.t_off_ps:
        raise ModelError(f"{name}: input {worst:g} ps reaches T_off {stage.t_off_ps:g} ps, so a latch sees "
                         f"its inputs in the other order and the log law does not hold")

    # Time both latches from the IN_P edge. The path delay and tau ln(V_TH / alpha) are left out
    # because they cancel in the difference.
    tau, t_off = stage.tau_ps, stage.t_off_ps

    # Time latch A from IN_N's long path, its later edge
    later_a = delta + t_off
    latch_a = later_a - tau * np.log(t_off + delta)

    # Time latch B from IN_P's long path
    later_b = t_off
    latch_b = later_b - tau * np.log(t_off - delta)

    # Subtract OUT_P (latch A) from OUT_N (latch B)
    return latch_b - latch_a


def cascade(delta_ps, stages):
    """Output in ps of stages in series, each one taking the previous output difference as its input."""
    if not stages:
        raise ModelError("cascade without stages")
    output = inputs_array(delta_ps, "cascade")
    for number, stage in enumerate(stages, start=1):
        if not isinstance(stage, Stage):
            raise ModelError(f"stage {number} is {stage!r}, not a Stage")
        output = stage_output(output, stage, name=f"stage {number}")
    return output


# Best-fit line

@dataclasses.dataclass
class Fit:
    gain: float
    zero_ps: float
    full_scale_ps: float
    deviation_pct: float


def best_fit(inputs_ps, outputs_ps):
    """Least-squares line, its zero crossing, its output at full scale and the largest deviation from it."""
    inputs = np.asarray(inputs_ps, dtype=float).ravel()
    outputs = np.asarray(outputs_ps, dtype=float).ravel()
    if inputs.size != outputs.size:
        raise ModelError(f"{inputs.size} inputs against {outputs.size} outputs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ModelError("an input or output of the fit is not finite")
    if np.unique(inputs).size < 2:
        raise ModelError(f"cannot fit a line through {np.unique(inputs).size} distinct inputs")

    # Fit the line
    centred = inputs - inputs.mean()
    gain = float(np.sum(centred * (outputs - outputs.mean())) / np.sum(centred ** 2))
    intercept = float(outputs.mean() - gain * inputs.mean())
    full_scale = gain * FULL_SCALE_PS + intercept
    if gain == 0 or full_scale == 0:
        raise ModelError("the best-fit line is flat, so its zero crossing and full scale are undefined")

    # Take the largest deviation as a share of full scale
    deviation = np.abs(outputs - (gain * inputs + intercept))
    return Fit(gain, -intercept / gain, full_scale, 100 * float(deviation.max()) / abs(full_scale))


def transfer(stages, inputs_ps=SWEEP_INPUTS_PS):
    return best_fit(inputs_ps, cascade(inputs_ps, stages))


def gain_error_pct(model_gain, transistor_gain):
    """Gain error of the model against the transistors, in percent."""
    transistor = positive(transistor_gain, "transistor gain")
    model = float(model_gain)
    if not math.isfinite(model):
        raise ModelError(f"model gain {model_gain!r} is not finite")
    return 100 * abs(model / transistor - 1)


# Block results

def read_block_results(path):
    """Stages 1 and 2 from a block result file of 'name = value' lines."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read block results: {error}") from None

    # Collect the stage figures, ignoring other names
    found = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name or not value:
            raise ModelError(f"{path}:{number}: not a 'name = value' line: {raw!r}")
        if name not in BLOCK_NAMES:
            continue
        if name in found:
            raise ModelError(f"{path}:{number}: {name} given again")
        found[name] = positive(value, f"{path}:{number}: {name}")

    missing = [name for name in BLOCK_NAMES if name not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return [Stage(found[f"stage{index}.tau_ps"], found[f"stage{index}.t_off_ps"]) for index in (1, 2)]


# Offset from the sensitivity study

@dataclasses.dataclass(frozen=True)
class Sensitivity:
    name: str
    group: str
    sigma: float
    sigma_unit: str
    sensitivity: float
    sensitivity_unit: str
    listed_ps: float
    where: str

    @property
    def offset_ps(self):
        per = UNITS[self.sigma_unit][1]
        return abs(self.sensitivity) * self.sigma / per


def finite(text, what):
    try:
        number = float(text)
    except ValueError:
        raise ModelError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{what} {text!r} is not finite")
    return number


def read_sensitivities(path):
    """Device rows of the CSV written by scripts/sensitivity.py. Net rows are checked and left out."""
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except (OSError, csv.Error) as error:
        raise ModelError(f"cannot read sensitivities: {error}") from None
    if not table:
        raise ModelError(f"{path}: empty file")
    header = [name.strip() for name in table[0]]
    missing = [name for name in SENSITIVITY_COLUMNS if name not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")

    rows, names = [], set()
    for number, cells in enumerate(table[1:], start=2):
        where = f"{path}:{number}"
        if not any(cell.strip() for cell in cells):
            continue
        if len(cells) != len(header):
            raise ModelError(f"{where}: {len(cells)} fields against {len(header)} columns")
        record = {name: cell.strip() for name, cell in zip(header, cells)}

        # A net row only carries the ps per fF that its MIM rows repeat
        if record["kind"] == "net":
            if record["sensitivity_unit"] != "ps/fF":
                raise ModelError(f"{where}: net {record['name']} in {record['sensitivity_unit']!r}, not ps/fF")
            finite(record["sensitivity"], f"{where}: sensitivity")
            continue
        if record["kind"] != "device":
            raise ModelError(f"{where}: unknown kind {record['kind']!r}")

        # Check the device's units and numbers
        if record["sigma_unit"] not in UNITS:
            raise ModelError(f"{where}: unknown sigma unit {record['sigma_unit']!r}")
        expected = UNITS[record["sigma_unit"]][0]
        if record["sensitivity_unit"] != expected:
            raise ModelError(f"{where}: sensitivity in {record['sensitivity_unit']!r} against sigma in "
                             f"{record['sigma_unit']}, expected {expected}")
        if not record["name"] or not record["group"]:
            raise ModelError(f"{where}: device without a name or a group")
        if record["name"] in names:
            raise ModelError(f"{where}: device {record['name']} listed again")
        names.add(record["name"])
        rows.append(Sensitivity(record["name"], record["group"],
                                positive(record["sigma"], f"{where}: sigma"), record["sigma_unit"],
                                finite(record["sensitivity"], f"{where}: sensitivity"), record["sensitivity_unit"],
                                finite(record["offset_sigma_ps"], f"{where}: offset_sigma_ps"), where))
    if not rows:
        raise ModelError(f"{path}: no device rows")
    return rows


def offset_sigma_ps(rows):
    """Input-referred offset sigma in ps, in total and per group, each an RSS over its devices."""
    if not rows:
        raise ModelError("no sensitivity rows")
    squares = {}
    for row in rows:
        figure = row.offset_ps

        # Hold the listed figure to the one computed here
        if abs(figure - row.listed_ps) > LISTED_AGREEMENT * abs(row.listed_ps):
            raise ModelError(f"{row.where}: {row.name} gives {figure:.4g} ps from its sensitivity and sigma, "
                             f"but lists {row.listed_ps:.4g} ps")
        squares[row.group] = squares.get(row.group, 0.0) + figure ** 2
    per_group = {group: math.sqrt(total) for group, total in squares.items()}
    return math.sqrt(sum(squares.values())), per_group


# Jitter

def jitter_ps(stages_noise, gains):
    """Input-referred rms jitter in ps from each stage's latch-node noise (V rms) and slew (V/s).

    This is an estimate, because ngspice has no periodic noise analysis and its devices are
    silent in transient. Each node's noise is taken from .noise at its crossing. A stage's output
    difference holds two independent latches, so it adds sqrt(2) noise / slew at its output, which
    is referred to the input through the gains up to and including its own. The stages add in RSS.
    """
    stages_noise, gains = list(stages_noise), list(gains)
    if not stages_noise:
        raise ModelError("jitter without stages")
    if len(stages_noise) != len(gains):
        raise ModelError(f"{len(stages_noise)} stages of noise against {len(gains)} gains")

    total, gain_before = 0.0, 1.0
    for number, ((noise, slew), gain) in enumerate(zip(stages_noise, gains), start=1):
        noise = positive(noise, f"stage {number} noise")
        slew = positive(slew, f"stage {number} slew")
        gain_before *= positive(gain, f"stage {number} gain")
        total += (math.sqrt(2) * noise / slew / gain_before) ** 2
    return math.sqrt(total) / PICO


# Command line

def figure_name(group):
    return re.sub(r"[^0-9a-z]+", "_", group.lower()).strip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain, linearity and offset of the TDA model")
    parser.add_argument("blocks", help="block result file with stage1.tau_ps, stage1.t_off_ps, ...")
    parser.add_argument("--sensitivity", help="sensitivity.csv from scripts/sensitivity.py")
    options = parser.parse_args(argv)

    try:
        stages = read_block_results(options.blocks)
        progress(f"read {len(stages)} stages from {options.blocks}")
        fit = transfer(stages)
        figures = {}
        for number, stage in enumerate(stages, start=1):
            figures[f"model_stage{number}_tau_ps"] = stage.tau_ps
            figures[f"model_stage{number}_t_off_ps"] = stage.t_off_ps
            figures[f"model_stage{number}_gain"] = stage.small_signal_gain
        figures.update(model_gain=fit.gain, model_zero_ps=fit.zero_ps, model_full_scale_ps=fit.full_scale_ps,
                       model_deviation_pct=fit.deviation_pct)

        # Add the offset per group
        if options.sensitivity:
            rows = read_sensitivities(options.sensitivity)
            progress(f"read {len(rows)} devices from {options.sensitivity}")
            total, per_group = offset_sigma_ps(rows)
            for group, sigma in per_group.items():
                figures[f"model_offset_sigma_ps_{figure_name(group)}"] = sigma
            figures["model_offset_sigma_ps"] = total
    except ModelError as error:
        print(f"tda: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
