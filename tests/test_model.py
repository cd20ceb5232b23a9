# TDA model tests

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "tda.py"
sys.path.insert(0, str(SCRIPT.parent))

import tda  # noqa: E402

SWEEP = [-20.0 + 2.5 * index for index in range(17)]


# Closed forms worked here

def log_law(delta, tau, t_off):
    return tau * math.log((t_off + delta) / (t_off - delta)) - delta


def least_squares(inputs, outputs):
    count = len(inputs)
    mean_in, mean_out = sum(inputs) / count, sum(outputs) / count
    gain = (sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs))
            / sum((x - mean_in) ** 2 for x in inputs))
    return gain, mean_out - gain * mean_in


# Sweep points

def test_sweep_inputs():
    assert tda.FULL_SCALE_PS == 20.0
    assert tda.SWEEP_INPUTS_PS == tuple(SWEEP)


# One stage

@pytest.mark.parametrize("tau, t_off, gain", [(50.0, 50.0, 1.0), (125.0, 50.0, 4.0), (206.7, 70.1, 343.3 / 70.1)])
def test_stage_small_signal_gain(tau, t_off, gain):
    stage = tda.Stage(tau, t_off)
    assert stage.small_signal_gain == pytest.approx(gain, rel=1e-12)
    for delta in (1e-4, -1e-4):
        assert float(tda.stage_output(delta, stage)) / delta == pytest.approx(gain, rel=1e-6)


@pytest.mark.parametrize("tau, t_off", [(50.0, 50.0), (206.7, 70.1), (719.1, 355.6)])
def test_stage_follows_log_law(tau, t_off):
    outputs = tda.stage_output(np.array(SWEEP), tda.Stage(tau, t_off))
    assert outputs.shape == (17,)
    for delta, output in zip(SWEEP, outputs):
        assert output == pytest.approx(log_law(delta, tau, t_off), rel=1e-12, abs=1e-12)


def test_unit_gain_stage_best_fit():
    # tau equal to T_off gives a small-signal gain of 1, which the log law's cubic term raises
    tau = t_off = 50.0
    outputs = [log_law(delta, tau, t_off) for delta in SWEEP]
    gain, intercept = least_squares(SWEEP, outputs)
    full_scale = gain * 20.0 + intercept
    deviation = max(abs(y - (gain * x + intercept)) for x, y in zip(SWEEP, outputs))
    assert 1.05 < gain < 1.2

    fit = tda.transfer([tda.Stage(tau, t_off)])
    assert fit.gain == pytest.approx(gain, rel=1e-9)
    assert fit.zero_ps == pytest.approx(0.0, abs=1e-9)
    assert fit.full_scale_ps == pytest.approx(full_scale, rel=1e-9)
    assert fit.deviation_pct == pytest.approx(100 * deviation / full_scale, rel=1e-6)


