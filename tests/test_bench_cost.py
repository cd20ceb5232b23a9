# Bench cost table tests

import shutil
import subprocess
import sys
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "bench_cost.py"
sys.path.insert(0, str(SCRIPT.parent))

import bench_cost  # noqa: E402


def deck_folder(base, bench, where, log="cost_deck.log"):
    folder = base / "spec" / bench / where
    folder.mkdir(parents=True)
    shutil.copy(CASES / "cost_deck.sp", folder / "run.sp")
    shutil.copy(CASES / log, folder / "run.log")
    return folder


def command_folder(base, bench, where):
    folder = base / "spec" / bench / where
    folder.mkdir(parents=True)
    for name in ("cost_trial", "cost_noise"):
        shutil.copy(CASES / f"{name}.sp", folder / f"{name}.sp")
        shutil.copy(CASES / f"{name}.log", folder / f"{name}.log")
    return folder


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# Numbers and edges

def test_spice_numbers():
    print("reading SPICE numbers with suffixes")
    assert bench_cost.spice_number("29.5n") == pytest.approx(29.5e-9)
    assert bench_cost.spice_number("5p") == pytest.approx(5e-12)
    assert bench_cost.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert bench_cost.spice_number("1.052500000e-08") == pytest.approx(10.525e-9)
    with pytest.raises(bench_cost.CostError):
        bench_cost.spice_number("5x5")


def test_edges_of_both_inputs_make_one_conversion():
    print("counting conversions of the offset-like deck")
    text = (CASES / "cost_deck.sp").read_text()
    assert bench_cost.conversions(text) == 3


def test_lone_edge_is_a_conversion():
    print("counting a lone IN_N edge as its own conversion")
    text = (CASES / "cost_trial.sp").read_text()
    assert bench_cost.conversions(text) == 2


def test_rising_edges_only():
    print("taking rising edges, not falling ones")
    edges = bench_cost.rising_edges("0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0 5n 0 5.05n 1.8")
    assert edges == pytest.approx([1.05e-9, 5.05e-9])


# Runs

def test_deck_run(tmp_path):
    print("reading one deck run")
    folder = deck_folder(tmp_path, "offset", "tt_sample_1")
    (run,) = bench_cost.folder_runs(folder)
    assert run.seconds == pytest.approx(41.25)
    assert run.simulated == pytest.approx(29.5e-9)
    assert run.points == 5907
    assert run.conversions == 3


def test_command_runs_add_up(tmp_path):
    print("adding the runs of a command bench, a noise run among them")
    tmp_path.mkdir(exist_ok=True)
    command_folder(tmp_path, "recovery", "tt")
    rows = bench_cost.collect(tmp_path)
    assert len(rows) == 1
    row = rows[0]
    assert row.runs == 2
    assert row.seconds == pytest.approx(15.5)
    assert row.simulated == pytest.approx(10.5e-9)
    assert row.points == 2100
    assert row.conversions == 2


def test_rows_in_folder_order(tmp_path):
    print("one row for each corner, the larger cost in either place")
    command_folder(tmp_path, "recovery", "ss_hot")
    deck_folder(tmp_path, "recovery", "ff_cold")
    rows = bench_cost.collect(tmp_path)
    assert [row.where for row in rows] == ["ff_cold", "ss_hot"]
    assert [row.seconds for row in rows] == pytest.approx([41.25, 15.5])
    other = tmp_path / "other"
    command_folder(other, "recovery", "ff_cold")
    deck_folder(other, "recovery", "ss_hot")
    rows = bench_cost.collect(other)
    assert [row.seconds for row in rows] == pytest.approx([15.5, 41.25])


def test_table_totals(tmp_path):
    print("printing the table and its totals")
    deck_folder(tmp_path / "tda", "offset", "tt_sample_1")
    deck_folder(tmp_path / "tda", "offset", "tt_sample_2")
    command_folder(tmp_path / "tda", "recovery", "tt")
    result = run_script(tmp_path / "tda")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    total = [line for line in lines if line.startswith("all ")]
    assert len(total) == 1 and total[0].split()[-2:] == ["4", "98.0"]
    offset = [line for line in lines if line.startswith("tda ") and " offset " in line and "tt_sample" not in line]
    assert offset[0].split()[-2:] == ["2", "82.5"]


