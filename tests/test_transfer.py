# Transfer measurement tests

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "transfer.py"
sys.path.insert(0, str(SCRIPT.parent))

import transfer  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
RAMP = 50e-12
PERIOD = 4e-9
SWEEP = np.linspace(-20, 20, 17) * PS
COLUMNS = ("v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)", "v(en)")


# Waveform synthesis

def line(gain, offset=0.0):
    return lambda delta: gain * (delta - offset)


def log_law(scale, offset_delay):
    return lambda delta: scale * np.log((offset_delay + delta) / (offset_delay - delta)) - delta


def conversion_run(deltas, transfer_function, period=PERIOD, start=3 * NS, latency=2 * NS,
                   in_width=2.5 * NS, out_width=1.5 * NS):
    """Pulses of each column, keyed by name, as (rise, fall) pairs timed at VDD/2."""
    deltas = np.asarray(deltas, dtype=float)
    times = start + period * np.arange(len(deltas))
    outputs = transfer_function(deltas)
    run = {name: [] for name in COLUMNS}
    for time, delta, output in zip(times, deltas, outputs):
        run["v(in_p)"].append((time - delta / 2, time - delta / 2 + in_width))
        run["v(in_n)"].append((time + delta / 2, time + delta / 2 + in_width))
        run["v(out_p)"].append((time + latency - output / 2, time + latency - output / 2 + out_width))
        run["v(out_n)"].append((time + latency + output / 2, time + latency + output / 2 + out_width))
    run["v(en)"].append((1 * NS, np.inf))
    return run


def pulse_wave(time, pulses, vdd, ramp):
    value = np.zeros_like(time)
    for rise, fall in pulses:
        value += np.clip((time - rise + ramp / 2) / ramp, 0, 1)
        if np.isfinite(fall):
            value -= np.clip((time - fall + ramp / 2) / ramp, 0, 1)
    return vdd * value


def write_wrdata(path, names, columns):
    """Write columns exactly as ngspice 45's wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_run(path, run, vdd=VDD, ramps=None):
    """Sample every pulse train on one time axis that holds each ramp's corners."""
    ramps = ramps or {}
    finite = [edge for pulses in run.values() for pair in pulses for edge in pair if np.isfinite(edge)]
    end = max(finite) + 2 * NS
    points = [np.arange(0, end, 100e-12)]
    for name, pulses in run.items():
        ramp = ramps.get(name, RAMP)
        for pair in pulses:
            for edge in pair:
                if np.isfinite(edge):
                    points.append(np.array([edge - ramp / 2, edge + ramp / 2]))

    # Round times to 10 fs so that printing with nine digits keeps them distinct
    time = np.unique(np.round(np.concatenate(points) / 1e-14)) * 1e-14
    time = time[(time >= 0) & (time <= end)]
    columns = [time] + [pulse_wave(time, run[name], vdd, ramps.get(name, RAMP)) for name in run]
    write_wrdata(path, ["time"] + list(run), columns)
    return path


def measure(bench, path, vdd=VDD, **options):
    data = transfer.read_wrdata(path)
    if bench == "sweep":
        return transfer.measure_sweep(data, vdd)
    if bench == "sequence":
        return transfer.measure_sequence(data, vdd)
    return transfer.measure_wakeup(data, vdd, options["gain_min"], options["gain_max"])


def run_script(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env)


def sequence_deltas(count=48, seed=11):
    return np.random.default_rng(seed).uniform(-20, 20, count) * PS


# File format