def test_stage_sign():
    stage = tda.Stage(206.7, 70.1)
    assert float(tda.stage_output(5.0, stage)) > 0
    assert float(tda.stage_output(-5.0, stage)) < 0
    assert float(tda.stage_output(0.0, stage)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("delta", [50.0, -50.0, 75.0, -1e3])
def test_input_at_or_beyond_t_off_fails(delta):
    with pytest.raises(tda.ModelError, match="stage"):
        tda.stage_output(delta, tda.Stage(50.0, 50.0))
    with pytest.raises(tda.ModelError):
        tda.stage_output(np.array([0.0, 10.0, delta]), tda.Stage(50.0, 50.0))


def test_input_not_finite_fails():
    with pytest.raises(tda.ModelError):
        tda.stage_output(math.nan, tda.Stage(50.0, 50.0))


@pytest.mark.parametrize("tau, t_off", [(0.0, 50.0), (-50.0, 50.0), (50.0, 0.0), (50.0, -50.0),
                                        (math.nan, 50.0), (50.0, math.inf), ("fast", 50.0)])
def test_stage_needs_finite_positive_figures(tau, t_off):
    with pytest.raises(tda.ModelError):
        tda.Stage(tau, t_off)


# Cascade

FIRST = tda.Stage(150.0, 60.0)
SECOND = tda.Stage(600.0, 240.0)


@pytest.mark.parametrize("delta", [5.0, -5.0, 0.5, -0.5])
def test_cascade_keeps_sign(delta):
    output = float(tda.cascade(delta, [FIRST, SECOND]))
    expected = log_law(log_law(delta, 150.0, 60.0), 600.0, 240.0)
    assert output == pytest.approx(expected, rel=1e-12)
    assert math.copysign(1.0, output) == math.copysign(1.0, delta)


def test_cascade_order_matters():
    # Both stages have a small-signal gain of 4, so only the log laws tell them apart
    forward = float(tda.cascade(5.0, [FIRST, SECOND]))
    backward = float(tda.cascade(5.0, [SECOND, FIRST]))
    assert forward == pytest.approx(log_law(log_law(5.0, 150.0, 60.0), 600.0, 240.0), rel=1e-12)
    assert backward == pytest.approx(log_law(log_law(5.0, 600.0, 240.0), 150.0, 60.0), rel=1e-12)
    assert abs(forward - backward) > 3.0


@pytest.mark.parametrize("first, second", [((125.0, 50.0), (300.0, 200.0)), ((206.7, 70.1), (719.1, 355.6))])
def test_cascade_small_signal_gain_product(first, second):
    stages = [tda.Stage(*first), tda.Stage(*second)]
    product = (2 * first[0] / first[1] - 1) * (2 * second[0] / second[1] - 1)
    for delta in (1e-3, -1e-3):
        assert float(tda.cascade(delta, stages)) / delta == pytest.approx(product, rel=1e-5)


def test_cascade_names_stage_out_of_range():
    # Stage 1 gives 4 x 15 ps plus its cubic term, beyond stage 2's 60 ps
    with pytest.raises(tda.ModelError, match="stage 2"):
        tda.cascade(15.0, [tda.Stage(125.0, 50.0), tda.Stage(150.0, 60.0)])
    with pytest.raises(tda.ModelError, match="stage 1"):
        tda.cascade(-50.0, [tda.Stage(125.0, 50.0), tda.Stage(150.0, 60.0)])


def test_cascade_without_stages_fails():
    with pytest.raises(tda.ModelError):
        tda.cascade(1.0, [])


# Best-fit line

def test_fit_of_line_with_offset():
    outputs = [3.0 * (x - 0.5) for x in SWEEP]
    fit = tda.best_fit(SWEEP, outputs)
    assert fit.gain == pytest.approx(3.0, rel=1e-12)
    assert fit.zero_ps == pytest.approx(0.5, abs=1e-12)
    assert fit.full_scale_ps == pytest.approx(58.5, rel=1e-12)
    assert fit.deviation_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bend", [0.01, -0.01])
def test_fit_deviation_largest_either_sign(bend):
    # x^2 - 150 is orthogonal to a line over the sweep, so the fit stays at 3 (x - 0.5) and the
    # residual is the bend itself, 250 |bend| at +-20 ps and 150 |bend| of the other sign at zero
    outputs = [3.0 * (x - 0.5) + bend * (x * x - 150.0) for x in SWEEP]
    fit = tda.best_fit(SWEEP, outputs)
    assert fit.gain == pytest.approx(3.0, rel=1e-12)
    assert fit.zero_ps == pytest.approx(0.5, abs=1e-12)
    assert fit.deviation_pct == pytest.approx(100 * 2.5 / 58.5, rel=1e-9)


def test_fit_of_falling_line():
    fit = tda.best_fit(SWEEP, [-2.0 * x + 1.0 for x in SWEEP])
    assert fit.gain == pytest.approx(-2.0, rel=1e-12)
    assert fit.zero_ps == pytest.approx(0.5, abs=1e-12)
    assert fit.full_scale_ps == pytest.approx(-39.0, rel=1e-12)


@pytest.mark.parametrize("inputs, outputs", [
    ([5.0, 5.0, 5.0], [1.0, 2.0, 3.0]),
    ([5.0], [1.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0, math.nan], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, math.inf, 3.0]),
    ([1.0, 2.0, 3.0], [4.0, 4.0, 4.0]),
])
def test_fit_rejects(inputs, outputs):
    with pytest.raises(tda.ModelError):
        tda.best_fit(inputs, outputs)


# Gain error

@pytest.mark.parametrize("model, transistor, error", [(15.0, 16.0, 6.25), (17.0, 16.0, 6.25),
                                                      (16.0, 15.0, 100 / 15), (16.0, 16.0, 0.0)])
def test_gain_error(model, transistor, error):
    assert tda.gain_error_pct(model, transistor) == pytest.approx(error, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("model, transistor", [(16.0, 0.0), (16.0, -16.0), (16.0, math.nan), (16.0, math.inf),
                                               (math.nan, 16.0), (16.0, None)])
def test_gain_error_rejects(model, transistor):
    with pytest.raises(tda.ModelError):
        tda.gain_error_pct(model, transistor)


# Block results

def test_block_results():
    stages = tda.read_block_results(CASES / "model_blocks.txt")
    assert stages == [tda.Stage(206.7, 70.1), tda.Stage(719.1, 355.6)]


@pytest.mark.parametrize("case, message", [
    ("model_blocks_missing.txt", "stage2.t_off_ps"),
    ("model_blocks_repeated.txt", "again"),
    ("model_blocks_garbled_value.txt", "7O.1"),
    ("model_blocks_garbled_line.txt", "name = value"),
    ("model_blocks_negative.txt", "stage2.tau_ps"),
    ("model_blocks_zero.txt", "stage1.t_off_ps"),
    ("model_blocks_nan.txt", "stage1.tau_ps"),
    ("model_blocks_infinite.txt", "stage2.t_off_ps"),
    ("model_blocks_absent.txt", "cannot read"),
])
def test_block_results_reject(case, message):
    with pytest.raises(tda.ModelError, match=message):
        tda.read_block_results(CASES / case)


# Offset

def test_offset_sigma_known_rss():
    # 0.3 and 0.4 ps in stage 1, 0.6 ps and a MIM of 0.2 fF at 4 ps/fF in stage 2
    rows = tda.read_sensitivities(CASES / "model_sensitivity.csv")
    assert [row.name for row in rows] == ["xs1.xlatcha.xfn", "xs1.xlatchb.xfn", "xs2.xlatcha.xfn",
                                          "xs2.xlatcha.xcap"]
    total, per_group = tda.offset_sigma_ps(rows)
    assert per_group == pytest.approx({"stage 1 latches": 0.5, "stage 2 latches": 1.0}, rel=1e-12)
    assert total == pytest.approx(math.sqrt(1.25), rel=1e-12)


def test_offset_sigma_within_rounding():
    total, per_group = tda.offset_sigma_ps(tda.read_sensitivities(CASES / "model_sensitivity_rounded.csv"))
    assert total == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("model_sensitivity_garbled.csv", "-0.5 ps"),
    ("model_sensitivity_unit.csv", "ps/mV"),
    ("model_sensitivity_sigma_unit.csv", "unknown sigma unit"),
    ("model_sensitivity_no_group.csv", "no column group"),
    ("model_sensitivity_empty.csv", "empty"),
    ("model_sensitivity_header.csv", "no device rows"),
    ("model_sensitivity_kind.csv", "unknown kind"),
    ("model_sensitivity_short_row.csv", "fields"),
    ("model_sensitivity_absent.csv", "cannot read"),
])
def test_sensitivities_reject(case, message):
    with pytest.raises(tda.ModelError, match=message):
        tda.read_sensitivities(CASES / case)


