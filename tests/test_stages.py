# Block run measurement tests

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import stages  # noqa: E402
import waveform  # noqa: E402

PS = 1e-12
NS = 1e-9
SHORT = 150 * PS
REACH = 2000 * PS
HELD = 120 * PS
RELEASE = 2.5 * NS
STAGE_FIGURES = {"stage1": (230 * PS, 75 * PS), "stage2": (720 * PS, 355 * PS)}


def latch_output(reset, imbalance, tau):
    """Log-law output edge after the later latch input."""
    return reset + 50 * PS + tau * math.log(REACH / imbalance)


def synthesize(figures=STAGE_FIGURES, recovery=None):
    """Measures of a block run whose stages follow the log law exactly.

    recovery maps (stage, conversion, side) to the spread read at that input's edge;
    every other reading is 1e-4.
    """
    recovery = recovery or {}
    values = {}
    count = len(stages.INPUTS)
    inputs = {}
    for k in range(1, count + 1):
        start = stages.stimulus.stage_start(k) * NS
        inputs[k] = (start + 50 * PS, start + 50 * PS + stages.INPUTS[k - 1] * PS)

    for stage in stages.STAGES:
        tau, t_off = figures[stage]
        outputs = {}
        for k in range(1, count + 1):
            start = stages.stimulus.stage_start(k) * NS
            p, n = inputs[k]
            values[f"{stage}_in_p_{k}"] = p - start
            values[f"{stage}_in_n_{k}"] = n - start
            if k > 2:
                for side, edge in (("p", p), ("n", n)):
                    values[f"{stage}_start_{side}_{k}"] = edge - 20 * PS - start
                    values[f"{stage}_recovery_{side}_{k}"] = recovery.get((stage, k, side), 1e-4)
            if not 1 < k < count:
                outputs[k] = (p + 1 * NS, n + 1 * NS)
                continue
            held_p, held_n = (p + HELD, n + HELD) if stage == "stage2" else (p, n)
            if stage == "stage2":
                values[f"{stage}_held_p_{k}"] = held_p - start
                values[f"{stage}_held_n_{k}"] = held_n - start
            set_a, reset_a = held_p + SHORT, held_n + SHORT + t_off
            set_b, reset_b = held_n + SHORT, held_p + SHORT + t_off
            out_a = latch_output(reset_a, reset_a - set_a, tau)
            out_b = latch_output(reset_b, reset_b - set_b, tau)
            for name, edge in (("set_a", set_a), ("reset_a", reset_a), ("out_a", out_a),
                               ("set_b", set_b), ("reset_b", reset_b), ("out_b", out_b),
                               ("release_p", held_p + RELEASE), ("release_n", held_n + RELEASE)):
                values[f"{stage}_{name}_{k}"] = edge - start
            outputs[k] = (out_a, out_b)

        # Feed stage 2 from stage 1's outputs
        inputs = outputs
    return values


def hand_gain(tau, t_off):
    """Best-fit slope of the log law over the block run's inputs, from the closed form."""
    delta = np.array([stages.INPUTS[k - 1] for k in stages.MEASURED])
    output = tau / PS * np.log((t_off / PS + delta) / (t_off / PS - delta)) - delta
    return np.polyfit(delta, output, 1)[0]


def test_names_match_the_synthesis():
    print("measure names of the deck against a synthetic run")
    assert set(stages.measure_names()) == set(synthesize())


def test_tau_and_offset_delay_of_each_stage():
    print("tau and T_off of both stages recovered from log-law edges")
    found = stages.measure(synthesize())
    for stage, (tau, t_off) in STAGE_FIGURES.items():
        assert found[stage].tau == pytest.approx(tau, rel=1e-4), stage
        assert found[stage].t_off == pytest.approx(t_off, rel=1e-4), stage
        assert found[stage].tau_rms < 0.01 * PS


def test_stage_gain_follows_the_log_law():
    print("stage 1 gain against the closed form, sign kept")
    found = stages.measure(synthesize())
    tau, t_off = STAGE_FIGURES["stage1"]
    assert found["stage1"].gain == pytest.approx(hand_gain(tau, t_off), rel=1e-3)
    assert found["stage1"].gain > 4


