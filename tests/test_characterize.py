# Stage characterisation measurement tests

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import characterize  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
RAMP = 30e-12
STEP = 1e-12
PATH_DELAY = 100e-12
XOR_FALL = 50e-12
OUTPUT_DELAY = 80e-12
SHIFTS = characterize.conversions()


# Waveform synthesis

HOLD_DELAY = 150e-12
RELEASE_DELAY = 200e-12
SUPPLY = 1.79


def pulse_wave(time, pulses, high=VDD):
    value = np.zeros_like(time)
    for rise, fall in pulses:
        value += np.clip((time - rise + RAMP / 2) / RAMP, 0, 1)
        value -= np.clip((time - fall + RAMP / 2) / RAMP, 0, 1)
    return high * value


def latch_out(delta, tau, reach):
    """Log-law delay from the later latch input."""
    return 100 * PS + tau * np.log(reach / abs(delta))


def synthesize(t_off=(65 * PS, 275 * PS), tau=(170 * PS, 650 * PS), recovered=None, residual=None, drop=None):
    """Edges and waveforms of both stages driven by the characterisation sequence.

    recovered maps (stage, conversion) to the time after the next window start at which the
    latch nodes of that conversion are back (negative: before it); residual maps (stage,
    conversion) to the share of VDD by which latch node q of latch A is still low at the next edge.
    """
    recovered = recovered or {}
    residual = residual or {}
    reach = (200 * PS, 1000 * PS)
    count = len(SHIFTS)
    starts = characterize.FIRST_EDGE + characterize.PERIOD * np.arange(count)
    rise_p, rise_n = starts.copy(), starts + np.array(SHIFTS) * PS
    fall_p, fall_n = starts + characterize.HIGH, starts + characterize.HIGH
    pulses = {name: [] for name in characterize.probe_names()}
    lows = {name: [] for name in pulses}
    shallow = {name: [] for name in pulses}
    expected = {"xor": [[], []], "out_difference": [[], []], "in_difference": [[], []], "held": [[], []],
                "release": [[], []]}

    for index, stage in enumerate(characterize.STAGES):
        expected["in_difference"][index] = np.array(rise_n) - np.array(rise_p)
        if index == 0:
            for k in range(count):
                pulses[stage.inputs[0]].append((rise_p[k], fall_p[k]))
                pulses[stage.inputs[1]].append((rise_n[k], fall_n[k]))

        # Stage 2 holds its inputs until both outputs are high and its input pulses have ended
        if index == 0:
            held_p, held_n = rise_p, rise_n
        else:
            held_p, held_n = np.array(rise_p) + HOLD_DELAY, np.array(rise_n) + HOLD_DELAY
        xor_rise = [[], []]
        releases = []
        for k in range(count):
            edges = ((held_p[k], held_n[k]), (held_n[k], held_p[k]))
            decided = []
            for side, (latch, (short, long)) in enumerate(zip(stage.latches, edges)):
                s = short + PATH_DELAY
                r = long + PATH_DELAY + t_off[index]
                x = r + latch_out(r - s, tau[index], reach[index])
                xor_rise[side].append(x)
                decided.append((s, r))
            if index == 0:
                release = max(fall_p[k], fall_n[k])
            else:
                release = max(max(xor_rise[0][k], xor_rise[1][k]), fall_p[k], fall_n[k]) + RELEASE_DELAY
            releases.append(release)
            for side, (latch, (s, r)) in enumerate(zip(stage.latches, decided)):
                pulses[latch.set].append((s, release + PATH_DELAY))
                pulses[latch.reset].append((r, release + PATH_DELAY))
            for name, edge in zip(stage.held, (held_p[k], held_n[k])):
                if index == 1:
                    pulses[name].append((edge, release))
            for node in stage.fall_nodes:
                lows[node].append((min(held_p[k], held_n[k]) + 0.5 * PATH_DELAY, release + 0.5 * PATH_DELAY))
        expected["xor"][index] = xor_rise
        expected["held"][index] = np.minimum(held_p, held_n)
        expected["release"][index] = np.array(releases)

        # Outputs: each XOR rises on its decision and falls after the release
        fall_out = np.array(releases) + PATH_DELAY + XOR_FALL
        for side, name in enumerate(stage.outputs):
            pulses[name] = list(zip(xor_rise[side], fall_out))
        expected["out_difference"][index] = np.array(xor_rise[1]) - np.array(xor_rise[0])

        # Latch nodes: one output of each latch low from just before its XOR edge to its recovery
        window_starts = np.minimum(rise_p, rise_n)
        for k in range(count):
            if k + 1 < count:
                back = window_starts[k + 1] + recovered.get((index, k), -0.5 * NS)
            else:
                back = fall_out[k] + 0.2 * NS
            for side, latch in enumerate(stage.latches):
                lows[latch.q].append((xor_rise[side][k] - 50 * PS, back))
            if (index, k) in residual and k + 1 < count:
                shallow[stage.latches[0].q].append((back, window_starts[k + 1] + 0.2 * NS))
        rise_p, rise_n = xor_rise
        fall_p, fall_n = fall_out, fall_out

    if drop:
        name, k = drop
        pulses[name] = [pair for index, pair in enumerate(pulses[name]) if index != k]

    time = np.arange(0, characterize.stop_time(), STEP)
    waves = {"time": time}
    depth = max(residual.values()) if residual else 0.0
    for name, pairs in pulses.items():
        if lows[name] or shallow[name]:
            waves[name] = VDD - pulse_wave(time, lows[name]) - pulse_wave(time, shallow[name], depth * VDD)
        elif name in (stage.supply for stage in characterize.STAGES):
            waves[name] = np.full_like(time, VDD)
        elif pairs:
            waves[name] = pulse_wave(time, pairs)
        else:
            waves[name] = np.full_like(time, VDD)
    expected.update(starts=starts)
    return waves, expected


