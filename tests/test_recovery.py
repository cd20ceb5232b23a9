# Recovery bench tests

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "recovery.py"
sys.path.insert(0, str(SCRIPT.parent))

import recovery  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
RAMP = 50e-12
GRID = 5e-12
GAIN = 16.0
LATENCY = 2.0 * NS
OUTPUT_WIDTH = 1.5 * NS
STAGE_DELAY = 0.6 * NS
LATCH_DELAY = 0.8 * NS
POINT = 48.3 * PS


# Search

def step_decision(crossing, rising=True):
    return lambda delta: (1 if delta > crossing else -1) * (1 if rising else -1)


@pytest.mark.parametrize("first, second", [(40 * PS, 50 * PS), (50 * PS, 40 * PS)])
def test_bisect_finds_known_crossing(first, second):
    point, width = recovery.bisect(step_decision(47.123 * PS), first, second, 10)
    assert width == pytest.approx(10 * PS / 2 ** 10)
    assert abs(point - 47.123 * PS) <= width / 2


@pytest.mark.parametrize("first, second", [(40 * PS, 50 * PS), (50 * PS, 40 * PS)])
def test_bisect_falling_decision(first, second):
    point, width = recovery.bisect(step_decision(42.9 * PS, rising=False), first, second, 12)
    assert abs(point - 42.9 * PS) <= width / 2
    assert width == pytest.approx(10 * PS / 2 ** 12)


def test_bisect_runs_each_step_once():
    calls = []

    def decide(delta):
        calls.append(delta)
        return 1 if delta > 44 * PS else -1

    recovery.bisect(decide, 40 * PS, 50 * PS, 7)
    assert len(calls) == 7 + 2


@pytest.mark.parametrize("first, second", [(40 * PS, 45 * PS), (55 * PS, 50 * PS)])
def test_bisect_without_crossing_fails(first, second):
    with pytest.raises(recovery.RecoveryError, match="decide the same way"):
        recovery.bisect(step_decision(47 * PS), first, second, 10)


def test_bisect_needs_a_step():
    with pytest.raises(recovery.RecoveryError, match="bisection steps"):
        recovery.bisect(step_decision(47 * PS), 40 * PS, 50 * PS, 0)


def test_bracket_takes_the_lower_flip():
    # Latch B flips to qb high over a window and back above it, as stage 1 does past its own offset delay
    def window(delta):
        return 1 if 48.3 * PS < delta < 86 * PS else -1

    low, high = recovery.find_bracket(window, 20 * PS, 10 * PS, 15)
    assert (low, high) == (pytest.approx(40 * PS), pytest.approx(50 * PS))
    point, _ = recovery.bisect(window, low, high, 10)
    assert point == pytest.approx(48.3 * PS, abs=0.01 * PS)


def test_bracket_without_flip_fails():
    with pytest.raises(recovery.RecoveryError, match="never flips"):
        recovery.find_bracket(step_decision(200 * PS), 20 * PS, 10 * PS, 15)


# Trials

def pulses(time, edges, high=VDD, ramp=RAMP):
    """Sum of pulses given as (rise, fall) pairs timed at their mid-points; a fall of inf never comes."""
    value = np.zeros_like(time)
    for rise, fall in edges:
        value += np.clip((time - rise + ramp / 2) / ramp, 0, 1)
        if np.isfinite(fall):
            value -= np.clip((time - fall + ramp / 2) / ramp, 0, 1)
    return high * value


