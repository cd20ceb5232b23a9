# Jitter bench tests

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "jitter.py"
sys.path.insert(0, str(SCRIPT.parent))

import jitter  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
SUPPLY = 1.79
RAMP = 50e-12
OFFSET_DELAY = 65e-12
TAU = 80e-12
SLEW = 5.5e9
OTHER = 1.58


# Synthetic waveforms

def pulses(time, edges, width, ramp, high):
    value = np.zeros_like(time)
    for rise in edges:
        value += np.clip((time - rise + ramp / 2) / ramp, 0, 1)
        value -= np.clip((time - rise - width + ramp / 2) / ramp, 0, 1)
    return high * value


def transient(gain=4.5, tau=TAU, slew=SLEW, step=1 * PS, deltas=jitter.DELTAS, swap_outputs=False,
              swap_latch=False, drop_output=None):
    """Stage-1 waveforms with known gain, regeneration and slew, keyed as the bench saves them."""
    time = np.arange(0, 17.5 * NS, step)
    starts = jitter.FIRST_EDGE + jitter.PERIOD * np.arange(len(deltas))
    deltas = np.asarray(deltas)
    edges_p, edges_n = starts - deltas / 2, starts + deltas / 2
    data = {"time": time}
    data["v(in_p)"] = pulses(time, edges_p, 2.5 * NS, RAMP, VDD)
    data["v(in_n)"] = pulses(time, edges_n, 2.5 * NS, RAMP, VDD)

    # Latch A inputs: the long path adds the offset delay
    set_edges = edges_p + 0.3 * NS
    reset_edges = edges_n + 0.3 * NS + OFFSET_DELAY
    if swap_latch:
        set_edges, reset_edges = reset_edges, set_edges
    data["v(x1.sa)"] = pulses(time, set_edges, 2.5 * NS, 30 * PS, SUPPLY)
    data["v(x1.ra)"] = pulses(time, reset_edges, 2.5 * NS, 30 * PS, SUPPLY)

    # Deciding node: a straight fall through mid-supply after the metastable law
    imbalance = np.abs(reset_edges - set_edges)
    cross = np.maximum(set_edges, reset_edges) + 900 * PS - tau * np.log(imbalance / PS)
    half = SUPPLY / 2 / slew
    node = np.full_like(time, SUPPLY)
    other = np.full_like(time, SUPPLY)
    for at in cross:
        node -= SUPPLY * np.clip((time - at + half) / (2 * half), 0, 1)
        node += SUPPLY * np.clip((time - at - 2 * NS) / (0.1 * NS), 0, 1)
        other -= (SUPPLY - OTHER) * np.clip((time - at + 0.15 * NS) / (0.1 * NS), 0, 1)
        other += (SUPPLY - OTHER) * np.clip((time - at - 0.2 * NS) / (0.1 * NS), 0, 1)
    data["v(x1.qa)"] = node
    data["v(x1.qba)"] = other
    data["v(x1.xxora.x)"] = SUPPLY - node
    data["v(x1.vddv)"] = np.full_like(time, SUPPLY)

    # Outputs differ by the gain times the input
    output_p = starts + 0.9 * NS - gain * deltas / 2
    output_n = starts + 0.9 * NS + gain * deltas / 2
    if swap_outputs:
        output_p, output_n = output_n, output_p
    if drop_output is not None:
        output_n = np.delete(output_n, drop_output)
    data["v(out_p)"] = pulses(time, output_p, 1.5 * NS, RAMP, SUPPLY)
    data["v(out_n)"] = pulses(time, output_n, 1.5 * NS, RAMP, SUPPLY)
    return data, cross