@pytest.fixture(scope="module")
def nominal():
    waves, expected = synthesize()
    return characterize.measure(waves, VDD, SHIFTS), expected


# Known answers

def test_offset_delay(nominal):
    figures, _ = nominal
    assert figures["stage1"].t_off / PS == pytest.approx(65, abs=0.1)
    assert figures["stage2"].t_off / PS == pytest.approx(275, abs=0.1)


def test_tau(nominal):
    figures, _ = nominal
    assert figures["stage1"].tau / PS == pytest.approx(170, rel=0.002)
    assert figures["stage2"].tau / PS == pytest.approx(650, rel=0.002)
    assert figures["stage1"].ratio == pytest.approx(2 * 170 / 65, rel=0.003)


def test_gain(nominal):
    figures, expected = nominal
    measured = slice(1, len(SHIFTS) - 1)
    for index, name in enumerate(("stage1", "stage2")):
        slope = np.polyfit(expected["in_difference"][index][measured], expected["out_difference"][index][measured], 1)[0]
        assert figures[name].gain == pytest.approx(slope, rel=0.002)
    assert figures["stage1"].gain == pytest.approx(2 * 170 / 65 - 1, rel=0.08)
    assert figures["stage1"].gain > 0


def test_decision_takes_the_later_output_from_the_stage_input(nominal):
    figures, expected = nominal
    plus, minus = SHIFTS.index(20.0), SHIFTS.index(-20.0)
    for index, name in enumerate(("stage1", "stage2")):
        xor_a, xor_b = expected["xor"][index]
        held = expected["held"][index]
        # At +20 ps latch B decides last, at -20 ps latch A does
        assert xor_b[plus] > xor_a[plus] and xor_a[minus] > xor_b[minus]
        assert figures[name].decision[20.0] == pytest.approx(xor_b[plus] - held[plus], abs=0.1 * PS)
        assert figures[name].decision[-20.0] == pytest.approx(xor_a[minus] - held[minus], abs=0.1 * PS)


def test_margin_runs_to_the_input_fall_or_the_release(nominal):
    figures, expected = nominal
    plus = SHIFTS.index(20.0)
    xor_b = expected["xor"][0][1][plus]
    assert figures["stage1"].margin[20.0] == pytest.approx(expected["starts"][plus] + characterize.HIGH - xor_b,
                                                          abs=0.1 * PS)
    late = max(expected["xor"][1][0][plus], expected["xor"][1][1][plus])
    assert figures["stage2"].margin[20.0] == pytest.approx(expected["release"][1][plus] - late, abs=0.1 * PS)


@pytest.mark.parametrize("slow", [2, 7])
def test_recovery_takes_the_worst_conversion(slow):
    residual = {(1, slow): 0.012, (1, 9 - slow): 0.004}
    waves, _ = synthesize(residual=residual)
    figures = characterize.measure(waves, VDD, SHIFTS)
    assert 100 * figures["stage2"].recovery == pytest.approx(1.2, abs=0.01)
    assert figures["stage1"].recovery == pytest.approx(0, abs=1e-6)
    assert np.isnan(figures["stage2"].recovery_margin)