def trial_data(delta, difference, measured=None, latch_fall=None, latch_rise=True):
    measured = delta if measured is None else measured
    start = recovery.FIRST_EDGE + recovery.PERIOD
    time = np.arange(0, start + recovery.TRIAL_LENGTH, GRID)
    rises_p = [recovery.FIRST_EDGE, recovery.FIRST_EDGE + recovery.PERIOD - measured / 2]
    rises_n = [recovery.FIRST_EDGE, recovery.FIRST_EDGE + recovery.PERIOD + measured / 2]
    data = {"time": time}
    data["v(in_p)"] = pulses(time, [(rise, rise + recovery.HIGH_TIME) for rise in rises_p])
    data["v(in_n)"] = pulses(time, [(rise, rise + recovery.HIGH_TIME) for rise in rises_n])
    fall = start + 3.0 * NS if latch_fall is None else latch_fall
    # the warm-up's latch inputs are still held at the trial's input edge, as stage 2 holds them
    for name in recovery.LATCH_B_INPUTS:
        trial = [(rises_p[1] + LATCH_DELAY, fall)] if latch_rise else []
        data[name] = pulses(time, [(rises_p[0] + LATCH_DELAY, start + 0.4 * NS)] + trial)
    # the latch develops its sign late, so a read at the trial's input edge would see none
    late = np.clip((time - (fall - 0.5 * NS)) / (0.1 * NS), 0, 1)
    data["v(xs2.qb)"] = 1.0 + late * difference / 2
    data["v(xs2.qbb)"] = 1.0 - late * difference / 2
    return data, start


@pytest.mark.parametrize("difference, side", [(0.003, 1), (-0.003, -1)])
def test_trial_sign(difference, side):
    data, start = trial_data(48 * PS, difference)
    found, value, at = recovery.trial_decision(data, VDD, 48 * PS, start)
    assert found == side
    assert value == pytest.approx(difference)
    assert at == pytest.approx(start + 3.0 * NS - recovery.READ_BEFORE_FALL, abs=2 * GRID)


def test_trial_read_before_the_inputs_fall():
    # an earlier fall moves the read with it, and the sign is still the one developed by then
    data, start = trial_data(48 * PS, -0.003, latch_fall=start_plus(2.5 * NS))
    found, value, at = recovery.trial_decision(data, VDD, 48 * PS, start)
    assert found == -1
    assert at == pytest.approx(start + 2.5 * NS - recovery.READ_BEFORE_FALL, abs=2 * GRID)


def test_trial_without_latch_inputs_fails():
    data, start = trial_data(48 * PS, 0.003, latch_rise=False)
    with pytest.raises(recovery.RecoveryError, match="never rises"):
        recovery.trial_decision(data, VDD, 48 * PS, start)


def test_trial_still_deciding_is_read_at_its_end():
    data, start = trial_data(48 * PS, 0.003, latch_fall=float("inf"))
    data["v(xs2.qb)"] = np.full_like(data["time"], 1.0 - 0.002)
    data["v(xs2.qbb)"] = np.full_like(data["time"], 1.0 + 0.002)
    found, value, at = recovery.trial_decision(data, VDD, 48 * PS, start)
    assert found == -1
    assert at == pytest.approx(data["time"][-1] - recovery.STEP)


def test_trial_input_not_as_driven_fails():
    data, start = trial_data(48 * PS, 0.003, measured=49 * PS)
    with pytest.raises(recovery.RecoveryError, match="was driven"):
        recovery.trial_decision(data, VDD, 48 * PS, start)


def start_plus(offset):
    return recovery.FIRST_EDGE + recovery.PERIOD + offset


# Decks

def test_deck_connects_both_stages():
    slots = recovery.schedule(POINT)
    text = recovery.deck("Recovery", "header.spice", "cells.spice", VDD, [slot.conversion for slot in slots],
                         recovery.stop_time(slots), recovery.JUDGED_PROBES, "judged.dat")
    assert "xs1 in_p in_n s2p s2n sleep clamp vdd 0 tda_stage1" in text
    assert "xs2 s2p s2n out_p out_n sleep clamp vdd 0 tda_stage2" in text
    assert f".include {recovery.CELLS}" in text
    assert "tran 5p 80.000000n 0 5p" in text
    assert "xloadn out_n 0 0 vload vload loadn sky130_fd_sc_hd__buf_4" in text


