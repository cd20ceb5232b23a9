# Run comparison tests

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "compare_runs.py"
CONFIG = "tests/cases/compare_config.toml"
sys.path.insert(0, str(SCRIPT.parent))

import compare_runs  # noqa: E402

BEFORE = {("gain", "tt"): 16.0, ("gain", "ss_cold"): 30.0, ("function", "tt"): 0.0,
          ("offset", "tt, sigma of 3 samples"): 1.5, ("systematic_offset", "tt"): 0.2}
SAMPLES = {1: -1.2, 2: 0.4, 3: 2.1}


def run_folder(base, values=None, samples=None):
    """A run folder with values.csv and one post.log for each offset sample."""
    spec = base / "spec"
    spec.mkdir(parents=True)
    values = BEFORE if values is None else values
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{where}",{value},,schematic' for (row, where), value in values.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for number, value in (SAMPLES if samples is None else samples).items():
        folder = spec / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"transfer: 3 conversions\noffset_ps = {value:.4f}\ngain = 15.1\n")
    return base


def lines_by_key(before, after):
    limits = compare_runs.read_limits(CONFIG)
    return {(line.row, line.where): line for line in compare_runs.compare(before, after, limits)}


# Limits and tolerances

def test_limits_follow_the_include():
    print("reading the rows of a configuration and of the file that it includes")
    limits = compare_runs.read_limits(CONFIG)
    assert sorted(limits) == ["function", "gain", "offset", "systematic_offset"]
    assert limits["function"].count and not limits["gain"].count
    assert limits["offset"].sampled


def test_tolerance_is_a_tenth_of_the_nearer_limit():
    print("taking the nearer of two limits, whichever side it is on")
    limits = compare_runs.read_limits(CONFIG)
    assert compare_runs.tolerance(limits["gain"], 16.0) == pytest.approx(0.8)
    assert compare_runs.tolerance(limits["gain"], 30.0) == pytest.approx(0.2)
    assert compare_runs.tolerance(limits["gain"], 10.0) == pytest.approx(0.2)
    assert compare_runs.tolerance(limits["systematic_offset"], 0.2) == pytest.approx(0.08)
    assert compare_runs.tolerance(limits["systematic_offset"], -0.2) == pytest.approx(0.08)
    assert compare_runs.tolerance(limits["function"], 0.0) == 0.0
    assert compare_runs.tolerance(limits["offset"], 1.5) == pytest.approx(0.05)


# Comparisons

def test_same_run_moves_nothing(tmp_path):
    print("comparing a run with itself")
    before = run_folder(tmp_path / "before")
    after = run_folder(tmp_path / "after")
    lines = lines_by_key(before, after)
    assert len(lines) == 5 + 3
    assert not any(line.moved for line in lines.values())


def test_moves_are_judged_against_their_own_limit(tmp_path):
    print("moving the tt gain by 0.5 and the ss_cold gain by 0.3")
    before = run_folder(tmp_path / "before")
    values = dict(BEFORE)
    values[("gain", "tt")] = 16.5
    values[("gain", "ss_cold")] = 30.3
    after = run_folder(tmp_path / "after", values)
    lines = lines_by_key(before, after)
    assert not lines[("gain", "tt")].moved
    assert lines[("gain", "ss_cold")].moved


def test_count_must_stay_the_same(tmp_path):
    print("one more error in a count")
    before = run_folder(tmp_path / "before")
    values = dict(BEFORE)
    values[("function", "tt")] = 1.0
    after = run_folder(tmp_path / "after", values)
    assert lines_by_key(before, after)[("function", "tt")].moved


@pytest.mark.parametrize("sigma, moved", [(1.54, False), (1.46, False), (1.56, True), (1.44, True)])
def test_sigma_within_its_own_tolerance(tmp_path, sigma, moved):
    print(f"offset sigma 1.5 ps becomes {sigma} ps")
    before = run_folder(tmp_path / "before")
    values = dict(BEFORE)
    values[("offset", "tt, sigma of 3 samples")] = sigma
    after = run_folder(tmp_path / "after", values)
    assert lines_by_key(before, after)[("offset", "tt, sigma of 3 samples")].moved is moved


def test_each_sample_within_a_tenth_of_a_picosecond(tmp_path):
    print("moving sample 2 by 0.15 ps and sample 3 by 0.05 ps")
    before = run_folder(tmp_path / "before")
    after = run_folder(tmp_path / "after", samples={1: -1.2, 2: 0.55, 3: 2.05})
    lines = lines_by_key(before, after)
    assert [lines[("offset", f"sample {k}")].moved for k in (1, 2, 3)] == [False, True, False]


def test_command_exit_status(tmp_path):
    print("exit 1 once a figure has moved, 0 otherwise")
    before = run_folder(tmp_path / "before")
    same = run_folder(tmp_path / "same")
    values = dict(BEFORE)
    values[("systematic_offset", "tt")] = 0.3
    moved = run_folder(tmp_path / "moved", values)
    result = subprocess.run([sys.executable, str(SCRIPT), CONFIG, str(before), str(same)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), CONFIG, str(before), str(moved)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "MOVED" in result.stdout and "1 moved" in result.stderr


# Faults

def test_missing_figure_fails(tmp_path):
    print("a figure of the earlier run missing from the later one")
    before = run_folder(tmp_path / "before")
    values = dict(BEFORE)
    del values[("gain", "ss_cold")]
    after = run_folder(tmp_path / "after", values)
    with pytest.raises(compare_runs.CompareError, match="no figure for gain at ss_cold"):
        lines_by_key(before, after)


def test_missing_sample_fails(tmp_path):
    print("a mismatch sample missing from the later run")
    before = run_folder(tmp_path / "before")
    after = run_folder(tmp_path / "after", samples={1: -1.2, 2: 0.4})
    with pytest.raises(compare_runs.CompareError, match="samples"):
        lines_by_key(before, after)


def garble_values(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("16.0", "16.0 ps", 1))


def garble_sample_log(run):
    (run / "spec" / "offset" / "tt_sample_2" / "post.log").write_text("transfer: error: cannot pair inputs\n")


@pytest.mark.parametrize("garble, message", [
    (garble_values, "unparsed record"),
    (garble_sample_log, "0 lines 'offset_ps"),
])
def test_garbled_run_fails(tmp_path, garble, message):
    print(f"a later run with {garble.__name__.replace('_', ' ')}")
    before = run_folder(tmp_path / "before")
    after = run_folder(tmp_path / "after")
    garble(after)
    with pytest.raises(compare_runs.CompareError, match=message):
        lines_by_key(before, after)


def test_missing_run_fails(tmp_path):
    print("a run folder with no values.csv")
    before = run_folder(tmp_path / "before")
    with pytest.raises(compare_runs.CompareError, match="no such file"):
        lines_by_key(before, tmp_path / "nothing")
    shutil.rmtree(before)