def test_reader_matches_ngspice(tmp_path):
    shutil.copy(CASES / "transfer_wrdata_probe.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "transfer_wrdata_probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    written = tmp_path / "transfer_probe.dat"
    data = transfer.read_wrdata(written)
    assert list(data) == ["time", *COLUMNS]

    # Check that the synthesis writes the same bytes
    copy = tmp_path / "copy.dat"
    write_wrdata(copy, list(data), list(data.values()))
    assert copy.read_text() == written.read_text()

    # Time the probe's edges (IN_N 10 ps after IN_P, 25 ps into a 50 ps ramp)
    rising_p = transfer.rising_edges(data, "v(in_p)", 1.8)
    rising_n = transfer.rising_edges(data, "v(in_n)", 1.8)
    assert rising_p[0] == pytest.approx(1.025 * NS, abs=0.01 * PS)
    assert rising_n[0] - rising_p[0] == pytest.approx(10 * PS, abs=0.01 * PS)


# Pairing

def test_pair_inputs():
    times, delta = transfer.pair_inputs(np.array([10.0, 14.0]) * NS, np.array([10.02, 13.99]) * NS)
    assert times / NS == pytest.approx([10.01, 13.995], abs=1e-9)
    assert delta / PS == pytest.approx([20, -10], abs=1e-6)


# Sweep

def test_straight_line(tmp_path):
    path = write_run(tmp_path / "sweep.dat", conversion_run(SWEEP, line(16, 1.5 * PS)))
    figures = measure("sweep", path)
    assert figures["gain"] == pytest.approx(16, rel=0.005)
    assert figures["offset_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["linearity_pct"] < 0.01
    assert figures["errors"] == 0
    assert figures["conversions"] == 17
    assert "stage2_margin_ns" not in figures


@pytest.mark.parametrize("gain", [8, 16, 32])
def test_gain_factor_of_two(tmp_path, gain):
    path = write_run(tmp_path / "sweep.dat", conversion_run(SWEEP, line(gain)))
    assert measure("sweep", path)["gain"] == pytest.approx(gain, rel=0.005)


@pytest.mark.parametrize("offset", [0.0, 3.0])
def test_curved_transfer(tmp_path, offset):
    stage = log_law(391 * PS, 46 * PS)
    law = lambda delta: stage(delta - offset * PS)  # noqa: E731
    path = write_run(tmp_path / "sweep.dat", conversion_run(SWEEP, law))
    figures = measure("sweep", path)

    # Fit the exact law independently
    slope, intercept = np.polyfit(SWEEP / PS, law(SWEEP) / PS, 1)
    residual = law(SWEEP) / PS - (slope * SWEEP / PS + intercept)
    expected = 100 * np.max(np.abs(residual)) / abs(slope * 20 + intercept)
    assert expected == pytest.approx(2.49 if offset == 0 else 5.77, abs=0.01)
    assert figures["gain"] == pytest.approx(slope, rel=1e-4)
    assert figures["linearity_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["errors"] == 0


def test_inputs_swapped(tmp_path):
    run = conversion_run(SWEEP, line(16, 0.7 * PS))
    run["v(in_p)"], run["v(in_n)"] = run["v(in_n)"], run["v(in_p)"]
    figures = measure("sweep", write_run(tmp_path / "sweep.dat", run))
    assert figures["gain"] == pytest.approx(-16, rel=0.005)
    assert figures["offset_ps"] == pytest.approx(-0.7, abs=0.01)

    # Every conversion but the one within 1 ps of the zero crossing
    assert figures["errors"] == 16


def test_outputs_swapped(tmp_path):
    run = conversion_run(SWEEP, line(16, 0.7 * PS))
    run["v(out_p)"], run["v(out_n)"] = run["v(out_n)"], run["v(out_p)"]
    figures = measure("sweep", write_run(tmp_path / "sweep.dat", run))
    assert figures["gain"] == pytest.approx(-16, rel=0.005)
    assert figures["errors"] == 16


@pytest.mark.parametrize("name, index", [("v(out_n)", 5), ("v(out_p)", 0), ("v(out_n)", 16)])
def test_missing_output_edge(tmp_path, name, index):
    run = conversion_run(SWEEP, line(16, 1.5 * PS))
    del run[name][index]
    figures = measure("sweep", write_run(tmp_path / "sweep.dat", run))
    assert figures["errors"] == 1
    assert figures["conversions"] == 17
    assert figures["gain"] == pytest.approx(16, rel=0.005)
    assert figures["offset_ps"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.xfail(strict=False, reason="with a latency above one period, a run whose last output is missing "
                   "ties with the assignment shifted by one conversion, and the smallest latency picks the shift")
def test_missing_last_output_long_latency(tmp_path):
    run = conversion_run(SWEEP, line(16, 1.5 * PS), latency=5 * NS)
    del run["v(out_p)"][-1]
    del run["v(out_n)"][-1]
    figures = measure("sweep", write_run(tmp_path / "sweep.dat", run))
    assert figures["errors"] == 1
    assert figures["offset_ps"] == pytest.approx(1.5, abs=0.01)


def test_extra_output_edge(tmp_path):
    run = conversion_run(SWEEP, line(16))
    first = run["v(out_p)"][7]
    run["v(out_p)"].insert(8, (first[1] + 0.3 * NS, first[1] + 0.6 * NS))
    path = write_run(tmp_path / "sweep.dat", run)
    assert measure("sweep", path)["errors"] == 1
    figures = measure("sequence", path)
    assert figures["errors"] == 1
    assert figures["extra_edges"] == 1


@pytest.mark.parametrize("latency", [5, 9])
def test_long_latency(tmp_path, latency):
    run = conversion_run(sequence_deltas(), line(16, 1.5 * PS), latency=latency * NS)
    path = write_run(tmp_path / "sequence.dat", run)
    conversions = transfer.find_conversions(transfer.read_wrdata(path), VDD)
    assert (latency - 4 + 0.1) * NS < conversions.latency <= latency * NS
    figures = measure("sequence", path)
    assert figures["errors"] == 0
    assert figures["gain"] == pytest.approx(16, rel=0.005)
    assert figures["linearity_pct"] < 0.01


# Stage-2 timing margin

STAGE2_START = 0.8 * NS


def stage2_run(margins, depth=None, late=None):
    """A sweep with stage-2 inputs, latch and fall nodes and VDDV.

    margins maps a conversion to the time by which its nodes are back before the next
    stage-2 input edge; depth maps a conversion to the share of VDD by which one node is
    still low at that edge, until late after it.
    """
    depth = depth or {}
    run = conversion_run(SWEEP, line(16), latency=2 * NS)
    times = 3 * NS + PERIOD * np.arange(len(SWEEP))
    run["s2_p"] = [(time + STAGE2_START, time + STAGE2_START + 2.5 * NS) for time in times]
    run["s2_n"] = [(time + STAGE2_START + 10 * PS, time + STAGE2_START + 2.4 * NS) for time in times]
    lows = {name: [] for name in transfer.STAGE2_NODES}
    shallow = []
    for k, time in enumerate(times[:-1]):
        decided = time + 2 * NS + 8 * abs(SWEEP[k])
        back = times[k + 1] + STAGE2_START - margins.get(k, 0.6 * NS)
        for name in lows:
            lows[name].append((decided - 0.3 * NS, back))
        if k in depth:
            shallow.append((back, times[k + 1] + STAGE2_START + late))
    return run, lows, shallow, max(depth.values()) if depth else 0.0


def write_stage2(path, run, lows, shallow, depth):
    """Write the run with each node as VDD less its low pulses, on a grid that holds their ramps."""
    pulses = dict(run, **lows, shallow=shallow)
    data = transfer.read_wrdata(write_run(path, pulses))
    shallow_wave = data.pop("shallow") * depth
    for name in transfer.STAGE2_NODES:
        data[name] = VDD - data[name]
    data[transfer.STAGE2_NODES[5]] -= shallow_wave
    data[transfer.STAGE2_SUPPLY] = np.full_like(data["time"], VDD)
    write_wrdata(path, list(data), list(data.values()))
    return path


@pytest.mark.parametrize("worst", [2, 14])
def test_stage2_margin_takes_the_worst(tmp_path, worst):
    run, lows, shallow, depth = stage2_run({worst: 0.2 * NS, 16 - worst: 0.3 * NS})
    figures = measure("sweep", write_stage2(tmp_path / "sweep.dat", run, lows, shallow, depth))

    # The next edge starts EDGE_START into its ramp; a node is within 0.5% at the top of its own
    lead = (0.5 - transfer.EDGE_START) * RAMP + 0.495 * RAMP
    assert figures["stage2_margin_ns"] == pytest.approx((0.2 * NS - lead) / NS, abs=1e-4)
    assert figures["stage2_recovery_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["errors"] == 0


@pytest.mark.parametrize("slow", [5, 11])
def test_stage2_not_back_is_negative(tmp_path, slow):
    run, lows, shallow, depth = stage2_run({}, depth={slow: 0.01}, late=0.3 * NS)
    figures = measure("sweep", write_stage2(tmp_path / "sweep.dat", run, lows, shallow, depth))
    assert figures["stage2_recovery_pct"] == pytest.approx(1.0, abs=0.01)

    # A 1% step is back within 0.5% at the mid-point of its ramp, 0.3 ns after the edge's own
    lead = (0.5 - transfer.EDGE_START) * RAMP
    assert figures["stage2_margin_ns"] == pytest.approx(-(0.3 * NS + lead) / NS, abs=1e-3)


def test_stage2_margin_needs_every_column(tmp_path):
    run, lows, shallow, depth = stage2_run({})
    path = write_stage2(tmp_path / "sweep.dat", run, lows, shallow, depth)
    data = transfer.read_wrdata(path)
    del data[transfer.STAGE2_NODES[-1]]
    with pytest.raises(transfer.MeasureError, match=r"missing column s2_fall_ln"):
        transfer.measure_sweep(data, VDD)


# Sequence

def test_deviation_counted_by_sequence_only(tmp_path):
    deltas = sequence_deltas()
    index = int(np.argmax(deltas))
    offsets = np.zeros(len(deltas))
    offsets[index] = 0.12 * 16 * 20 * PS
    path = write_run(tmp_path / "sequence.dat", conversion_run(deltas, lambda delta: 16 * delta + offsets))
    assert measure("sequence", path)["errors"] == 1
    assert measure("sweep", path)["errors"] == 0


@pytest.mark.parametrize("where", ["before", "gap"])
def test_edge_while_powered_down(tmp_path, where):
    deltas = sequence_deltas()
    run = conversion_run(deltas, line(16))

    # Power cycle after conversion 23 with six conversion slots skipped
    for name in COLUMNS[:4]:
        run[name] = [(rise + (6 * PERIOD if k > 23 else 0), fall + (6 * PERIOD if k > 23 else 0))
                     for k, (rise, fall) in enumerate(run[name])]
    stray = 1.5 * NS if where == "before" else 3 * NS + 27 * PERIOD
    run["v(out_n)"].append((stray, stray + 0.5 * NS))
    run["v(out_n)"].sort()
    figures = measure("sequence", write_run(tmp_path / "sequence.dat", run))
    assert figures["errors"] == 1
    assert figures["extra_edges"] == 1
    assert figures["conversions"] == 48


def test_supply_sets_threshold(tmp_path):
    run = conversion_run(SWEEP, line(16, 1.5 * PS))

    # Slow IN_N against IN_P, so a threshold of 0.9 V instead of 0.99 V moves the input by 15.9 ps
    path = write_run(tmp_path / "sweep.dat", run, vdd=1.98, ramps={"v(in_n)": 400 * PS})
    assert measure("sweep", path, vdd=1.98)["offset_ps"] == pytest.approx(1.5, abs=0.01)
    shift = 0.09 / 1.98 * (400 - 50)
    assert measure("sweep", path, vdd=1.8)["offset_ps"] == pytest.approx(1.5 - shift, abs=0.05)


# Wakeup

def wakeup_run(count, transfer_function, factors, clamped=0, enable=2 * NS):
    deltas = np.where(np.arange(count) % 2 == 0, 20, -20) * PS
    run = conversion_run(deltas, transfer_function, start=3 * NS, latency=2 * NS)
    run["v(en)"] = [(enable, np.inf)]
    for k, factor in factors.items():
        time = 3 * NS + PERIOD * k
        output = factor * transfer_function(np.array([deltas[k]]))[0]
        run["v(out_p)"][k] = (time + 2 * NS - output / 2, time + 3.5 * NS)
        run["v(out_n)"][k] = (time + 2 * NS + output / 2, time + 3.5 * NS)
    for name in ("v(out_p)", "v(out_n)"):
        del run[name][:clamped]
    return run, deltas


@pytest.mark.parametrize("factors, clamped, first", [
    ({0: 1.3, 1: 1.3, 2: 1.3}, 0, 3),
    ({0: 0.7, 1: 0.7, 2: 0.7, 3: 0.7, 4: 0.7}, 0, 5),
    ({2: 1.3}, 0, 3),
    ({4: 0.7}, 2, 5),
    ({}, 3, 3),
])
def test_wakeup_first_good(tmp_path, factors, clamped, first):
    run, deltas = wakeup_run(16, line(16), factors, clamped)
    figures = measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)
    assert figures["good_conversion"] == first

    # The later output edge of a settled conversion is 2 ns plus half of 16 times 20 ps after its input
    expected = (3 * NS + PERIOD * first + 2 * NS + 160 * PS - 2 * NS) / NS
    assert figures["wakeup_ns"] == pytest.approx(expected, abs=1e-4)


def test_wakeup_counts_from_enable(tmp_path):
    # Two conversions come before enable and have no output
    run, _ = wakeup_run(18, line(16), {}, clamped=2, enable=10.5 * NS)
    figures = measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)
    assert figures["good_conversion"] == 0
    assert figures["wakeup_ns"] == pytest.approx(3 + 8 + 2 + 0.16 - 10.5, abs=1e-4)


def test_wakeup_needs_one_enable(tmp_path):
    run, _ = wakeup_run(12, line(16), {})
    run["v(en)"] = [(1 * NS, 1.5 * NS), (2 * NS, np.inf)]
    with pytest.raises(transfer.MeasureError, match="rises 2 times"):
        measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)
    del run["v(en)"]
    with pytest.raises(transfer.MeasureError, match=r"missing column v\(en\)"):
        measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)


def test_wakeup_median_reference(tmp_path):
    # Settled outputs of 1.0, 1.0, 1.0 and 1.09, so only the median keeps conversion 0 within 10%
    run, _ = wakeup_run(16, line(16), {0: 0.91, 14: 1.09})
    figures = measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)
    assert figures["good_conversion"] == 0


