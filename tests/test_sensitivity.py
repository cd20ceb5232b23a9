# Offset sensitivity study tests

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import sensitivity  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
RAMP = 50e-12
STEP = 2e-12
DELAY = 2.3e-9


# Waveform synthesis

def pulses(time, rises):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise + RAMP / 2) / RAMP, 0, 1)
        value -= np.clip((time - rise - 1 * NS + RAMP / 2) / RAMP, 0, 1)
    return VDD * value


def write_run(path, gain, offset_ps, drop_last_out_n=False):
    """A run's four probes: IN_N moves by each conversion's shift, the outputs by gain x (shift - offset)."""
    time = np.arange(0, sensitivity.stop_time(), STEP)
    shifts = np.array(sensitivity.conversions()) * PS
    starts = sensitivity.FIRST_EDGE + sensitivity.PERIOD * np.arange(len(shifts))
    out_p = starts + DELAY
    out_n = out_p + gain * (shifts - offset_ps * PS)
    if drop_last_out_n:
        out_n = out_n[:-1]
    columns = {"v(in_p)": pulses(time, starts), "v(in_n)": pulses(time, starts + shifts),
               "v(out_p)": pulses(time, out_p), "v(out_n)": pulses(time, out_n)}
    lines = ["time " + " ".join(columns)]
    for index, instant in enumerate(time):
        lines.append(f"{instant:.9e} " + " ".join(f"{values[index]:.6f}" for values in columns.values()))
    path.write_text("\n".join(lines) + "\n")
    return path


# Offset fit

@pytest.mark.parametrize("gain, offset", [(16.0, 0.37), (16.0, -0.52), (4.5, 1.25), (4.5, -1.25)])
def test_fit_finds_the_zero(gain, offset):
    inputs = np.array([-2.0, 2.0])
    fitted_gain, fitted = sensitivity.fit_offset(inputs, gain * (inputs - offset))
    assert fitted_gain == pytest.approx(gain, rel=1e-9)
    assert fitted == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("offset", [0.31, -0.47])
def test_measure_on_synthetic_edges(tmp_path, offset):
    gain, measured = sensitivity.measure(write_run(tmp_path / "run.dat", 16.0, offset), VDD)
    assert gain == pytest.approx(16.0, rel=1e-3)
    assert measured == pytest.approx(offset, abs=2e-3)


def test_swapped_outputs_fail(tmp_path):
    path = write_run(tmp_path / "run.dat", 16.0, 0.3)
    text = path.read_text().splitlines()
    text[0] = "time v(in_p) v(in_n) v(out_n) v(out_p)"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(sensitivity.MeasureError, match="not positive"):
        sensitivity.measure(path, VDD)


def test_fit_needs_two_inputs():
    with pytest.raises(sensitivity.MeasureError):
        sensitivity.fit_offset([2.0, 2.0], [30.0, 31.0])


def test_missing_output_edge_fails(tmp_path):
    with pytest.raises(sensitivity.MeasureError, match="out_n"):
        sensitivity.measure(write_run(tmp_path / "run.dat", 16.0, 0.2, drop_last_out_n=True), VDD)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(sensitivity.MeasureError, match="no such file"):
        sensitivity.measure(tmp_path / "run.dat", VDD)


def test_garbled_run_file_fails():
    with pytest.raises(sensitivity.MeasureError):
        sensitivity.measure(CASES / "characterize_garbled.dat", VDD)


# Perturbation checks

def device(kind):
    return sensitivity.Device("xs1.xm", kind, 1.0, 0.15, 1, ("d", "g", "s", "b"), ())


def test_weakening_signs():
    assert sensitivity.Job("device", "xs1.xm", device=device("nfet_01v8")).shift == pytest.approx(0.01)
    assert sensitivity.Job("device", "xs1.xm", device=device("nfet_01v8_lvt")).shift == pytest.approx(0.01)
    assert sensitivity.Job("device", "xs1.xm", device=device("pfet_01v8")).shift == pytest.approx(-0.01)
    assert sensitivity.Job("device", "xs1.xm", device=device("pfet_01v8_hvt")).shift == pytest.approx(-0.01)


