#!/usr/bin/env python3
"""Sweep and recovery benches at the crossings of the specification's ranges"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corners  # noqa: E402
import waveform  # noqa: E402

ROOT = corners.ROOT
CELLS = (pathlib.Path(corners.PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
         / "spice" / "sky130_fd_sc_hd.spice")
SWEEP_DECK = ROOT / "benches" / "sweep.sp"
STAGES = (ROOT / "ip" / "tda_stage1.sp", ROOT / "ip" / "tda_stage2.sp")
SPICEINIT = waveform.SPICEINIT
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CrossingError(Exception):
    pass


def progress(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


# Decks

def sweep_deck(name):
    """The sweep bench as a plain deck with the crossing's models and the kit's standard cells."""
    lines = SWEEP_DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include (\S+)$", line)
        body.append(f".include {ROOT / match.group(1)}" if match else line)
    return "\n".join([lines[0], corners.header(name), f".include {CELLS}"] + body) + "\n"


def figures(text, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossingError(f"{where}: unparsed figure line {line.strip()!r}") from None
    if not found:
        raise CrossingError(f"{where}: no figure printed")
    return found


def command(arguments, folder, where, environment=None, cwd=None):
    """Run one command, keeping its log in the crossing's folder."""
    result = subprocess.run(arguments, cwd=cwd or folder, capture_output=True, text=True,
                            env=dict(os.environ, **(environment or {})))
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{where}.log").write_text(log)
    if result.returncode != 0:
        raise CrossingError(f"{where} exited with {result.returncode}, see {folder}/{where}.log")
    return result.stdout


# Runs

def run_crossing(name, out):
    folder = pathlib.Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    vdd = corners.corners()[name]["vdd"]

    # Run the sweep deck and measure it as signoff's post step does
    progress(f"{name}: sweep")
    (folder / "sweep.sp").write_text(sweep_deck(name))
    log = command(["ngspice", "-b", "sweep.sp"], folder, "sweep_ngspice")
    if re.search(r"^\s*error\b|aborted|timestep too small", log, re.I | re.M):
        raise CrossingError(f"{name}: ngspice reported an error, see {folder}/sweep_ngspice.log")
    result = figures(log, f"{name} sweep")
    result.update(figures(command([sys.executable, str(ROOT / "benches" / "transfer.py"), "sweep", "--vdd", str(vdd),
                                   "--file", "sweep.dat"], folder, "sweep_transfer"), f"{name} transfer"))

    # Run the recovery bench with the crossing's models
    progress(f"{name}: recovery")
    (folder / "header.spice").write_text(corners.header(name))
    (folder / "cells.spice").write_text("".join(f".include {stage}\n" for stage in STAGES))
    recovery = folder / "recovery"
    recovery.mkdir(exist_ok=True)
    text = command([sys.executable, str(ROOT / "benches" / "recovery.py")], folder, "recovery",
                   {"SIGNOFF_DIR": str(recovery), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": name,
                    "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")},
                   cwd=ROOT)
    result.update({f"recovery_{key}": value for key, value in figures(text, f"{name} recovery").items()})
    progress(f"{name}: done")
    return result


COLUMNS = (("gain", "gain", ".2f"), ("linearity %", "linearity_pct", ".2f"), ("errors", "errors", ".0f"),
           ("offset ps", "offset_ps", "+.3f"), ("stage-2 margin ns", "stage2_margin_ns", ".3f"),
           ("power mW", "power_mw", ".3f"), ("metastable ps", "recovery_metastable_ps", ".2f"),
           ("recovery errors", "recovery_errors", ".0f"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=sorted(corners.CROSSINGS))
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    names = arguments.crossing or list(corners.CROSSINGS)

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(run_crossing, name, arguments.out) for name in names}
    failed = []
    results = {}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except CrossingError as error:
            failed.append(f"{name}: {error}")

    # Print one line per crossing
    print("crossing        " + "  ".join(head for head, _, _ in COLUMNS))
    for name, result in results.items():
        corner = corners.corners()[name]
        cells = [format(result[key], spec) if key in result else "-" for _, key, spec in COLUMNS]
        print(f"{name:15s} " + "  ".join(cell.rjust(len(head)) for cell, (head, _, _) in zip(cells, COLUMNS))
              + f"   ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, R {corner.get('res', 'nom')},"
                f" C {corner.get('cap', 'nom')}; schematic)")
    for line in failed:
        print(f"FAILED {line}")
    write_rst(pathlib.Path(arguments.out) / "table.rst", results, failed)
    return 1 if failed else 0


def write_rst(path, results, failed):
    """The crossing table for doc/sizing.rst."""
    lines = [".. list-table:: Sweep and recovery at the crossings (schematic; generated by scripts/crossings.py, "
             "do not edit)", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {head}" for head, _, _ in COLUMNS]
    for name, result in results.items():
        corner = corners.corners()[name]
        lines.append(f"   * - {name} ({corner['process']}, {corner['vdd']} V, {corner['temp']} °C, R and C "
                     f"{corner.get('res', 'nominal')})")
        lines += [f"     - {format(result[key], spec) if key in result else '-'}" for _, key, spec in COLUMNS]
    text = "\n".join(lines) + "\n"
    if failed:
        text += "\n" + "\n".join(f"Failed: {line}" for line in failed) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    progress(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