def test_schedule_and_lone_pulses():
    slots = recovery.schedule(POINT)
    assert len(slots) == 3 + 4 * 4
    rises_p, rises_n = recovery.edge_times([slot.conversion for slot in slots])
    assert rises_p[3] == pytest.approx(recovery.FIRST_EDGE + 3 * recovery.PERIOD - POINT / 2)
    assert rises_n[3] - rises_p[3] == pytest.approx(POINT)
    assert rises_n[7] - rises_p[7] == pytest.approx(-POINT)
    assert rises_n[11] is None and rises_p[11] is not None
    assert rises_p[15] is None and rises_n[15] is not None
    points = recovery.pwl(VDD, rises_n).split()
    assert len(points) == 2 * (1 + 4 * 18)


# Judged runs

def index(slots, event, position):
    return next(k for k, slot in enumerate(slots) if slot.event == event and slot.position == position)


def clean_outputs(slots, gain=GAIN, offset=0.0):
    """Output pulses of a circuit that loses only each event's own conversion."""
    outputs = []
    for k, slot in enumerate(slots):
        start = recovery.FIRST_EDGE + k * recovery.PERIOD
        event = slot.position == 0 and slot.event != recovery.REFERENCE
        if event:
            sides = {"metastable_b": "p", "metastable_a": "n", "lone_p": "p", "lone_n": "n"}
            rise = start + LATENCY
            outputs.append({"p": [], "n": []})
            outputs[-1][sides[slot.event]].append((rise, rise + OUTPUT_WIDTH))
            continue
        output = gain * (slot.conversion.delta - offset)
        rise_p, rise_n = start + LATENCY - output / 2, start + LATENCY + output / 2
        outputs.append({"p": [(rise_p, rise_p + OUTPUT_WIDTH)], "n": [(rise_n, rise_n + OUTPUT_WIDTH)]})
    return outputs


def judged_data(slots, outputs, latches=None):
    time = np.arange(0, recovery.stop_time(slots) + GRID / 2, GRID)
    rises_p, rises_n = recovery.edge_times([slot.conversion for slot in slots])
    inputs = {"p": [(rise, rise + recovery.HIGH_TIME) for rise in rises_p if rise is not None],
              "n": [(rise, rise + recovery.HIGH_TIME) for rise in rises_n if rise is not None]}
    data = {"time": time}
    data["v(in_p)"] = pulses(time, inputs["p"])
    data["v(in_n)"] = pulses(time, inputs["n"])
    data["v(s2p)"] = pulses(time, [(rise + STAGE_DELAY, fall + STAGE_DELAY) for rise, fall in inputs["p"]])
    data["v(s2n)"] = pulses(time, [(rise + STAGE_DELAY, fall + STAGE_DELAY) for rise, fall in inputs["n"]])
    for side, names in (("p", ("v(xs2.sa)", "v(xs2.rb)")), ("n", ("v(xs2.sb)", "v(xs2.ra)"))):
        for name in names:
            data[name] = pulses(time, [(rise + LATCH_DELAY, fall + LATCH_DELAY) for rise, fall in inputs[side]])
    for name in recovery.LATCH_A + recovery.LATCH_B:
        data[name] = np.full_like(time, VDD)
    data.update(latches or {})
    data["v(out_p)"] = pulses(time, [pair for conversion in outputs for pair in conversion["p"]])
    data["v(out_n)"] = pulses(time, [pair for conversion in outputs for pair in conversion["n"]])
    return data


def judge(outputs, slots=None, **options):
    slots = slots or recovery.schedule(POINT)
    figures, verdicts = recovery.judge_run(judged_data(slots, outputs, **options), VDD, slots)
    return figures, verdicts


def test_clean_run():
    slots = recovery.schedule(POINT)
    figures, verdicts = judge(clean_outputs(slots), slots)
    assert figures["errors"] == 0
    assert all(figures[f"lost_{event}"] == 0 for event in recovery.EVENTS)
    assert figures["stray_edges"] == 0
    assert figures["stuck_outputs"] == 0
    assert figures["full_scale_ps"] == pytest.approx(GAIN * 20, abs=0.01)

    # Each event's own conversion has one edge only and is not judged
    for event in recovery.EVENTS:
        assert verdicts[index(slots, event, 0)].missing


