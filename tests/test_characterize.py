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

def pulse_wave(time, pulses, high=VDD):
    value = np.zeros_like(time)
    for rise, fall in pulses:
        value += np.clip((time - rise + RAMP / 2) / RAMP, 0, 1)
        value -= np.clip((time - fall + RAMP / 2) / RAMP, 0, 1)
    return high * value


def low_wave(time, pulses):
    """A node that idles at VDD and is low between each (fall, rise) pair."""
    return VDD - pulse_wave(time, pulses)


def latch_out(delta, tau, reach):
    """Log-law delay from the later latch input."""
    return 100 * PS + tau * np.log(reach / abs(delta))


def synthesize(t_off=(65 * PS, 275 * PS), tau=(170 * PS, 650 * PS), stretch=300 * PS, margins=None,
               drop=None):
    """Edges and waveforms of both stages driven by the characterisation sequence."""
    margins = margins or {}
    reach = (200 * PS, 1000 * PS)
    count = len(SHIFTS)
    starts = characterize.FIRST_EDGE + characterize.PERIOD * np.arange(count)
    inputs_p, inputs_n = starts.copy(), starts + np.array(SHIFTS) * PS
    falls = starts + characterize.HIGH
    pulses = {name: [] for name in characterize.probe_names()}
    q_low = {name: [] for name in pulses}
    expected = {"xor": [[], []], "out_difference": [[], []], "in_difference": [[], []]}

    # Stage 1 then stage 2, each timed from its own inputs
    rise_p, rise_n = inputs_p, inputs_n
    fall_p, fall_n = falls, falls
    for index, stage in enumerate(characterize.STAGES):
        name_p, name_n = stage.inputs
        for k in range(count):
            pulses[name_p].append((rise_p[k], fall_p[k]))
            pulses[name_n].append((rise_n[k], fall_n[k]))
        xor_rise = [[], []]
        xor_fall = [[], []]
        for k in range(count):
            late = max(fall_p[k], fall_n[k]) + PATH_DELAY
            edges = ((rise_p[k], rise_n[k]), (rise_n[k], rise_p[k]))
            for side, (latch, (short, long)) in enumerate(zip(stage.latches, edges)):
                s = short + PATH_DELAY
                r = long + PATH_DELAY + t_off[index]
                x = r + latch_out(r - s, tau[index], reach[index])
                pulses[latch.set].append((s, late))
                pulses[latch.reset].append((r, late))
                xor_rise[side].append(x)
                xor_fall[side].append(late + XOR_FALL)
        expected["xor"][index] = xor_rise
        expected["in_difference"][index] = np.array(rise_n) - np.array(rise_p)

        # Stage outputs: stage 1 through the stretch, stage 2 straight from the XORs
        if index == 0:
            out_rise = [np.array(edges) + OUTPUT_DELAY for edges in xor_rise]
            out_fall = [np.array(edges) + stretch for edges in xor_fall]
            for side, latch in enumerate(stage.latches):
                pulses[latch.xor] = list(zip(xor_rise[side], xor_fall[side]))
        else:
            out_rise = [np.array(edges) for edges in xor_rise]
            out_fall = [np.array(edges) for edges in xor_fall]
        for side, name in enumerate(stage.outputs):
            if index == 0:
                continue
            pulses[name] = list(zip(out_rise[side], out_fall[side]))
        expected["out_difference"][index] = out_rise[1] - out_rise[0]

        # Latch nodes: one output of each latch low from just before its XOR edge to its recovery
        window_starts = np.minimum(rise_p, rise_n)
        for k in range(count):
            if k + 1 < count:
                margin = margins.get((index, k), 0.5 * NS)
                recovered = window_starts[k + 1] - margin - 0.4 * RAMP
            else:
                recovered = xor_fall[0][k] + 0.2 * NS
            for side, latch in enumerate(stage.latches):
                q_low[latch.q].append((xor_rise[side][k] - 50 * PS, recovered))
        rise_p, rise_n = out_rise
        fall_p, fall_n = out_fall

    if drop:
        name, k = drop
        pulses[name] = [pair for index, pair in enumerate(pulses[name]) if index != k]

    time = np.arange(0, characterize.stop_time(), STEP)
    waves = {"time": time}
    for name, pairs in pulses.items():
        waves[name] = low_wave(time, q_low[name]) if name in q_low and q_low[name] else pulse_wave(time, pairs)
    for name in pulses:
        if not pulses[name] and not q_low[name]:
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


def test_decision_takes_the_later_output(nominal):
    figures, expected = nominal
    plus, minus = SHIFTS.index(20.0), SHIFTS.index(-20.0)
    for index, name in enumerate(("stage1", "stage2")):
        xor_a, xor_b = expected["xor"][index]
        # At +20 ps latch B decides last, at -20 ps latch A does
        assert xor_b[plus] > xor_a[plus] and xor_a[minus] > xor_b[minus]
        assert figures[name].decision[20.0] == pytest.approx(xor_b[plus] - expected["starts"][plus], abs=0.1 * PS)
        assert figures[name].decision[-20.0] == pytest.approx(xor_a[minus] - expected["starts"][minus], abs=0.1 * PS)


def test_decision_margin(nominal):
    figures, expected = nominal
    plus = SHIFTS.index(20.0)
    xor_b = expected["xor"][0][1][plus]
    assert figures["stage1"].margin[20.0] == pytest.approx(expected["starts"][plus] + characterize.HIGH - xor_b,
                                                          abs=0.1 * PS)


def test_stretch(nominal):
    figures, _ = nominal
    assert figures["stage1"].stretch / PS == pytest.approx(300, abs=0.1)


@pytest.mark.parametrize("slow", [2, 7])
def test_recovery_takes_the_worst_conversion(slow):
    waves, _ = synthesize(margins={(1, slow): -0.1 * NS, (1, 9 - slow): 0.2 * NS})
    figures = characterize.measure(waves, VDD, SHIFTS)
    assert figures["stage2"].recovery_margin / NS == pytest.approx(-0.1, abs=0.002)
    assert figures["stage2"].recovery_latch_margin / NS == pytest.approx(-0.1 + PATH_DELAY / NS, abs=0.002)
    assert figures["stage1"].recovery_margin / NS == pytest.approx(0.5, abs=0.002)


def test_flags_report_recovery_and_tracking(nominal):
    figures, _ = nominal
    shifted = characterize.StageFigures(**{**figures["stage1"].__dict__, "tau": figures["stage1"].tau * 1.3,
                                           "recovery_margin": -0.1 * NS})
    table = characterize.rows({"tt": figures, "ss_cold": {"stage1": shifted, "stage2": figures["stage2"]}}, 5.0)
    found = characterize.flags(table)
    assert any("stage1 at ss_cold: 2tau/T_off is +30.0%" in line for line in found)
    assert any("stage1 at ss_cold: inputs rise again 0.100 ns" in line for line in found)
    assert not any("stage2" in line for line in found)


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
    assert "xs1 in_p in_n s2p s2n 0 vdd vdd 0 tda_stage1" in text
    assert "xs2 s2p s2n out_p out_n 0 vdd vdd 0 tda_stage2" in text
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