def test_wakeup_full_scale_is_positive(tmp_path):
    # Offset of 3 ps gives 272 ps at +20 ps and -368 ps at -20 ps, and conversion 0 is 30 ps high
    run, _ = wakeup_run(16, line(16, 3 * PS), {0: 1 + 30 / 272})
    figures = measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)
    assert figures["good_conversion"] == 1


def test_wakeup_curved_transfer(tmp_path):
    run, _ = wakeup_run(12, log_law(391 * PS, 46 * PS), {})
    figures = measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)
    assert figures["good_conversion"] == 0


@pytest.mark.parametrize("gain_min, gain_max", [(8, 12), (20, 32)])
def test_wakeup_gain_limits(tmp_path, gain_min, gain_max):
    run, _ = wakeup_run(12, line(16), {})
    with pytest.raises(transfer.MeasureError, match="no conversion qualifies"):
        measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=gain_min, gain_max=gain_max)


def test_wakeup_never_settles(tmp_path):
    run, _ = wakeup_run(12, line(16), {11: 1.3})
    with pytest.raises(transfer.MeasureError, match="no conversion qualifies"):
        measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)


def test_wakeup_needs_four_of_each_sign(tmp_path):
    run, _ = wakeup_run(7, line(16), {})
    with pytest.raises(transfer.MeasureError, match="3 negative conversions"):
        measure("wakeup", write_run(tmp_path / "wakeup.dat", run), gain_min=8, gain_max=32)


