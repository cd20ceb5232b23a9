#!/usr/bin/env python3
"""Figures of two sign-off runs side by side"""

import argparse
import csv
import dataclasses
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

SHARE = 0.1
SIGMA_TOLERANCE = 0.05
SAMPLE_TOLERANCE = 0.1


class CompareError(Exception):
    pass


def progress(message):
    print(f"compare_runs: {message}", file=sys.stderr)


# Limits

@dataclasses.dataclass
class Limit:
    name: str
    figure: str
    low: float | None
    high: float | None
    sampled: bool

    @property
    def count(self):
        """An error count, which must stay exactly the same."""
        return self.high == 0 and self.low is None


def read_limits(configuration):
    """Every [[spec]] row of a configuration and the files that it includes."""
    path = ROOT / configuration if not pathlib.Path(configuration).is_absolute() else pathlib.Path(configuration)
    limits = {}
    seen = set()
    pending = [path]
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        if not current.is_file():
            raise CompareError(f"{current}: no such configuration")
        with current.open("rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise CompareError(f"{current}: {error}") from None
        if "include" in data:
            pending.append(ROOT / data["include"])
        for row in data.get("spec", []):
            if "min" not in row and "max" not in row:
                raise CompareError(f"{current}: row {row.get('name')} has no limit")
            limits[row["name"]] = Limit(row["name"], row["figure"], row.get("min"), row.get("max"),
                                        row.get("statistic") == "sigma")
    return limits


def tolerance(limit, before):
    """How far a figure may move: a tenth of its distance to the nearer limit, nothing for a count."""
    if limit.count:
        return 0.0
    if limit.sampled:
        return SIGMA_TOLERANCE
    distances = [abs(before - bound) for bound in (limit.low, limit.high) if bound is not None]
    return SHARE * min(distances)


# Runs

def read_values(out):
    """Figures of a sign-off run: (row, where) -> value."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), start=2):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise CompareError(f"{path}:{number}: unparsed record {record}") from None
    if not values:
        raise CompareError(f"{path}: no figures")
    return values


def sample_values(out, figure):
    """Each mismatch sample's printed figure: sample number -> value."""
    bench, name = figure.split(".", 1)
    return waveform.sample_figures(out / "spec" / bench, name, CompareError)


# Comparison

@dataclasses.dataclass
class Line:
    row: str
    where: str
    before: float
    after: float
    allowed: float

    @property
    def moved(self):
        change = abs(self.after - self.before)
        return change > self.allowed + 1e-12 * max(1.0, abs(self.before))


def compare(before_out, after_out, limits):
    before, after = read_values(before_out), read_values(after_out)
    missing = sorted(set(before) - set(after))
    if missing:
        raise CompareError(f"{after_out}: no figure for {', '.join(f'{row} at {where}' for row, where in missing)}")
    lines = []
    for (row, where), value in before.items():
        if row not in limits:
            raise CompareError(f"row {row} is in no configuration given")
        lines.append(Line(row, where, value, after[(row, where)], tolerance(limits[row], value)))

    # Compare every mismatch sample of the sigma rows
    for limit in limits.values():
        if not limit.sampled:
            continue
        samples_before, samples_after = sample_values(before_out, limit.figure), sample_values(after_out, limit.figure)
        if set(samples_before) != set(samples_after):
            raise CompareError(f"{limit.name}: samples {sorted(samples_before)} before, {sorted(samples_after)} after")
        for number in sorted(samples_before):
            lines.append(Line(limit.name, f"sample {number}", samples_before[number], samples_after[number],
                              SAMPLE_TOLERANCE))
    return lines


def print_lines(lines):
    print(f"{'row':<20} {'where':<28} {'before':>11} {'after':>11} {'change':>10} {'allowed':>9}")
    for line in lines:
        verdict = "MOVED" if line.moved else "ok"
        print(f"{line.row:<20} {line.where:<28} {line.before:>11.5g} {line.after:>11.5g} "
              f"{line.after - line.before:>+10.4g} {line.allowed:>9.3g}  {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of two sign-off runs of one configuration side by side, "
                                                 "each against a tenth of its distance to its limit.")
    parser.add_argument("configuration", help="the configuration, for its limits (signoff/tda.toml)")
    parser.add_argument("before", type=pathlib.Path, help="run folder of the earlier run (build/signoff/NAME)")
    parser.add_argument("after", type=pathlib.Path, help="run folder of the later run")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.configuration)
        lines = compare(args.before, args.after, limits)
    except CompareError as error:
        print(f"compare_runs: error: {error}", file=sys.stderr)
        return 1
    print_lines(lines)
    moved = [line for line in lines if line.moved]
    progress(f"{len(lines)} figures, {len(moved)} moved by more than allowed")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
