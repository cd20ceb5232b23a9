# Build steps of the README's main command

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Steps that the nominal sweep needs, in the order that they must run
STEPS = [
    ("python environment", r"python3 -m venv build/venv"),
    ("sequencer synthesis", r"yosys -q -c scripts/synth_seq\.tcl"),
    ("sequencer netlist", r"scripts/seq_spice\.py build/logic/tda_seq\.v build/logic/tda_seq\.sp"),
    ("stage-1 layout", r"layout/tda_stage1\.py"),
    ("stage-1 extraction", r"signoff extract layout/extract\.toml tda_stage1"),
    ("merged extraction", r"scripts/merge_parallel\.py"),
    ("nominal sweep", r"signoff sim signoff/tda\.toml sweep --corner tt --samples 0"),
    ("transfer table", r"benches/transfer\.py sweep .*--file build/signoff/tda\.sim\.sweep/spec/sweep/tt/sweep\.dat"),
]


def main_command():
    """The command that the README gives for the main job."""
    text = (ROOT / "README.md").read_text()
    start = text.index("Run the main job")
    match = re.search(r"^    (make [^\n]+)$", text[start:], flags=re.MULTILINE)
    assert match, "the README gives no indented make command after 'Run the main job'"
    return match.group(1).split()


def clean_tree(destination):
    """Copy the files that git tracks into a tree with no build folder."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    if listed.returncode != 0:
        pytest.fail(f"git ls-files failed: {listed.stderr.strip()}")
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return destination


def test_main_command_builds_what_it_simulates(tmp_path):
    command = main_command()
    print(f"dry run of {' '.join(command)} in a clean tree")
    assert command[:2] == ["make", "sweep"], command
    tree = clean_tree(tmp_path / "tree")
    assert not (tree / "build").exists()
    result = subprocess.run([*command[:1], "-n", *command[1:]], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    last = -1
    for label, pattern in STEPS:
        found = [k for k, line in enumerate(lines) if re.search(pattern, line)]
        assert found, f"{label}: no step matches {pattern!r} in\n{result.stdout}"
        assert found[0] > last, f"{label} runs before the step that it needs"
        last = found[0]


def test_sweep_runs_no_mismatch_samples(tmp_path):
    print("the sweep target asks for the nominal run alone")
    tree = clean_tree(tmp_path / "tree")
    result = subprocess.run(["make", "-n", "sweep", "CORNER=ss_hot"], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    sims = [line for line in result.stdout.splitlines() if line.startswith("signoff sim ")]
    assert sims == ["signoff sim signoff/tda.toml sweep --corner ss_hot --samples 0"]