# Stage 1 alone

STAGE1_SWEEP = np.array([0, 4, -4, 2, -2, 0]) * PS
STAGE1_COLUMNS = ("v(in_p)", "v(in_n)", "s2_p", "s2_n", "v(clamp_n)")


def stage1_run(transfer_function, released=1.5 * NS, glitch=None):
    """A stage-1 record: its outputs as s2_p and s2_n, the clamp released once, and a pulse on both outputs at glitch."""
    run = conversion_run(STAGE1_SWEEP, transfer_function, latency=0.9 * NS, out_width=2.2 * NS)
    run["s2_p"] = run.pop("v(out_p)")
    run["s2_n"] = run.pop("v(out_n)")
    del run["v(en)"]
    run["v(clamp_n)"] = [(released, np.inf)]
    if glitch is not None:
        for name in ("s2_p", "s2_n"):
            run[name].insert(0, (glitch, glitch + 0.12 * NS))
    return run


def measure_stage1(path, vdd=VDD):
    return transfer.measure_stage1_offset(transfer.read_wrdata(path), vdd)


@pytest.mark.parametrize("gain, offset", [(5, 0.6), (2.5, 0.6), (10, -0.9)])
def test_stage1_known_line(tmp_path, gain, offset):
    path = write_run(tmp_path / "stage1_offset.dat", stage1_run(line(gain, offset * PS)))
    figures = measure_stage1(path)

    # The zero is read on the input side, so the output offset of gain times offset must not show
    assert figures["offset_ps"] == pytest.approx(offset, abs=0.005)
    assert figures["gain"] == pytest.approx(gain, rel=0.002)
    assert figures["errors"] == 0
    assert figures["conversions"] == 6
    assert figures["clamped_edges"] == 0


