#!/usr/bin/env python3
# tda_seq logic bench and reset test in Icarus

import os
import pathlib
import re
import resource
import subprocess
import sys

import waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tda_seq.sv"
BENCHES = {
    "failures": (ROOT / "benches" / "logic" / "tda_seq_tb.sv", "FAIL"),
    "unknown_outputs": (ROOT / "benches" / "logic" / "tda_seq_reset_tb.sv", "UNKNOWN"),
}


class LogicError(Exception):
    pass


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command[:2])} exited with {result.returncode}: {text.strip()[-300:]}")
    return text


def figure(text, name, marker, where):
    """The one 'name = N' line of a bench's log, which must equal the bench's own marked lines."""
    number = waveform.printed_figure(text, name, LogicError, where)
    if number != int(number):
        raise LogicError(f"{where}: {name} = {number} is not a count")
    value = int(number)
    marked = len(re.findall(rf"^{marker}\b", text, flags=re.MULTILINE))
    if value != marked:
        raise LogicError(f"{where}: {name} = {value} but {marked} lines start with {marker}")
    if value < 0:
        raise LogicError(f"{where}: {name} is negative")
    return value


def simulate(folder, name, bench):
    """Compile the sequencer with one bench in Icarus, run it, and return its log."""
    for path in (RTL, bench):
        if not path.is_file():
            raise LogicError(f"{path}: no such file")
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", image, str(RTL), str(bench)], folder, f"{name}.compile.log")
    text = run(["vvp", "-n", image], folder, f"{name}.log")
    if not re.search(r"^\S+: .*\$finish", text, flags=re.MULTILINE) and "$finish called" not in text:
        raise LogicError(f"{bench.name} ended without $finish")
    return text


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for name, (bench, marker) in BENCHES.items():
            progress(f"running {bench.relative_to(ROOT)} on {RTL.relative_to(ROOT)} in {folder}")
            text = simulate(folder, bench.stem, bench)
            for line in text.splitlines():
                if line.startswith((marker, "tda_seq")):
                    progress(line)
            figures[name] = figure(text, name, marker, bench.name)
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    progress("both benches simulate the RTL in Icarus")
    record_cpu(folder)
    return 0


def record_cpu(folder):
    """CPU time of Icarus, for make bench-cost."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "cpu.txt").write_text(f"cpu_seconds = {used.ru_utime + used.ru_stime:.2f}\n")


if __name__ == "__main__":
    sys.exit(main())
