# Model bench deck tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


def test_top_cell_keeps_the_subcircuit_without_its_includes(tmp_path):
    print("tda_top without its own includes, the sequencer first")
    sequencer = tmp_path / "tda_seq.sp"
    sequencer.write_text(".subckt tda_seq A\n.ends\n")
    text = model.top_cell(ROOT / "ip" / "tda_top.sp", sequencer)
    assert text.splitlines()[0] == f".include {sequencer.resolve()}"
    assert ".subckt tda_top" in text and ".ends tda_top" in text
    assert "tda_stage1.sp" not in text and "tda_stage2.sp" not in text
    assert "xs1 IN_P IN_N s2p s2n sleep clamp1 VDD VSS tda_stage1" in text


def test_top_cell_without_the_subcircuit_fails(tmp_path):
    print("a top file without .subckt tda_top fails")
    sequencer = tmp_path / "tda_seq.sp"
    sequencer.write_text(".subckt tda_seq A\n.ends\n")
    other = tmp_path / "top.sp"
    other.write_text(".include tda_stage1.sp\n.subckt nokit_top A\n.ends\n")
    with pytest.raises(model.ModelBenchError, match="no .subckt tda_top"):
        model.top_cell(other, sequencer)
    with pytest.raises(model.ModelBenchError, match="no such file"):
        model.top_cell(ROOT / "ip" / "tda_top.sp", tmp_path / "missing.sp")


def test_sweep_deck_runs_on_the_run_folder_cells():
    print("the sweep deck with the run folder's header, cells and top, other includes absolute")
    text = model.sweep_deck()
    lines = text.splitlines()
    start = lines.index(".include header.spice")
    assert lines[start:start + 3] == [".include header.spice", ".include cells.spice", ".include top.spice"]
    assert f".include {ROOT / 'benches' / 'fixture.inc'}" in lines
    assert f".include {ROOT / 'benches' / 'stimulus' / 'sweep.inc'}" in lines
    assert "ip/tda_top.sp" not in text
    assert lines[0] == (ROOT / "benches" / "sweep.sp").read_text().splitlines()[0]


def test_sweep_deck_without_the_top_include_fails(tmp_path):
    print("a sweep deck that does not include ip/tda_top.sp once fails")
    deck = tmp_path / "sweep.sp"
    deck.write_text("TDA transfer sweep\n.include benches/fixture.inc\n.end\n")
    with pytest.raises(model.ModelBenchError, match="expected one line"):
        model.sweep_deck(deck)
    deck.write_text("TDA transfer sweep\n.include ip/tda_top.sp\n.include benches/nokit.inc\n.end\n")
    with pytest.raises(model.ModelBenchError, match="does not exist"):
        model.sweep_deck(deck)


def test_missing_environment_fails(monkeypatch):
    print("the bench without signoff's environment fails")
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelBenchError, match="not set"):
        model.environment()
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    monkeypatch.setenv("SIGNOFF_HEADER", str(ROOT / "README.md"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "README.md"))
    with pytest.raises(model.ModelBenchError, match="is not a number"):
        model.environment()


def test_bench_prints_the_gain_error_of_a_known_pair(tmp_path, monkeypatch):
    print("the whole command on a synthetic block run and a synthetic sweep of known gain")
    sys.path.insert(0, str(ROOT / "tests"))
    import test_stages

    # Stand in for both simulations
    monkeypatch.setattr(model.stages, "run", lambda folder, header, netlists: test_stages.synthesize())
    monkeypatch.setattr(model.waveform, "simulate", lambda folder, name, text, error: "")
    monkeypatch.setattr(model.transfer, "read_wrdata", lambda path: {})
    monkeypatch.setattr(model.transfer, "measure_sweep", lambda data, vdd: {"gain": 16.0, "linearity_pct": 2.0})
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    figures = model.run()

    # The model's gain from the synthetic stages' tau and T_off, by the closed form
    sys.path.insert(0, str(ROOT / "model"))
    import tda
    (tau1, t_off1), (tau2, t_off2) = (test_stages.STAGE_FIGURES[name] for name in ("stage1", "stage2"))
    stages = [tda.Stage(tau1 / 1e-12, t_off1 / 1e-12), tda.Stage(tau2 / 1e-12, t_off2 / 1e-12)]
    expected = tda.transfer(stages).gain
    assert figures["model_gain"] == pytest.approx(expected, rel=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(100 * abs(expected / 16.0 - 1), rel=1e-3)
    assert figures["tau1_ps"] == pytest.approx(230, rel=1e-4) and figures["t_off2_ps"] == pytest.approx(355, rel=1e-4)
    assert (tmp_path / "run" / "blocks.txt").is_file()
