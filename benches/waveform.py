"""Waveforms written by ngspice"""

import math
import os
import pathlib
import re
import subprocess

import numpy as np


def read(path, error, scale="time", columns=(), merge_repeats=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, raising error on any fault.

    A repeated scale point fails unless merge_repeats is set, which keeps the first of them.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise error(f"{path}: empty file")

    # Check the header of vector names
    names = lines[0].split()
    if not names or names[0] != scale:
        raise error(f"{path}:1: header must start with {scale!r} (set wr_vecnames), got {lines[0][:60]!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise error(f"{path}:1: repeated columns {', '.join(repeated)} (set wr_singlescale)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise error(f"{path}:1: missing column {', '.join(missing)}")

    # Parse every sample line
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: unparsed line {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise error(f"{path}: fewer than two samples")

    # Check the scale, keeping the first of repeated points where the caller allows them
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    backwards = steps < 0 if merge_repeats else steps <= 0
    if np.any(backwards):
        bad = int(np.argmax(backwards))
        raise error(f"{path}:{bad + 3}: {scale} does not increase ({table[bad, 0]:.9e} then {table[bad + 1, 0]:.9e})")
    table = table[np.concatenate(([True], steps > 0))]
    if len(table) < 2:
        raise error(f"{path}: fewer than two distinct samples")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, values, threshold, rising):
    """Times where a waveform crosses a threshold, interpolated between samples."""
    above = values >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def simulate(folder, name, text, error):
    """Run one deck in batch mode in its folder, raising error on a failed run or an ngspice error line."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return run_deck(folder, name, deck, error)


def run_deck(folder, name, deck, error):
    """Run a deck file in batch mode with the folder as working directory, logging to NAME.log.

    Relative includes resolve first in the folder (its header.spice and cells.spice), then
    beside the deck.
    """
    folder = pathlib.Path(folder).resolve()
    deck = pathlib.Path(deck).resolve()
    if not deck.is_file():
        raise error(f"{deck}: no such deck")
    argument = deck.name if deck.parent == folder else str(deck)
    try:
        result = subprocess.run(["ngspice", "-b", argument], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise error("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode} on {deck}")
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, flags=re.IGNORECASE) or re.search(r"aborted|timestep too small", line, re.I):
            raise error(f"ngspice on {deck}: {line.strip()}")
    return log


# One thread for each ngspice run, HSPICE compatibility for the kit's models
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

MEASURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


def read_measures(log, names, error):
    """Values that .meas printed to a log as 'name = value', each name exactly once in value.

    A name that is missing, printed as failed, unparsed or not finite is an error. ngspice
    prints a par() measure twice, so a repeat of the same value is allowed.
    """
    found = {}
    wanted = {name.lower() for name in names}
    for line in log.splitlines():
        if re.search(r"\bfailed!", line):
            match = re.match(r"\s*\.meas\w*\s+\w+\s+(\w+)", line, re.IGNORECASE)
            if match and match.group(1).lower() in wanted:
                raise error(f"measure {match.group(1)} failed: {line.strip()[:120]}")
            continue
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise error(f"measure {name}: cannot read {match.group(2)!r} as a number") from None
        if not math.isfinite(value):
            raise error(f"measure {name} is not finite")
        if name in found and found[name] != value:
            raise error(f"measure {name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise error(f"no value for measure {shown}")
    return {name: found[name.lower()] for name in names}


def signoff_environment(error):
    """Run folder, supply, corner header and cell netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise error(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    if not 0 < vdd < 5:
        raise error(f"SIGNOFF_VDD {vdd} is not a supply")
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = pathlib.Path(os.environ[name]).resolve()
        if not path.is_file():
            raise error(f"{name} {path}: no such file")
        paths[name] = path
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    return folder, vdd, paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]


def printed_figure(text, name, error, where):
    """The number of the one line 'name = value' that a bench printed, finite."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise error(f"{where}: {len(found)} lines '{name} = ...', one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise error(f"{where}: unparsed {name} {found[0]!r}") from None
    if not math.isfinite(value):
        raise error(f"{where}: {name} is {found[0]}, not a finite number")
    return value


def sample_figures(folder, name, error):
    """The figure that each mismatch sample's post.log printed, by sample number, in sample order."""
    folder = pathlib.Path(folder)
    samples = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise error(f"{folder}: no sample folders")
    values = {}
    for sample in samples:
        log = sample / "post.log"
        if not log.is_file():
            raise error(f"{log}: no such file")
        values[int(sample.name.rsplit("_", 1)[1])] = printed_figure(log.read_text(), name, error, log)
    return values
