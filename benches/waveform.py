"""Waveforms written by ngspice"""

import math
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
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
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