@pytest.mark.parametrize("event, position, side", [("metastable_b", 2, "n"), ("lone_n", 3, "p")])
def test_missing_edge(event, position, side):
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    outputs[index(slots, event, position)][side] = []
    figures, _ = judge(outputs, slots)
    assert figures["errors"] == 1
    assert figures[f"lost_{event}"] == 1


def test_wrong_sign():
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    k = index(slots, "lone_p", 2)
    outputs[k]["p"], outputs[k]["n"] = outputs[k]["n"], outputs[k]["p"]
    figures, verdicts = judge(outputs, slots)
    assert figures["errors"] == 1
    assert verdicts[k].wrong_sign


def test_stuck_output():
    # OUT_P rises at the mirror event and never falls again
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    k = index(slots, "metastable_a", 0)
    outputs[k]["p"] = [(recovery.FIRST_EDGE + k * recovery.PERIOD + LATENCY, np.inf)]
    for later in outputs[k + 1:]:
        later["p"] = []
    figures, _ = judge(outputs, slots)
    assert figures["stuck_outputs"] == 1
    assert figures["errors"] == 3 * 2 + 1


def test_stuck_after_the_last_conversion():
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    rise, _ = outputs[-1]["n"][0]
    outputs[-1]["n"] = [(rise, np.inf)]
    figures, verdicts = judge(outputs, slots)
    assert not verdicts[-1].error
    assert figures["errors"] == 1


def test_extra_edge():
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    k = index(slots, "metastable_a", 3)
    rise, fall = outputs[k]["p"][0]
    outputs[k]["p"] = [(rise, rise + 0.3 * NS), (rise + 0.6 * NS, fall)]
    figures, verdicts = judge(outputs, slots)
    assert figures["errors"] == 1
    assert verdicts[k].extra


@pytest.mark.parametrize("event", recovery.EVENTS)
def test_first_after_is_not_judged(event):
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    outputs[index(slots, event, 1)]["n"] = []
    figures, _ = judge(outputs, slots)
    assert figures["errors"] == 0
    assert figures[f"lost_{event}"] == 1


@pytest.mark.parametrize("factor, error", [(1.07, False), (0.93, False), (1.13, True), (0.87, True)])
def test_distance_from_reference(factor, error):
    # 10% of full scale is 32 ps; the -20 ps output of -320 ps is scaled about its mid-point
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    k = index(slots, "metastable_b", 2)
    start = recovery.FIRST_EDGE + k * recovery.PERIOD
    output = factor * GAIN * -20 * PS
    outputs[k]["p"] = [(start + LATENCY - output / 2, start + LATENCY - output / 2 + OUTPUT_WIDTH)]
    outputs[k]["n"] = [(start + LATENCY + output / 2, start + LATENCY + output / 2 + OUTPUT_WIDTH)]
    figures, verdicts = judge(outputs, slots)
    assert figures["errors"] == int(error)
    assert verdicts[k].off_reference == error
    assert not verdicts[k].wrong_sign


@pytest.mark.parametrize("offset, error", [(1.5 * PS, True), (0.5 * PS, False)])
def test_sign_against_the_line_zero(offset, error):
    # A 0 ps follower with a small positive output is wrong only where the zero lies 1 ps or more away
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots, offset=offset)
    k = index(slots, "lone_n", 3)
    start = recovery.FIRST_EDGE + k * recovery.PERIOD
    output = 4 * PS
    outputs[k]["p"] = [(start + LATENCY - output / 2, start + LATENCY - output / 2 + OUTPUT_WIDTH)]
    outputs[k]["n"] = [(start + LATENCY + output / 2, start + LATENCY + output / 2 + OUTPUT_WIDTH)]
    figures, verdicts = judge(outputs, slots)
    assert verdicts[k].wrong_sign == error
    assert not verdicts[k].off_reference
    assert figures["errors"] == int(error)


def test_reference_without_edge_fails():
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    outputs[1]["p"] = []
    with pytest.raises(recovery.RecoveryError, match="reference conversion at -20 ps"):
        judge(outputs, slots)