def test_offset_sigma_rejects_disagreeing_listing():
    rows = tda.read_sensitivities(CASES / "model_sensitivity_listed.csv")
    with pytest.raises(tda.ModelError, match="xs1.xlatchb.xfn"):
        tda.offset_sigma_ps(rows)


# Jitter

def test_jitter_one_stage():
    # 1 mV over 5 V/ns is 0.2 ps per latch
    assert tda.jitter_ps([(1e-3, 5e9)], [4.0]) == pytest.approx(math.sqrt(2) * 0.2 / 4.0, rel=1e-12)


def test_jitter_two_stages():
    # Stage 2 has 1.5 ps per latch, referred through both gains
    stage1 = math.sqrt(2) * 0.2 / 4.0
    stage2 = math.sqrt(2) * 1.5 / (4.0 * 5.0)
    jitter = tda.jitter_ps([(1e-3, 5e9), (3e-3, 2e9)], [4.0, 5.0])
    assert jitter == pytest.approx(math.hypot(stage1, stage2), rel=1e-12)


@pytest.mark.parametrize("noise, gains", [
    ([(0.0, 5e9)], [4.0]),
    ([(1e-3, -5e9)], [4.0]),
    ([(1e-3, 5e9)], [0.0]),
    ([(1e-3, 5e9), (3e-3, 2e9)], [4.0, -5.0]),
    ([(1e-3, 5e9), (math.nan, 2e9)], [4.0, 5.0]),
    ([(1e-3, 5e9), (3e-3, 2e9)], [4.0]),
    ([], []),
])
def test_jitter_rejects(noise, gains):
    with pytest.raises(tda.ModelError):
        tda.jitter_ps(noise, gains)


# Command line

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_command_line():
    result = run(CASES / "model_blocks.txt", "--sensitivity", CASES / "model_sensitivity.csv")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    fit = tda.transfer([tda.Stage(206.7, 70.1), tda.Stage(719.1, 355.6)])
    assert printed["model_stage1_tau_ps"] == pytest.approx(206.7, rel=1e-6)
    assert printed["model_stage2_t_off_ps"] == pytest.approx(355.6, rel=1e-6)
    assert printed["model_stage1_gain"] == pytest.approx(2 * 206.7 / 70.1 - 1, rel=1e-5)
    assert printed["model_stage2_gain"] == pytest.approx(2 * 719.1 / 355.6 - 1, rel=1e-5)
    assert printed["model_gain"] == pytest.approx(fit.gain, rel=1e-5)
    assert printed["model_deviation_pct"] == pytest.approx(fit.deviation_pct, rel=1e-5)
    assert printed["model_offset_sigma_ps_stage_1_latches"] == pytest.approx(0.5, rel=1e-5)
    assert printed["model_offset_sigma_ps_stage_2_latches"] == pytest.approx(1.0, rel=1e-5)
    assert printed["model_offset_sigma_ps"] == pytest.approx(math.sqrt(1.25), rel=1e-5)


@pytest.mark.parametrize("arguments", [
    ["model_blocks_repeated.txt"],
    ["model_blocks.txt", "--sensitivity", "model_sensitivity_unit.csv"],
])
def test_command_line_fails_in_one_line(arguments):
    result = run(*[CASES / argument if argument.startswith("model_") else argument for argument in arguments])
    assert result.returncode != 0
    assert result.stdout == ""
    errors = [line for line in result.stderr.splitlines() if line.startswith("tda: error:")]
    assert len(errors) == 1
    assert result.stderr.strip().splitlines()[-1] == errors[0]
