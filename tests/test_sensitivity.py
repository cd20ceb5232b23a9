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

    # every device of the four live halves is studied, of the two dummies none
    library = sensitivity.read_netlist(sensitivity.STAGE_FILES[0])
    half = sensitivity.flatten(library, "tda_half", "xh", tuple(library["tda_half"].ports), {})["devices"]
    stage1 = [device for device in design.devices if device.path.startswith("xs1.x") and device.chain[1].cell == "tda_half"]
    assert len(stage1) == 4 * len(half)
    assert sum(1 for device in design.skipped if device.chain[1].cell == "tda_half") == 2 * len(half)
    assert len(design.quiet) == 8 and all(name.startswith(("xs1.xd1_", "xs1.xd2_")) for name in design.quiet)
    assert "dummy halves of stage 1" in sensitivity.skipped_text(design.skipped)


# Halves and dummy halves

def case_stage(cell):
    library = sensitivity.read_netlist(CASES / "sensitivity_halves.sp")
    stage = {"name": "stage 1", "path": "xs1", "cell": cell, "nets": ["in_p", "in_n", "out_p", "out_n", "vdd", "0"],
             "params": {}}
    return sensitivity.sort_devices(library, [stage])


def test_halves_grouped_by_cell():
    studied, skipped, nets, net_groups, quiet = case_stage("case_stage")
    counts = {}
    for device in studied:
        counts[device.group] = counts.get(device.group, 0) + 1
    assert counts == {"stage 1 clamps": 6, "stage 1 delay paths": 4, "stage 1 latches": 4, "stage 1 filters": 2}
    assert len(skipped) == 16
    assert {device.chain[1].name for device in skipped} == {"xs1.xd1", "xs1.xd2"}
    assert quiet == ["xs1.d1_long", "xs1.d1_q", "xs1.d1_qb", "xs1.d1_out",
                     "xs1.d2_long", "xs1.d2_q", "xs1.d2_qb", "xs1.d2_out"]
    assert net_groups["xs1.ln"] == "stage 1 delay paths"
    assert net_groups["xs1.qa"] == "stage 1 latches"
    assert not {"0", "vdd", "xs1.clamp"} & set(nets)


def test_skipped_text_counts_each_reason():
    _, skipped, _, _, _ = case_stage("case_stage")
    text = sensitivity.skipped_text(skipped)
    assert text.startswith("Skipped: 16 devices in xs1.xd1, xs1.xd2, the dummy halves of stage 1")
    assert text.endswith("held at ground.")


@pytest.mark.parametrize("cell, message", [
    ("case_stage_live_other", "LONG_OTHER is on xs1.ln"),
    ("case_stage_shared_out", r"OUT \(out_p\) reaches xs1.xa.xfilter.xn"),
])
def test_dummy_that_is_not_static_fails(cell, message):
    with pytest.raises(sensitivity.NetlistError, match=message):
        case_stage(cell)