def test_stage1_outputs_swapped(tmp_path):
    run = stage1_run(line(5, 0.6 * PS))
    run["s2_p"], run["s2_n"] = run["s2_n"], run["s2_p"]
    figures = measure_stage1(write_run(tmp_path / "stage1_offset.dat", run))
    assert figures["gain"] == pytest.approx(-5, rel=0.002)
    assert figures["offset_ps"] == pytest.approx(0.6, abs=0.005)


def test_stage1_inputs_swapped(tmp_path):
    run = stage1_run(line(5, 0.6 * PS))
    run["v(in_p)"], run["v(in_n)"] = run["v(in_n)"], run["v(in_p)"]
    figures = measure_stage1(write_run(tmp_path / "stage1_offset.dat", run))
    assert figures["gain"] == pytest.approx(-5, rel=0.002)
    assert figures["offset_ps"] == pytest.approx(-0.6, abs=0.005)


def test_stage1_reads_its_own_outputs(tmp_path):
    # Amplifier outputs of another line beside the stage-1 ones must not be read
    run = stage1_run(line(5, 0.6 * PS))
    amplifier = conversion_run(STAGE1_SWEEP, line(16, -2 * PS), latency=2 * NS)
    run["v(out_p)"], run["v(out_n)"] = amplifier["v(out_p)"], amplifier["v(out_n)"]
    figures = measure_stage1(write_run(tmp_path / "stage1_offset.dat", run))
    assert figures["gain"] == pytest.approx(5, rel=0.002)
    assert figures["offset_ps"] == pytest.approx(0.6, abs=0.005)