def test_unscheduled_input_edge_fails():
    slots = recovery.schedule(POINT)
    data = judged_data(slots, clean_outputs(slots))
    k = index(slots, "lone_p", 0)
    rise = recovery.FIRST_EDGE + k * recovery.PERIOD
    data["v(in_n)"] = data["v(in_n)"] + pulses(data["time"], [(rise, rise + recovery.HIGH_TIME)])
    with pytest.raises(recovery.RecoveryError, match="rising edges of v\\(in_n\\)"):
        recovery.judge_run(data, VDD, slots)


def test_run_short_of_its_tail_fails():
    slots = recovery.schedule(POINT)
    data = judged_data(slots, clean_outputs(slots))
    kept = data["time"] <= recovery.stop_time(slots) - 1 * NS
    data = {name: values[kept] for name, values in data.items()}
    with pytest.raises(recovery.RecoveryError, match="before the end of its tail"):
        recovery.judge_run(data, VDD, slots)


def test_missing_column_fails():
    slots = recovery.schedule(POINT)
    data = judged_data(slots, clean_outputs(slots))
    del data["v(xs2.qbb)"]
    with pytest.raises(recovery.RecoveryError, match=r"missing column v\(xs2.qbb\)"):
        recovery.judge_run(data, VDD, slots)


@pytest.mark.parametrize("case, message", [("recovery_missing_out_n.dat", r"missing column v\(out_n\)"),
                                           ("recovery_garbled_line.dat", r":4: unparsed line")])
def test_bad_file_fails(case, message):
    with pytest.raises(recovery.RecoveryError, match=message):
        recovery.read_table(CASES / case, recovery.JUDGED_PROBES)


# Latch reading

@pytest.mark.parametrize("apart", [0.004, 1.2])
def test_latch_reading(apart):
    slots = recovery.schedule(POINT)
    k = index(slots, "metastable_b", 0)
    start = recovery.FIRST_EDGE + k * recovery.PERIOD
    time = np.arange(0, recovery.stop_time(slots) + GRID / 2, GRID)
    swing = np.clip((time - start - 1.5 * NS) / (0.5 * NS), 0, 1) * apart
    latches = {"v(xs2.qb)": 1.0 + swing / 2, "v(xs2.qbb)": 1.0 - swing / 2}
    data = judged_data(slots, clean_outputs(slots), latches=latches)
    found = recovery.latch_reading(data, VDD, slots, "metastable_b")
    assert found == pytest.approx(apart, rel=1e-3)
    assert (found < recovery.UNDECIDED * VDD) == (apart < 0.1)


# Command

def test_command_needs_its_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and "not set" in result.stderr
    assert "errors =" not in result.stdout


# Whole judgement

def test_stuck_stage_counts_errors():
    # Latch A's inputs and OUT_P stay high from the first event, so latch A can't be read either
    slots = recovery.schedule(POINT)
    outputs = clean_outputs(slots)
    k = index(slots, "metastable_b", 0)
    start = recovery.FIRST_EDGE + k * recovery.PERIOD
    outputs[k]["p"] = [(start + LATENCY, np.inf)]
    for later in outputs[k + 1:]:
        later["p"] = []
    data = judged_data(slots, outputs)
    for name in recovery.LATCH_A_INPUTS:
        data[name] = pulses(data["time"], [(start + LATCH_DELAY, np.inf)])
    figures = recovery.measure_judged(data, VDD, slots)
    assert figures["errors"] == 4 * 2 + 1
    assert figures["lost_metastable_b"] == 3


def test_decided_latch_fails():
    slots = recovery.schedule(POINT)
    start = recovery.FIRST_EDGE + index(slots, "metastable_b", 0) * recovery.PERIOD
    time = np.arange(0, recovery.stop_time(slots) + GRID / 2, GRID)
    falling = VDD - np.clip((time - start - 1.5 * NS) / (0.5 * NS), 0, 1) * VDD
    data = judged_data(slots, clean_outputs(slots), latches={"v(xs2.qbb)": falling})
    with pytest.raises(recovery.RecoveryError, match="latch B decided in the judged run"):
        recovery.measure_judged(data, VDD, slots)