def write_table(path, data):
    """Write columns as ngspice 45's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(data)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack([data[name] for name in names]):
        lines.append("".join(f"{value: .8e} " for value in row))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


def flat_noise(path, level, top=1e11, per_decade=20):
    count = int(round(per_decade * math.log10(top / 1e6)))
    frequency = 1e6 * 10 ** (np.arange(count + 1) / per_decade)
    return write_table(path, {"frequency": frequency, "onoise_spectrum": np.full(count + 1, level)})


# Noise integration

def test_flat_band():
    frequency = np.logspace(6, 10, 81)
    density = np.full(81, (10e-9) ** 2)
    assert jitter.band_power(frequency, density, 1e6, 1e10) == pytest.approx(1e-16 * (1e10 - 1e6), rel=1e-9)

    # A band that ends between points
    assert jitter.band_power(frequency, density, 3e6, 5e9) == pytest.approx(1e-16 * (5e9 - 3e6), rel=1e-9)


def test_flicker_band():
    frequency = np.logspace(6, 9, 31)
    density = 1e-9 / frequency
    assert jitter.band_power(frequency, density, 1e6, 1e9) == pytest.approx(1e-9 * math.log(1e3), rel=1e-9)


def test_single_pole_band():
    pole = 150e6
    frequency = np.logspace(6, math.log10(2e10), 200)
    density = 4e-14 / (1 + (frequency / pole) ** 2)
    expected = 4e-14 * pole * (math.atan(2e10 / pole) - math.atan(1e6 / pole))
    assert jitter.band_power(frequency, density, 1e6, 2e10) == pytest.approx(expected, rel=0.005)


def test_band_must_be_covered():
    frequency = np.logspace(6, 10, 81)
    density = np.full(81, 1e-16)
    with pytest.raises(jitter.JitterError, match="not the band"):
        jitter.band_power(frequency, density, 1e6, 2e10)
    with pytest.raises(jitter.JitterError, match="not the band"):
        jitter.band_power(frequency[1:], density[1:], 1e6, 1e10)
    density[40] = 0
    with pytest.raises(jitter.JitterError, match="not positive"):
        jitter.band_power(frequency, density, 1e6, 1e10)


def test_band_top():
    # Ten times 1/(2 pi 80 ps) is 19.9 GHz, and the grid point at or above it is 10^10.3 Hz
    assert jitter.band_top(80 * PS) == pytest.approx(1e6 * 10 ** (86 / 20), rel=1e-9)
    assert jitter.band_top(80 * PS) >= 10 / (2 * math.pi * 80 * PS)
    assert jitter.band_top(40 * PS) == pytest.approx(1e6 * 10 ** (92 / 20), rel=1e-9)


# Known jitter

def test_known_jitter(tmp_path):
    # 10 nV/sqrt(Hz) from 1 MHz to 10^10.3 Hz is 1.4125 mV rms
    path = flat_noise(tmp_path / "noise.dat", 10e-9)
    high = jitter.band_top(TAU)
    expected = 10e-9 * math.sqrt(high - 1e6)
    assert expected == pytest.approx(1.41254e-3, rel=1e-4)
    noise = jitter.node_noise(path, high, total=expected)
    assert noise == pytest.approx(expected, rel=1e-6)

    # 1.4125 mV over 5.5 V/ns is 256.8 fs, and sqrt(2) of it over a gain of 4 is 90.8 fs
    latch, referred = jitter.jitter_figures(noise, SLEW, 4.0)
    assert latch / 1e-15 == pytest.approx(256.83, rel=1e-4)
    assert referred / PS == pytest.approx(0.090804, rel=1e-4)


def test_noise_against_total(tmp_path):
    path = flat_noise(tmp_path / "noise.dat", 10e-9)
    high = jitter.band_top(TAU)
    with pytest.raises(jitter.JitterError, match="onoise_total"):
        jitter.node_noise(path, high, total=2 * 10e-9 * math.sqrt(high - 1e6))


@pytest.mark.parametrize("noise, slew, gain", [(0, SLEW, 4), (1e-3, 0, 4), (1e-3, -SLEW, 4), (1e-3, SLEW, -4)])
def test_jitter_needs_positive_inputs(noise, slew, gain):
    with pytest.raises(jitter.JitterError, match="not positive"):
        jitter.jitter_figures(noise, slew, gain)


# Noise file and log

GOOD_NOISE = (" frequency       onoise_spectrum\n"
              " 1.00000000e+06  1.63969988e-06 \n"
              " 1.12201845e+06  1.53318815e-06 \n"
              " 1.25892541e+06  1.44118815e-06 \n")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (GOOD_NOISE.replace("frequency", "time     "), "header must start with 'frequency'"),
    (GOOD_NOISE.replace("onoise_spectrum", "inoise_spectrum"), "missing column onoise_spectrum"),
    (GOOD_NOISE.replace("1.53318815e-06", "1.5331881Oe-06"), "unparsed line"),
    (GOOD_NOISE.replace("1.53318815e-06", "nan"), "not finite"),
    (GOOD_NOISE.replace(" 1.53318815e-06 ", ""), "1 fields, header has 2"),
    (GOOD_NOISE.replace("1.12201845e+06", "9.00000000e+05"), "does not increase"),
    (" frequency       onoise_spectrum\n 1.00000000e+06  1.63969988e-06 \n", "fewer than two samples"),
])
def test_garbled_noise_file(tmp_path, text, message):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(jitter.JitterError, match=message):
        jitter.read_table(path, "frequency", ["onoise_spectrum"])


def test_missing_noise_file(tmp_path):
    with pytest.raises(jitter.JitterError, match="no such file"):
        jitter.node_noise(tmp_path / "noise.dat", 1e10)


def test_printed_values():
    log = "v(x1.qb) = 8.347625e-06\nonoise_total = 3.562373e-03\nonoise_total = 3.5e-03\n"
    values = jitter.read_printed(log, ["v(x1.qb)", "onoise_total"])
    assert values["onoise_total"] == 3.5e-3
    with pytest.raises(jitter.JitterError, match="no value for i\\(vhold\\)"):
        jitter.read_printed(log, ["i(vhold)"])
    with pytest.raises(jitter.JitterError, match="no value for onoise_total"):
        jitter.read_printed("onoise_total = nan\n", ["onoise_total"])


# Transient

def test_local_slope_of_curved_edge():
    time = np.arange(-300, 300, 1.913) * PS
    values = SUPPLY / 2 * (1 - np.tanh(time * 2 * SLEW / SUPPLY))
    assert -jitter.local_slope(time, values, 0.0) == pytest.approx(SLEW, rel=0.002)
    with pytest.raises(jitter.JitterError, match="fewer than three samples"):
        jitter.local_slope(time[::4], values[::4], 0.0)


@pytest.mark.parametrize("gain, tau, slew", [(4.5, 80 * PS, 5.5e9), (9.0, 160 * PS, 2.75e9)])
def test_transient_figures(gain, tau, slew):
    data, cross = transient(gain, tau, slew)
    frozen = jitter.measure_transient(data, VDD)
    assert frozen["gain"] == pytest.approx(gain, rel=1e-3)
    assert frozen["tau"] / PS == pytest.approx(tau / PS, rel=1e-3)
    assert frozen["slew"] == pytest.approx(slew, rel=1e-3)
    assert frozen["offset_delay"] / PS == pytest.approx(65, abs=0.01)
    assert frozen["at"] == pytest.approx(cross[1], abs=0.01 * PS)
    assert frozen["node"] == pytest.approx(SUPPLY / 2, abs=1e-6)
    assert frozen["other"] == pytest.approx(OTHER, abs=1e-6)
    assert frozen["set"] == pytest.approx(SUPPLY, abs=1e-6)
    assert frozen["reset"] == pytest.approx(SUPPLY, abs=1e-6)


@pytest.mark.parametrize("deltas, centre", [
    ((0.0, 0.0, 20 * PS, -20 * PS), 1),
    ((0.0, 20 * PS, 0.0, -20 * PS), 2),
    ((0.0, -20 * PS, 20 * PS, 0.0), 3),
])
def test_transient_freezes_zero_input(deltas, centre):
    data, cross = transient(deltas=deltas)
    frozen = jitter.measure_transient(data, VDD)
    assert frozen["at"] == pytest.approx(cross[centre], abs=0.01 * PS)
    assert frozen["offset_delay"] / PS == pytest.approx(65, abs=0.01)


def test_swapped_outputs():
    data, _ = transient(swap_outputs=True)
    with pytest.raises(jitter.JitterError, match="stage gain -4.500 is not positive"):
        jitter.measure_transient(data, VDD)


def test_swapped_latch_inputs():
    data, _ = transient(swap_latch=True)
    with pytest.raises(jitter.JitterError, match="S of latch A does not lead R"):
        jitter.measure_transient(data, VDD)


def test_missing_output_edge():
    data, _ = transient(drop_output=2)
    with pytest.raises(jitter.JitterError, match="conversion 2: 1 rising edges of v\\(out_p\\) and 0 of v\\(out_n\\)"):
        jitter.measure_transient(data, VDD)


def test_missing_column():
    data, _ = transient()
    del data["v(x1.qba)"]
    with pytest.raises(jitter.JitterError, match="missing column v\\(x1.qba\\)"):
        jitter.measure_transient(data, VDD)


def test_missing_conversion():
    data, _ = transient(deltas=jitter.DELTAS[:3])
    with pytest.raises(jitter.JitterError, match="3 and 3 rising input edges, 4 expected"):
        jitter.measure_transient(data, VDD)


# Command, with a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import os, pathlib, shutil, sys
mode = os.environ["FAKE_MODE"]
deck = sys.argv[-1]
source = pathlib.Path(os.environ["FAKE_FILES"])
if mode == "exit":
    sys.exit(1)
if mode == "error" and deck == "noise.sp":
    print("Error: no such vector onoise_spectrum")
    sys.exit(0)
if deck == "transient.sp":
    shutil.copy(source / "transient.dat", "transient.dat")
else:
    if mode != "silent":
        shutil.copy(source / "noise.dat", "noise.dat")
    print((source / "noise.log").read_text())
"""