def test_deck_alters_the_named_device():
    design = sensitivity.Design(["xs1 in_p in_n s2p s2n 0 vdd vdd 0 tda_stage1"], [], [], [], ["xs1.qa"], {})
    jobs = [sensitivity.Job("device", "xs1.xm", device=device("pfet_01v8_lvt")),
            sensitivity.Job("net", "xs1.qa", probe=0)]
    text, vdd = sensitivity.deck(design, "tt", 5.0, jobs)
    assert "let shifted = original - 0.01" in text
    assert "alter @m.xs1.xm.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shifted" in text
    assert "cprobe0 xs1.qa 0 1e-21" in text
    assert "alter cprobe0 = 1e-15" in text
    assert vdd == pytest.approx(1.8)


def test_settle_measures_a_clean_run(tmp_path):
    write_run(tmp_path / "run1.dat", 16.0, 0.25)
    job = sensitivity.Job("device", "xs1.xm", device=device("nfet_01v8"))
    checks = {(1, "original"): 0.0, (1, "set"): 0.01, (1, "back"): 0.0}
    sensitivity.settle(job, 1, checks, tmp_path, VDD)
    assert not job.error
    assert job.value == pytest.approx(0.25, abs=2e-3)


@pytest.mark.parametrize("checks", [
    {(1, "original"): 0.0, (1, "set"): -0.01, (1, "back"): 0.0},
    {(1, "original"): 0.0, (1, "set"): 0.01, (1, "back"): 0.01},
    {(1, "original"): 0.0, (1, "set"): 0.01},
    {},
])
def test_settle_fails_on_a_perturbation_not_applied_or_not_undone(tmp_path, checks):
    write_run(tmp_path / "run1.dat", 16.0, 0.25)
    job = sensitivity.Job("device", "xs1.xm", device=device("nfet_01v8"))
    sensitivity.settle(job, 1, checks, tmp_path, VDD)
    assert job.error
    assert math.isnan(job.value)


def test_settle_fails_on_a_probe_left_on(tmp_path):
    write_run(tmp_path / "run1.dat", 16.0, 0.25)
    job = sensitivity.Job("net", "xs1.qa", probe=0)
    sensitivity.settle(job, 1, {(1, "set"): 1e-15, (1, "back"): 1e-15}, tmp_path, VDD)
    assert job.error


# Kit mismatch, against values worked by hand from the kit's constants

@pytest.fixture(scope="module")
def kit():
    return sensitivity.Kit("tt")


@pytest.mark.parametrize("kind, w, l, expected_mv", [
    # 3.356 mV / sqrt(0.15) x (0.064/0.15 + 0.992) x (0.245/1 + 0.965) x (0.056/0.15 + 0.999)
    # = 8.665 x 1.4187 x 1.2100 x 1.3723
    ("nfet_01v8", 1.0, 0.15, 20.41),
    # 3.356 mV / sqrt(0.063) x 1.4187 x (0.245/0.42 + 0.965) x (0.056/0.063 + 0.999)
    # = 13.371 x 1.4187 x 1.5483 x 1.8879
    ("nfet_01v8", 0.42, 0.15, 55.45),
    # 5.456 mV / sqrt(0.075), no size factor on the mismatch term
    ("nfet_01v8_lvt", 0.5, 0.15, 19.92),
    # 5.856 mV / sqrt(0.15)
    ("pfet_01v8", 1.0, 0.15, 15.12),
    # 10.89 mV / sqrt(0.294)
    ("pfet_01v8_lvt", 0.84, 0.35, 20.08),
    # 5.5 mV / sqrt(0.6); the systematic -0.0025/l + 4e-4/(l w) term is no mismatch
    ("pfet_01v8_hvt", 4.0, 0.15, 7.100),
])
def test_sigma_vth(kit, kind, w, l, expected_mv):
    assert 1000 * kit.sigma_vth(kind, w, l) == pytest.approx(expected_mv, rel=2e-3)


def test_sigma_of_a_mim(kit):
    # 3 um side plus 0.15 um: C = 2 fF/um^2 x 3.15^2, sigma(C)/C = 4.7e-3 / 3.15
    capacitance, sigma = kit.mim(3.0, 3.0)
    assert capacitance == pytest.approx(19.845e-15, rel=1e-3)
    assert sigma == pytest.approx(2.961e-17, rel=1e-3)


# Netlist parser