def write_quiet(path, swing):
    time = np.arange(0, 4 * NS, STEP)
    moving = np.where(time > sensitivity.FIRST_EDGE + NS, swing, 0.0)
    lines = ["time v(xs1.d1_q) v(xs1.d1_out)"]
    lines += [f"{instant:.9e} {VDD:.6f} {value:.6f}" for instant, value in zip(time, moving)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_quiet_dummy_passes(tmp_path):
    sensitivity.check_quiet(write_quiet(tmp_path / "run0.dat", 0.03), VDD, ["xs1.d1_q", "xs1.d1_out"])


def test_switching_dummy_fails(tmp_path):
    with pytest.raises(sensitivity.MeasureError, match="xs1.d1_out swings 900 mV"):
        sensitivity.check_quiet(write_quiet(tmp_path / "run0.dat", VDD / 2), VDD, ["xs1.d1_q", "xs1.d1_out"])


def test_dummy_node_missing_from_the_run_fails(tmp_path):
    with pytest.raises(sensitivity.MeasureError, match="missing column"):
        sensitivity.check_quiet(write_quiet(tmp_path / "run0.dat", 0.0), VDD, ["xs1.d2_q"])


# Tables written again from saved results

def rows_of(contributions):
    rows = []
    for group, values in contributions.items():
        for index, value in enumerate(values):
            rows.append(sensitivity.Row(f"x{group[:7].replace(' ', '')}.x{index}", "device", "nfet_01v8_lvt", 2.0, 0.6,
                                        1, 4.98, "mV", value / 0.498, "ps/10mV", value, group))
    rows.append(sensitivity.Row("xs1.qa", "net", "", math.nan, math.nan, 0, math.nan, "", 0.039, "ps/fF", math.nan,
                                "stage 1 latches"))
    return rows


def saved_run(out, corner, contributions):
    summary = {"corner": corner, "run": f"schematic, corner {corner}", "skipped": "Skipped: no device.",
               "step": "Step check: none.", "cpu": "ngspice CPU time 0 s."}
    sensitivity.write_outputs(out / corner, rows_of(contributions), summary)


def test_rows_read_back_as_written(tmp_path):
    saved_run(tmp_path, "tt", {"stage 1 latches": [0.3, 0.4], "stage 2 latches": [1.2]})
    rows = sensitivity.read_rows(tmp_path / "tt" / "sensitivity.csv")
    assert [row.kind for row in rows] == ["device", "device", "device", "net"]
    assert rows[1].contribution == pytest.approx(0.4)
    assert rows[1].sensitivity == pytest.approx(0.4 / 0.498, rel=1e-4)
    assert math.isnan(rows[3].w)


def test_ratio_of_each_group_in_both_orders(tmp_path):
    slow = rows_of({"stage 1 latches": [0.6, 0.8], "stage 2 latches": [1.2]})
    typical = rows_of({"stage 1 latches": [0.3, 0.4], "stage 2 latches": [1.2]})
    table = {name: (rss, other, ratio) for name, rss, other, ratio in sensitivity.ratio_table(slow, typical)}
    assert table["stage 1 latches"] == pytest.approx((1.0, 0.5, 2.0))
    assert table["stage 2 latches"] == pytest.approx((1.2, 1.2, 1.0))
    assert table["total"] == pytest.approx((math.sqrt(2.44), 1.3, math.sqrt(2.44) / 1.3))
    table = {name: ratio for name, _, _, ratio in sensitivity.ratio_table(typical, slow)}
    assert table["stage 1 latches"] == pytest.approx(0.5)


def test_ratio_needs_every_group(tmp_path):
    with pytest.raises(sensitivity.NetlistError, match="stage 2 latches"):
        sensitivity.ratio_table(rows_of({"stage 1 latches": [0.6], "stage 2 latches": [1.2]}),
                                rows_of({"stage 1 latches": [0.3]}))


def test_render_adds_the_ratio_table(tmp_path):
    saved_run(tmp_path, "tt", {"stage 1 latches": [0.3, 0.4], "stage 2 latches": [1.2]})
    saved_run(tmp_path, "ss_cold", {"stage 1 latches": [0.6, 0.8], "stage 2 latches": [1.2]})
    code = sensitivity.main(["--corner", "ss_cold", "--out", str(tmp_path), "--render", "--against", "tt"])
    assert code == 0
    text = (tmp_path / "ss_cold" / "table.rst").read_text()
    assert text.startswith("Offset sensitivity at ss_cold\n")
    assert "Generated by scripts/sensitivity.py (schematic, corner ss_cold)" in text
    assert ".. list-table:: Offset sigma per group at ss_cold against tt (ps)" in text
    assert "   * - stage 1 latches\n     - 1.000\n     - 0.500\n     - 2.00\n" in text
    assert "   * - total\n     - 1.562\n     - 1.300\n     - 1.20\n" in text


def test_render_of_the_wrong_corner_fails(tmp_path):
    saved_run(tmp_path, "tt", {"stage 1 latches": [0.3]})
    (tmp_path / "tt").rename(tmp_path / "ss_cold")
    with pytest.raises(sensitivity.NetlistError, match="corner tt, not ss_cold"):
        sensitivity.main(["--corner", "ss_cold", "--out", str(tmp_path), "--render"])


def test_render_without_a_summary_fails(tmp_path):
    saved_run(tmp_path, "tt", {"stage 1 latches": [0.3]})
    (tmp_path / "tt" / "summary.json").write_text('{"corner": "tt", "run": "schematic"}\n')
    with pytest.raises(sensitivity.NetlistError, match="no skipped, step, cpu"):
        sensitivity.main(["--corner", "tt", "--out", str(tmp_path), "--render"])


def test_ratio_against_a_missing_run_fails(tmp_path):
    saved_run(tmp_path, "ss_cold", {"stage 1 latches": [0.6]})
    with pytest.raises(sensitivity.NetlistError, match="no such file"):
        sensitivity.main(["--corner", "ss_cold", "--out", str(tmp_path), "--render", "--against", "tt"])


@pytest.mark.parametrize("case, message", [
    ("sensitivity_rows_header.csv", "header"),
    ("sensitivity_rows_garbled.csv", "unparsed number"),
    ("sensitivity_rows_short.csv", "11 fields"),
    ("sensitivity_rows_no_offset.csv", "without its sensitivity"),
    ("sensitivity_rows_nets_only.csv", "no device rows"),
    ("sensitivity_rows_nowhere.csv", "no such file"),
])
def test_bad_saved_rows_fail(case, message):
    with pytest.raises(sensitivity.NetlistError, match=message):
        sensitivity.read_rows(CASES / case)
