#!/usr/bin/env python3
"""Cost of every bench run of the last sign-off run"""

import argparse
import dataclasses
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

BENCHES = ROOT / "benches"
MERGE_WINDOW = 1e-9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.MULTILINE)
POINTS = re.compile(r"^Transient timepoints = (\S+)\s*$", re.MULTILINE)
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.MULTILINE | re.IGNORECASE)
SOURCE = re.compile(r"^v(?:inp|inn|srcp|srcn)\s+\S+\s+0\s+pwl\(([^)]*)\)", re.MULTILINE | re.IGNORECASE)
# Written by the command benches that run Icarus or the flow instead of ngspice
CPU_RECORD = "cpu.txt"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


class CostError(Exception):
    pass


def progress(message):
    print(f"bench_cost: {message}", file=sys.stderr)


# SPICE numbers

def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (5p, 97n, 1.5meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise CostError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# Deck and log

def rising_edges(body):
    """Times at which a PWL source leaves 0 V, from its 'time value' pairs."""
    tokens = body.split()
    if len(tokens) % 2:
        raise CostError(f"PWL with an odd number of values: {body[:60]!r}")
    edges, low = [], None
    for time, value in zip(tokens[0::2], tokens[1::2]):
        is_low = value.strip() in ("0", "0.0") or (not value.startswith("{") and spice_number(value) == 0)
        if low and not is_low:
            edges.append(spice_number(time))
        low = is_low
    return edges


def conversions(deck_text):
    """Conversions driven by a deck: periods in which either input rises."""
    edges = sorted(edge for body in SOURCE.findall(deck_text) for edge in rising_edges(body))
    count, last = 0, None
    for edge in edges:
        if last is None or edge - last > MERGE_WINDOW:
            count += 1
            last = edge
    return count


@dataclasses.dataclass
class Run:
    seconds: float
    simulated: float
    points: int
    conversions: int


def logged(pattern, log, text, label, request, kind):
    """The one value that a rusage line of the log gives."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise CostError(f"{log}: {len(found)} lines '{label}', one expected (rusage {request})")
    try:
        return kind(found[0])
    except ValueError:
        raise CostError(f"{log}: unparsed {label.lower()} {found[0]!r}") from None


def with_stimulus(deck, text):
    """Deck text with the text of every stimulus file of benches/ that it includes."""
    parts = [text]
    for name in INCLUDE.findall(text):
        for place in (pathlib.Path(name), deck.parent / name, BENCHES / name):
            if place.is_file() and (BENCHES / "stimulus") in place.resolve().parents:
                parts.append(place.read_text(errors="replace"))
                break
    return "\n".join(parts)


def read_run(deck, log):
    """Cost of one ngspice run from its deck and its log, which ends with ngspice's rusage lines."""
    if not deck.is_file():
        raise CostError(f"{deck}: no such deck")
    if not log.is_file():
        raise CostError(f"{log}: no such log")
    deck_text = with_stimulus(deck, deck.read_text(errors="replace"))
    log_text = log.read_text(errors="replace")
    seconds = logged(ELAPSED, log, log_text, "Total elapsed time", "totalcputime", float)
    tran = TRAN.findall(deck_text)
    if len(tran) > 1:
        raise CostError(f"{deck}: {len(tran)} tran lines, at most one expected")
    simulated, points = 0.0, 0
    if tran:
        simulated = spice_number(tran[0][1])
        points = logged(POINTS, log, log_text, "Transient timepoints", "tranpoints", int)
    return Run(seconds, simulated, points, conversions(deck_text))


def read_cpu(path):
    """Cost of a command bench that runs no ngspice, from the CPU time that it recorded itself."""
    seconds = waveform.printed_figure(path.read_text(), "cpu_seconds", CostError, path)
    if not seconds >= 0:
        raise CostError(f"{path}: CPU time {seconds} is not a time")
    return Run(seconds, 0.0, 0, 0)


def folder_runs(folder):
    """Every ngspice run of a run folder: a deck's run.sp, or each run of a command bench in it or below it.

    A command bench's run has its deck beside its log, or runs a plain deck of benches/ of the
    log's name in a folder of its own. A command bench that runs no ngspice records its CPU time.
    """
    if (folder / "run.sp").is_file():
        return [read_run(folder / "run.sp", folder / "run.log")]
    if (folder / CPU_RECORD).is_file():
        return [read_cpu(folder / CPU_RECORD)]
    pairs = {deck.with_suffix(""): deck for deck in folder.rglob("*.sp")}
    for log in folder.rglob("*.log"):
        if log.name == "command.log" or log.with_suffix("") in pairs:
            continue
        plain = BENCHES / f"{log.stem}.sp"
        if not plain.is_file():
            raise CostError(f"{log}: no deck beside it and no benches/{plain.name}")
        pairs[log.with_suffix("")] = plain
    if not pairs:
        raise CostError(f"{folder}: no ngspice deck")
    return [read_run(deck, stem.with_suffix(".log")) for stem, deck in sorted(pairs.items())]


# Table

@dataclasses.dataclass
class Row:
    config: str
    bench: str
    where: str
    runs: int
    seconds: float
    simulated: float
    conversions: int
    points: int


def spec_rows(spec, label):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs = folder_runs(folder)
            rows.append(Row(label, bench.name, folder.name, len(runs), sum(run.seconds for run in runs),
                            sum(run.simulated for run in runs), sum(run.conversions for run in runs),
                            sum(run.points for run in runs)))
    return rows


def collect(out):
    """One row for each bench at each corner or sample under a sign-off run's folder, its faults' runs last."""
    spec = out / "spec"
    if not spec.is_dir():
        raise CostError(f"{out}: no spec folder, so no sign-off run is there")
    rows = spec_rows(spec, out.name)
    if not rows:
        raise CostError(f"{spec}: no bench runs")
    for fault in sorted((out / "faults").glob("*/run/spec")):
        rows += spec_rows(fault, f"{out.name} fault {fault.parent.parent.name}")
    return rows


def print_table(rows):
    width = max(len(row.config) for row in rows)
    print(f"{'run':<{width}} {'bench':<14} {'corner or sample':<20} {'runs':>4} {'core-s':>8} {'sim ns':>8} {'conv':>5} {'points':>8}")
    for row in rows:
        print(f"{row.config:<{width}} {row.bench:<14} {row.where:<20} {row.runs:>4} {row.seconds:>8.1f} "
              f"{row.simulated * 1e9:>8.1f} {row.conversions:>5} {row.points:>8}")
    print()
    print(f"{'run':<{width}} {'bench':<14} {'runs':>25} {'core-s':>8}")
    totals = {}
    for row in rows:
        key = (row.config, row.bench)
        runs, seconds = totals.get(key, (0, 0.0))
        totals[key] = (runs + row.runs, seconds + row.seconds)
    for (config, bench), (runs, seconds) in totals.items():
        print(f"{config:<{width}} {bench:<14} {runs:>25} {seconds:>8.1f}")
    print(f"{'all':<{width + 15}} {sum(row.runs for row in rows):>25} {sum(row.seconds for row in rows):>8.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cost of each bench run of the last sign-off run, from its run folders.")
    parser.add_argument("outs", nargs="*", type=pathlib.Path,
                        help="sign-off run folders (default build/signoff/NAME for each configuration in signoff/)")
    args = parser.parse_args(argv)
    outs = args.outs or [ROOT / "build" / "signoff" / path.stem for path in sorted((ROOT / "signoff").glob("*.toml"))
                         if not path.name.endswith(".limits.toml")]
    try:
        rows = []
        for out in outs:
            progress(f"reading {out}")
            rows += collect(out)
    except CostError as error:
        print(f"bench_cost: error: {error}", file=sys.stderr)
        return 1
    progress("core-s is ngspice's own elapsed time of each run, which is its CPU time when no run shares its core")
    print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