def run_command(tmp_path, mode, transient_data=None, level=10e-9, total=None):
    files = tmp_path / "files"
    files.mkdir()
    data = transient_data if transient_data is not None else transient(step=2 * PS)[0]
    # the schematic's hierarchical names of the halves' inner nets
    vectors = jitter.probe_vectors(lambda half, path: f"x1.{half}.{path}")
    table = {"time": data["time"]}
    table.update({vector: data[name] for name, vector in zip(jitter.TRANSIENT_COLUMNS, vectors)})
    write_table(files / "transient.dat", table)
    flat_noise(files / "noise.dat", level)
    if total is None:
        total = level * math.sqrt(jitter.band_top(TAU) - 1e6)
    (files / "noise.log").write_text(f"v(x1.qa) = 8.950000e-01\nv(x1.qb) = 8.3e-06\nv(x1.qbb) = 1.79e+00\n"
                                     f"i(vhold) = -1.7e-04\nonoise_total = {total:.6e}\n")

    # Put the stand-in first on PATH
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({
        "PATH": f"{binary}{os.pathsep}{env.get('PATH', '')}", "FAKE_MODE": mode, "FAKE_FILES": str(files),
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt",
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
    })
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_command_prints_known_jitter(tmp_path):
    result = run_command(tmp_path, "good")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    # 1.4125 mV, 5.5 V/ns and a gain of 4.5
    assert printed["node_noise_uv"] == pytest.approx(1412.5, rel=1e-3)
    assert printed["slew_v_per_ns"] == pytest.approx(5.5, rel=1e-3)
    assert printed["stage_gain"] == pytest.approx(4.5, rel=1e-3)
    assert printed["latch_jitter_fs"] == pytest.approx(256.83, rel=2e-3)
    assert printed["jitter_ps"] == pytest.approx(math.sqrt(2) * 0.25683 / 4.5, rel=2e-3)
    assert "estimate" in result.stderr
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")