def test_stage1_edges_while_clamped(tmp_path):
    path = write_run(tmp_path / "stage1_offset.dat", stage1_run(line(5, 0.6 * PS), released=2 * NS, glitch=1 * NS))
    figures = measure_stage1(path)
    assert figures["clamped_edges"] == 2
    assert figures["offset_ps"] == pytest.approx(0.6, abs=0.005)
    assert figures["gain"] == pytest.approx(5, rel=0.002)


def test_stage1_edges_after_release_fail(tmp_path):
    path = write_run(tmp_path / "stage1_offset.dat", stage1_run(line(5, 0.6 * PS), released=1 * NS, glitch=2 * NS))
    with pytest.raises(transfer.MeasureError, match="2 edges outside every window"):
        measure_stage1(path)


@pytest.mark.parametrize("name, index", [("s2_n", 0), ("s2_p", 3), ("s2_n", 5)])
def test_stage1_missing_edge_fails(tmp_path, name, index):
    run = stage1_run(line(5, 0.6 * PS))
    del run[name][index]
    with pytest.raises(transfer.MeasureError, match="1 conversions with a missing edge"):
        measure_stage1(write_run(tmp_path / "stage1_offset.dat", run))


def test_stage1_extra_edge_fails(tmp_path):
    run = stage1_run(line(5, 0.6 * PS))
    rise, fall = run["s2_p"][2]
    run["s2_p"].insert(3, (fall + 0.2 * NS, fall + 0.4 * NS))
    with pytest.raises(transfer.MeasureError, match="1 with an extra edge"):
        measure_stage1(write_run(tmp_path / "stage1_offset.dat", run))


