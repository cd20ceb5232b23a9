#!/usr/bin/env python3
"""TDA stage characterisation"""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import corners  # noqa: E402
import stages  # noqa: E402

ROOT = corners.ROOT
NETLISTS = (ROOT / "build" / "extracted" / "tda_stage1_merged.spice", ROOT / "ip" / "tda_stage2.sp")
CORNERS = tuple(name for name in corners.corners() if name not in corners.CROSSINGS)

PICO = stages.PICO
NANO = stages.NANO
FULL_SCALE = stages.FULL_SCALE
StageFigures = stages.StageFigures
MeasureError = stages.StageError

TRACKING = (-0.15, 0.25)
RECOVERY_LIMIT = 0.005


def progress(message):
    print(f"characterize: {message}", file=sys.stderr, flush=True)


# Runs

def simulate(corner, runs):
    folder = pathlib.Path(runs) / corner
    values = stages.run(folder, corners.header(corner), NETLISTS)
    figures = stages.measure(values)
    (folder / "blocks.txt").write_text(stages.block_results(figures, f"benches/stages.sp at {corner}, extracted stage 1"))
    progress(f"{corner}: measured")
    return figures


def run_corners(names, runs, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, name, runs) for name in names}
        return {name: future.result() for name, future in futures.items()}


# Report

COLUMNS = ("corner", "stage", "t_off_ps", "tau_ps", "tau_fit_rms_ps", "ratio", "ratio_change_pct", "tracking",
           "gain", "ratio_minus_one", "decision_pos_ns", "decision_neg_ns", "margin_pos_ns", "margin_neg_ns",
           "recovery_pct", "run")


def rows(results):
    table = []
    for corner, blocks in results.items():
        for name, figures in blocks.items():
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
                "run": f"benches/stages.sp, extracted stage 1, corner {corner}",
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
        if row["stage"] == "stage2" and not row["recovery_pct"] <= 100 * RECOVERY_LIMIT:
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
             "dec +20 ns", "dec -20 ns", "fall +20", "fall -20", "rec %")
    keys = ("corner", "stage", "t_off_ps", "tau_ps", "ratio", "ratio_change_pct", "gain", "ratio_minus_one",
            "decision_pos_ns", "decision_neg_ns", "margin_pos_ns", "margin_neg_ns", "recovery_pct")
    formats = (None, None, ".1f", ".1f", ".3f", "+.1f", ".3f", ".3f", ".3f", ".3f", ".3f", ".3f", ".3f")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS + tuple(corners.CROSSINGS))
    parser.add_argument("--out", default=str(ROOT / "build" / "characterize"))
    parser.add_argument("--runs", help="folder for the ngspice runs (default OUT/runs)")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    runs = pathlib.Path(arguments.runs or out / "runs")

    names = arguments.corner or list(CORNERS)
    results = run_corners(names, runs, arguments.jobs)
    table = rows(results)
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