@pytest.mark.parametrize("late", [3, 6])
def test_recovery_margin_takes_the_latest(late):
    waves, _ = synthesize(recovered={(1, late): -0.1 * NS, (1, 9 - late): -0.3 * NS})
    figures = characterize.measure(waves, VDD, SHIFTS)
    # The next edge is timed where it starts (EDGE_START of its swing), and a node is within
    # 0.5% only at the top of its own ramp, half a RAMP after its mid-point
    lead = (0.5 - characterize.EDGE_START) * RAMP + 0.5 * RAMP
    assert figures["stage2"].recovery_margin / NS == pytest.approx(0.1 - lead / NS, abs=0.001)
    assert figures["stage1"].recovery_margin / NS == pytest.approx(0.5 - lead / NS, abs=0.001)


def test_flags_report_recovery_and_tracking(nominal):
    figures, _ = nominal
    shifted = characterize.StageFigures(**{**figures["stage1"].__dict__, "tau": figures["stage1"].tau * 1.3})
    late = characterize.StageFigures(**{**figures["stage2"].__dict__, "recovery": 0.012})
    early = characterize.StageFigures(**{**figures["stage1"].__dict__, "recovery": 0.02})
    table = characterize.rows({"tt": figures, "ss_cold": {"stage1": shifted, "stage2": late},
                               "ss_hot": {"stage1": early, "stage2": figures["stage2"]}}, 5.0)
    found = characterize.flags(table)
    assert any("stage1 at ss_cold: 2tau/T_off is +30.0%" in line for line in found)
    assert any("stage2 at ss_cold: a latch or fall node is 1.20% away" in line for line in found)
    assert not any("ss_hot" in line for line in found)
    assert not any(line.startswith("stage2 at tt") for line in found)


# Failures

def test_offset_used_up_fails():
    waves, _ = synthesize(t_off=(12 * PS, 275 * PS))
    with pytest.raises(characterize.MeasureError, match="before S"):
        characterize.measure(waves, VDD, SHIFTS)


def test_missing_output_edge_fails():
    waves, _ = synthesize(drop=("v(out_n)", 4))
    with pytest.raises(characterize.MeasureError, match="0 rising edges of v\\(out_n\\)"):
        characterize.measure(waves, VDD, SHIFTS)


def test_garbled_file_fails():
    with pytest.raises(characterize.MeasureError, match="unparsed line"):
        characterize.read_waves(CASES / "characterize_garbled.dat", ["v(in_p)"])


def test_missing_column_fails():
    with pytest.raises(characterize.MeasureError, match="missing column v\\(out_n\\)"):
        characterize.read_waves(CASES / "characterize_garbled.dat", ["v(in_p)", "v(out_n)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(characterize.MeasureError, match="no such file"):
        characterize.read_waves(tmp_path / "waves.dat", ["v(in_p)"])


# Deck

def test_deck_drives_in_n_late_for_a_positive_input():
    text = characterize.deck("tt", 5.0)
    points = {line.split()[0]: line for line in text.splitlines() if line.startswith(("vinp ", "vinn "))}
    first_rise = lambda line, k: float(line.split("pwl(")[1].split()[2 + 8 * k])
    k = SHIFTS.index(20.0)
    assert (first_rise(points["vinn"], k) - first_rise(points["vinp"], k)) / PS == pytest.approx(20, abs=1e-6)
    assert "xs1 in_p in_n s2p s2n 0 clamp vdd 0 tda_stage1" in text
    assert "xs2 s2p s2n out_p out_n 0 clamp vdd 0 tda_stage2" in text
    assert "tran 5p" in text


def test_repeated_time_stamp_keeps_first(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text(" time             v(in_p)\n 0.00000000e+00  0.0 \n 1.00000000e-12  0.5 \n"
                    " 1.00000000e-12  0.6 \n 2.00000000e-12  1.0 \n")
    waves = characterize.read_waves(path, ["v(in_p)"])
    assert list(waves["time"]) == [0.0, 1e-12, 2e-12]
    assert list(waves["v(in_p)"]) == [0.0, 0.5, 1.0]


def test_time_backwards_fails(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text(" time             v(in_p)\n 0.00000000e+00  0.0 \n 2.00000000e-12  0.5 \n 1.00000000e-12  0.6 \n")
    with pytest.raises(characterize.MeasureError, match=":4: time does not increase"):
        characterize.read_waves(path, ["v(in_p)"])