def test_hierarchy():
    library = sensitivity.read_netlist(CASES / "sensitivity_hierarchy.sp")
    found = sensitivity.flatten(library, "case_top", "xt", ("a", "y", "vdd", "0"), {})
    devices = {device.path: device for device in found["devices"]}
    assert sorted(devices) == ["xt.x1.x1.xn", "xt.x1.x1.xp", "xt.x1.x2.xn", "xt.x1.x2.xp", "xt.x1.xc", "xt.xwide"]
    sizes = {path: (device.type, device.w, device.l, device.nf) for path, device in devices.items()}
    assert sizes["xt.x1.x1.xn"] == ("nfet_01v8", 2.0, 0.15, 1)
    assert sizes["xt.x1.x1.xp"] == ("pfet_01v8_lvt", 4.0, 0.35, 1)
    assert sizes["xt.x1.x2.xn"] == ("nfet_01v8", 4.0, 0.15, 1)
    assert sizes["xt.x1.x2.xp"] == ("pfet_01v8_lvt", 8.0, 0.35, 1)
    assert sizes["xt.x1.xc"] == ("cap_mim_m3_1", 3.0, 3.0, 1)
    assert sizes["xt.xwide"] == ("nfet_01v8", 8.0, 0.5, 4)
    assert devices["xt.x1.x2.xn"].nets == ("xt.mid", "xt.x1.n", "0", "0")
    assert devices["xt.x1.x1.xp"].nets == ("xt.x1.n", "a", "vdd", "vdd")
    assert devices["xt.x1.x2.xn"].spice_name == "m.xt.x1.x2.xn.msky130_fd_pr__nfet_01v8"
    assert [level.cell for level in devices["xt.x1.x2.xn"].chain] == ["case_top", "case_buffer", "case_inv",
                                                                       "sky130_fd_pr__nfet_01v8"]
    assert "xt.mid" in found["nets"]


@pytest.mark.parametrize("case, message", [
    ("sensitivity_missing_include.sp", "no such file"),
    ("sensitivity_garbled_brace.sp", "unbalanced braces"),
    ("sensitivity_unended.sp", "no .ends"),
    ("sensitivity_unparsed_line.sp", "unparsed line"),
    ("sensitivity_nowhere.sp", "no such file"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(sensitivity.NetlistError, match=message):
        sensitivity.read_netlist(CASES / case)


def test_unknown_parameter_fails():
    library = sensitivity.read_netlist(CASES / "sensitivity_unknown_parameter.sp")
    with pytest.raises(sensitivity.NetlistError, match="wnone"):
        sensitivity.flatten(library, "case_top", "xt", ("a", "y", "vdd", "0"), {})


def test_wrong_port_count_fails():
    library = sensitivity.read_netlist(CASES / "sensitivity_hierarchy.sp")
    with pytest.raises(sensitivity.NetlistError, match="ports"):
        sensitivity.flatten(library, "case_top", "xt", ("a", "y", "vdd"), {})


def test_expressions():
    scope = sensitivity.Scope({"wb": "2", "wide": "{3*wb}"})
    assert sensitivity.evaluate("{2*(wide+0.29)}", scope) == pytest.approx(12.58)
    assert sensitivity.evaluate("4.5f", scope) == pytest.approx(4.5e-15)
    assert sensitivity.evaluate("{sqrt(wb*8)}", scope) == pytest.approx(4.0)
    with pytest.raises(sensitivity.NetlistError):
        sensitivity.evaluate("{2*wb)", scope)
    with pytest.raises(sensitivity.NetlistError, match="function"):
        sensitivity.evaluate("{nofunction(2)}", scope)


# The project's own stages

def test_design_of_the_stages():
    design = sensitivity.read_design()
    groups = {device.group for device in design.devices}
    for stage in ("stage 1", "stage 2"):
        for role in ("clamps", "delay paths", "latches", "filters"):
            assert f"{stage} {role}" in groups
    # the headers and stage 1's two dummy halves, whose inputs are held at ground, are static
    assert design.skipped and all(device.chain[1].cell == "tda_gate" or device.chain[1].name.endswith((".xd1", ".xd2"))
                                  for device in design.skipped)
    assert any(device.chain[1].name.endswith(".xd1") for device in design.skipped)
    assert not any(device.chain[1].name.endswith((".xd1", ".xd2")) for device in design.devices)
    assert any(device.chain[1].name.endswith(".xa2") and device.group == "stage 1 latches" for device in design.devices)
    assert not {"0", "vdd"} & set(design.nets)
    assert not any(name.endswith((".vddv", ".clamp")) for name in design.nets)
    assert all(device.group for device in design.devices)