def test_stage2_is_timed_from_its_own_inputs():
    print("stage 2 figures do not depend on stage 1's")
    other = dict(STAGE_FIGURES, stage1=(260 * PS, 80 * PS))
    found = stages.measure(synthesize(other))
    assert found["stage2"].tau == pytest.approx(STAGE_FIGURES["stage2"][0], rel=1e-4)
    assert found["stage2"].t_off == pytest.approx(STAGE_FIGURES["stage2"][1], rel=1e-4)


def test_decision_and_margin_at_full_scale():
    print("decision from the earlier held input to the later output, margin to the earlier release")
    values = synthesize()
    found = stages.measure(values)
    k = stages.INPUTS.index(20.0) + 1
    start = stages.stimulus.stage_start(k) * NS
    for stage, held in (("stage1", "in"), ("stage2", "held")):
        edges = {name: start + values[f"{stage}_{name}_{k}"]
                 for name in (f"{held}_p", f"{held}_n", "out_a", "out_b", "release_p", "release_n")}
        later = max(edges["out_a"], edges["out_b"])
        assert found[stage].decision[20.0] == pytest.approx(later - min(edges[f"{held}_p"], edges[f"{held}_n"]))
        assert found[stage].margin[20.0] == pytest.approx(min(edges["release_p"], edges["release_n"]) - later)


@pytest.mark.parametrize("first, second", [(0.02, 0.001), (0.001, 0.02)])
def test_recovery_is_read_at_the_earlier_input_edge(first, second):
    print(f"recovery {first} at IN_P and {second} at IN_N, worst over the conversions")
    k = stages.INPUTS.index(20.0) + 1
    values = synthesize(recovery={("stage2", k, "p"): first, ("stage2", k, "n"): second,
                                  ("stage2", 5, "p"): 0.004})
    found = stages.measure(values)

    # IN_P leads at +20 ps, so its reading counts for the conversion before
    assert found["stage2"].recovery == pytest.approx(max(first, 0.004))
    assert found["stage1"].recovery == pytest.approx(1e-4)


def test_offset_delay_used_up_fails():
    print("R before S fails")
    values = synthesize()
    values["stage1_reset_a_4"], values["stage1_set_a_4"] = values["stage1_set_a_4"], values["stage1_reset_a_4"]
    with pytest.raises(stages.StageError, match="offset delay is used up"):
        stages.measure(values)


def test_edge_in_the_next_conversion_fails():
    print("an output edge counted into the next conversion fails")
    values = synthesize()
    values["stage2_out_b_6"] += 4 * NS
    with pytest.raises(stages.StageError, match="outside"):
        stages.measure(values)


def test_missing_measure_fails():
    print("a missing measure fails")
    values = synthesize()
    del values["stage2_set_b_7"]
    with pytest.raises(stages.StageError, match="stage2_set_b_7"):
        stages.measure(values)


def test_block_results_name_both_stages():
    print("block result lines for the model")
    text = stages.block_results(stages.measure(synthesize()), "synthetic")
    lines = dict(line.split(" = ") for line in text.splitlines() if not line.startswith("#"))
    assert float(lines["stage1.tau_ps"]) == pytest.approx(230, rel=1e-4)
    assert float(lines["stage2.t_off_ps"]) == pytest.approx(355, rel=1e-4)


# Measure reader

def test_measures_read_from_a_log():
    print("values of a ngspice log, repeated prints allowed")
    log = (CASES / "stages_measures.log").read_text()
    found = waveform.read_measures(log, ["stage1_in_p_1", "stage1_set_a_2", "stage1_recovery_p_3"], stages.StageError)
    assert found == {"stage1_in_p_1": pytest.approx(3.512575e-11), "stage1_set_a_2": pytest.approx(2.845163e-10),
                     "stage1_recovery_p_3": pytest.approx(1.260692e-03)}


@pytest.mark.parametrize("case, message", [
    ("stages_measures_failed.log", "failed"),
    ("stages_measures_garbled.log", "cannot read"),
    ("stages_measures_twice.log", "different values"),
    ("stages_measures.log", "no value"),
])
def test_bad_measures_fail(case, message):
    print(f"{case} must fail")
    log = (CASES / case).read_text()
    with pytest.raises(stages.StageError, match=message):
        waveform.read_measures(log, ["stage1_in_p_1", "stage1_set_a_2", "stage1_out_a_2"], stages.StageError)