@pytest.mark.parametrize("mode, message", [
    ("exit", "ngspice exited with 1"),
    ("error", "Error: no such vector onoise_spectrum"),
    ("silent", "noise.dat: no such file"),
])
def test_command_fails_on_simulator(tmp_path, mode, message):
    result = run_command(tmp_path, mode)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_command_fails_on_garbled_transient(tmp_path):
    data, _ = transient(step=2 * PS)
    data["v(x1.qa)"][4000] = np.nan
    result = run_command(tmp_path, "good", transient_data=data)
    assert result.returncode != 0
    assert "value is not finite" in result.stderr


def test_command_fails_on_total_mismatch(tmp_path):
    result = run_command(tmp_path, "good", total=3e-3)
    assert result.returncode != 0
    assert "differs from ngspice's onoise_total" in result.stderr


def test_command_needs_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in result.stderr


# Inner nets of the drawn halves

def test_inner_nodes_follow_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt tda_half IN CLAMP\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt tda_stage1 IN_P\nX0 xa1_set xa1_xfilter_x VSS VSS sky130_fd_pr__nfet_01v8\n.ends\n")
    assert jitter.inner_nodes(schematic)("xa1", "xfilter.x") == "x1.xa1.xfilter.x"
    assert jitter.inner_nodes(extracted)("xa1", "xfilter.x") == "x1.xa1_xfilter_x"
    assert jitter.inner_nodes(extracted)("xa2", "set") == "x1.xa2_set"
    vectors = jitter.probe_vectors(jitter.inner_nodes(extracted))
    assert "v(x1.xa1_set)" in vectors and "v(x1.xa1_reset)" in vectors and "v(x1.qa)" in vectors


def test_inner_nodes_fail_on_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter.inner_nodes(tmp_path / "none.spice")