@pytest.mark.parametrize("clamp, message", [
    ([(20 * NS, np.inf)], "not before the first input edge"),
    ([(1 * NS, 1.5 * NS), (2 * NS, np.inf)], "rises 2 times"),
    ([], "rises 0 times"),
])
def test_stage1_clamp_release(tmp_path, clamp, message):
    run = stage1_run(line(5, 0.6 * PS))
    run["v(clamp_n)"] = clamp
    with pytest.raises(transfer.MeasureError, match=message):
        measure_stage1(write_run(tmp_path / "stage1_offset.dat", run))


# Command line

def test_command_prints_figures(tmp_path):
    write_run(tmp_path / "sweep.dat", conversion_run(SWEEP, line(16, 1.5 * PS)))
    result = run_script("sweep", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [entry.split(" = ")[0] for entry in lines] == ["gain", "linearity_pct", "errors", "offset_ps", "conversions"]
    assert lines[0] == "gain = 16.0000"
    assert lines[2] == "errors = 0"
    assert "conversions" in result.stderr


def test_command_wakeup(tmp_path):
    run, _ = wakeup_run(16, line(16), {0: 1.3})
    write_run(tmp_path / "wakeup.dat", run)
    result = run_script("wakeup", "--vdd", "1.8", "--gain-min", "8", "--gain-max", "32",
                        environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["wakeup_ns = 7.1600", "good_conversion = 1"]


def test_command_stage1_offset(tmp_path):
    write_run(tmp_path / "stage1_offset.dat", stage1_run(line(5, 0.6 * PS)))
    result = run_script("stage1_offset", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["offset_ps = 0.6000", "gain = 5.0000", "errors = 0", "conversions = 6",
                                          "clamped_edges = 0"]
    assert "clamp released at 1.500 ns" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("missing file", "no such file"),
    ("missing output", r"missing column s2_n"),
    ("missing clamp", r"missing column v\(clamp_n\)"),
    ("amplifier record", r"missing column s2_p"),
    ("garbled line", r":41: unparsed line"),
    ("short line", r":41: 4 fields, header has 6"),
])
def test_command_stage1_offset_fails(tmp_path, case, message):
    environment = {"SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path)}
    path = tmp_path / "stage1_offset.dat"
    run = stage1_run(line(5, 0.6 * PS))
    if case == "missing output":
        del run["s2_n"]
    elif case == "missing clamp":
        del run["v(clamp_n)"]
    elif case == "amplifier record":
        run = conversion_run(STAGE1_SWEEP, line(16))
    if case != "missing file":
        write_run(path, run)
    if case == "garbled line":
        garble(path, 40, path.read_text().splitlines()[40].replace("e", "x", 1))
    elif case == "short line":
        garble(path, 40, " ".join(path.read_text().splitlines()[40].split()[:4]))

    result = run_script("stage1_offset", environment=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "transfer: error:" in result.stderr
    assert re.search(message, result.stderr), result.stderr


def good_file(tmp_path):
    return write_run(tmp_path / "sweep.dat", conversion_run(SWEEP, line(16)))


def garble(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case, message", [
    ("missing file", "no such file"),
    ("missing column", r"missing column v\(out_n\)"),
    ("garbled line", r"transfer_garbled_line.dat:4: unparsed line"),
    ("short line", r":101: 5 fields, header has 6"),
    ("garbled synthesised line", r":101: unparsed line"),
    ("time backwards", r"transfer_time_backwards.dat:4: time does not increase"),
    ("no vector names", r"header must start with 'time'"),
    ("no single scale", r"repeated columns time"),
    ("missing vdd", "no supply"),
    ("bad vdd", "is not a number"),
    ("no folder", "set SIGNOFF_DIR"),
    ("unequal inputs", r"11 rising edges of v\(in_p\), 10 of v\(in_n\)"),
    ("inputs far apart", "apart"),
    ("one conversion", "at least two"),
])
def test_command_fails(tmp_path, case, message):
    environment = {"SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path)}
    arguments = ["sweep"]
    if case == "missing file":
        arguments += ["--file", str(tmp_path / "absent.dat")]
    elif case == "missing column":
        arguments += ["--file", str(CASES / "transfer_missing_out_n.dat")]
    elif case == "garbled line":
        arguments += ["--file", str(CASES / "transfer_garbled_line.dat")]
    elif case == "short line":
        path = good_file(tmp_path)
        garble(path, 100, " ".join(path.read_text().splitlines()[100].split()[:5]))
    elif case == "garbled synthesised line":
        path = good_file(tmp_path)
        garble(path, 100, path.read_text().splitlines()[100].replace("e", "x", 1))
    elif case == "time backwards":
        arguments += ["--file", str(CASES / "transfer_time_backwards.dat")]
    elif case == "no vector names":
        arguments += ["--file", str(CASES / "transfer_no_vecnames.dat")]
    elif case == "no single scale":
        arguments += ["--file", str(CASES / "transfer_no_singlescale.dat")]
    elif case == "missing vdd":
        good_file(tmp_path)
        del environment["SIGNOFF_VDD"]
    elif case == "bad vdd":
        good_file(tmp_path)
        arguments += ["--vdd", "1.8V"]
    elif case == "no folder":
        del environment["SIGNOFF_DIR"]
    elif case == "unequal inputs":
        run = conversion_run(SWEEP[:10], line(16))
        run["v(in_p)"].append((60 * NS, 61 * NS))
        write_run(tmp_path / "sweep.dat", run)
    elif case == "inputs far apart":
        run = conversion_run(SWEEP[:10], line(16))
        rise, fall = run["v(in_n)"][4]
        run["v(in_n)"][4] = (rise + 1.2 * NS, fall + 0.2 * NS)
        write_run(tmp_path / "sweep.dat", run)
    elif case == "one conversion":
        write_run(tmp_path / "sweep.dat", conversion_run(SWEEP[:1], line(16)))

    result = run_script(*arguments, environment=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "transfer: error:" in result.stderr
    assert re.search(message, result.stderr), result.stderr


def test_repeated_time_stamp_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" time             v(in_p)\n 0.00000000e+00  0.0 \n 1.00000000e-12  0.5 \n 1.00000000e-12  0.6 \n")
    with pytest.raises(transfer.MeasureError, match=":4: time does not increase"):
        transfer.read_wrdata(path)