# Faults

@pytest.mark.parametrize("log, message", [
    ("cost_no_rusage.log", "Total elapsed time"),
    ("cost_garbled.log", "unparsed total elapsed time"),
    ("cost_no_points.log", "Transient timepoints"),
    (None, "no such log"),
])
def test_bad_log_fails(tmp_path, log, message):
    print(f"failing on {log or 'a missing log'}")
    folder = deck_folder(tmp_path, "offset", "tt_sample_1", log=log or "cost_deck.log")
    if log is None:
        (folder / "run.log").unlink()
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_run_folder_fails(tmp_path):
    print("failing where no sign-off run is")
    result = run_script(tmp_path / "nothing")
    assert result.returncode == 1
    assert "no spec folder" in result.stderr


def test_fault_runs_are_listed_last(tmp_path):
    print("listing a fault's reruns after the sign-off's own runs")
    deck_folder(tmp_path, "sweep", "tt")
    fault = tmp_path / "faults" / "stage2_latch_load" / "run"
    deck_folder(fault, "sweep", "tt")
    rows = bench_cost.collect(tmp_path)
    assert [row.config for row in rows] == [tmp_path.name, f"{tmp_path.name} fault stage2_latch_load"]


def test_plain_deck_runs_in_subfolders(tmp_path):
    print("a command bench that runs benches/stages.sp and its own sweep deck in folders of their own")
    folder = tmp_path / "spec" / "model" / "tt"
    (folder / "block").mkdir(parents=True)
    (folder / "sweep").mkdir()
    (folder / "command.log").write_text("model: corner tt\n")
    shutil.copy(CASES / "cost_deck.log", folder / "block" / "stages.log")
    (folder / "sweep" / "sweep.sp").write_text(
        f"TDA transfer sweep\n.include {ROOT / 'benches' / 'stimulus' / 'sweep.inc'}\n.control\ntran 5p 85.5n\n.endc\n")
    shutil.copy(CASES / "cost_deck.log", folder / "sweep" / "sweep.log")
    runs = bench_cost.folder_runs(folder)
    assert len(runs) == 2
    block, sweep = runs

    # The stage deck's 11 conversions and the sweep's 17 come from the stimulus that they include
    assert block.conversions == 11 and block.simulated == pytest.approx(49.5e-9)
    assert sweep.conversions == 17 and sweep.simulated == pytest.approx(85.5e-9)
    assert block.seconds == sweep.seconds == pytest.approx(41.25)


def test_log_without_a_deck_fails(tmp_path):
    print("a log that no deck belongs to fails")
    folder = tmp_path / "spec" / "model" / "tt" / "block"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "cost_deck.log", folder / "nokit.log")
    with pytest.raises(bench_cost.CostError, match="no deck beside it"):
        bench_cost.folder_runs(folder.parent)


def test_command_without_ngspice_records_its_cpu(tmp_path):
    print("the flow's folder: its own CPU record, the flow's many logs left aside")
    folder = tmp_path / "spec" / "flow" / "tt"
    (folder / "logs").mkdir(parents=True)
    (folder / "logs" / "5_2_route.log").write_text("[INFO DRT-0199] Number of violations = 0.\n")
    (folder / "cpu.txt").write_text("cpu_seconds = 75.40\n")
    (run,) = bench_cost.folder_runs(folder)
    assert run.seconds == pytest.approx(75.4) and run.simulated == 0 and run.points == 0


@pytest.mark.parametrize("text, message", [("cpu_seconds = many\n", "unparsed"), ("seconds = 3\n", "0 lines"),
                                           ("cpu_seconds = -1\n", "not a time")])
def test_bad_cpu_record_fails(tmp_path, text, message):
    print(f"{text!r} must fail")
    (tmp_path / "cpu.txt").write_text(text)
    with pytest.raises(bench_cost.CostError, match=message):
        bench_cost.folder_runs(tmp_path)
