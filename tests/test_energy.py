# Switched-capacitance energy tests

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import corners  # noqa: E402
import energy  # noqa: E402
import waveform  # noqa: E402

VDD = 1.8
LOAD = 100e-15
STEP = 1e-12


def pulses(levels, width=400, edge=50):
    """A waveform that ramps to each level in turn and holds it, one sample per ps."""
    values = [levels[0]] * width
    for level in levels[1:]:
        values += list(np.linspace(values[-1], level, edge + 1)[1:]) + [level] * width
    values = np.array(values)
    return np.arange(len(values)) * STEP, values


# Known answer

def test_inverter_load_costs_c_vdd_squared(tmp_path):
    """An inverter switching 100 fF once per conversion, against C VDD^2 and the supply's own energy."""
    header = corners.header("tt")
    title, header, body, control = energy.power_deck(header, CASES / "energy_inverter.sp", netlist=None)
    circuit = energy.read_deck(body)
    assert len(circuit.mosfets) == 2 and len(circuit.capacitors) == 1

    parameters, mims = energy.kit_capacitance(circuit, tmp_path / "kit", VDD)
    nodes = energy.node_capacitance(circuit, parameters, mims, VDD)
    capacitance = sum(nodes["out"].values())
    assert LOAD < capacitance < 1.06 * LOAD
    assert nodes["out"]["estimate"] == pytest.approx(LOAD)
    assert energy.supply_nets(circuit) >= {"0", "vdd", "vdd_inverter"}

    folder = tmp_path / "transient"
    folder.mkdir()
    (folder / ".spiceinit").write_text(waveform.SPICEINIT)
    log = waveform.simulate(folder, "energy", energy.transient_deck(title, header, body, control, ["in", "out"]),
                            energy.EnergyError)
    vectors = energy.read_raw(folder / "energy.raw", ["v(in)", "v(out)"])
    start, stop = energy.window(control)
    conversions = round((stop - start) / 4e-9)
    assert conversions == 4
    found = energy.switched(nodes, vectors, ["in", "out"], VDD, start, stop, conversions)
    assert found["out"]["full"] == pytest.approx(1.0)
    assert found["out"]["rise"] == pytest.approx(1.0, abs=0.02)

    # C VDD^2 of the load, and the energy that the sense source measured
    predicted = found["out"]["switched"] * VDD ** 2
    assert predicted == pytest.approx(LOAD * VDD ** 2, rel=0.06)
    measures = waveform.read_measures(log, ["rail", "supply"], energy.EnergyError)
    drawn = measures["supply"] * measures["rail"] * (stop - start) / conversions
    print(f"predicted {predicted * 1e12:.4f} pJ, drawn {drawn * 1e12:.4f} pJ, C VDD^2 {LOAD * VDD ** 2 * 1e12:.4f} pJ")
    assert drawn == pytest.approx(predicted, rel=0.1)


def test_mim_and_gate_capacitance_follow_the_kit(tmp_path):
    library, top = {}, []
    text = ("vdd vdd 0 {vdd}\nxc a 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n"
            "xn 0 a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n")
    energy.read_netlist(tmp_path / "deck.sp", library, top, text=text)
    circuit = energy.flatten(top, library)
    parameters, mims = energy.kit_capacitance(circuit, tmp_path / "kit", VDD)
    # 2 fF per um^2 on the area grown by 0.15 um on each side
    assert mims[(3.0, 3.0)] == pytest.approx(2e-15 * 3.15 ** 2, rel=1e-3)
    gate = energy.node_capacitance(circuit, parameters, mims, VDD)["a"]["devices"]
    # about 8.3 fF per um^2 of gate oxide and 0.25 fF per um of overlap on each side, less the
    # depletion below threshold
    print(f"gate {gate * 1e15:.2f} fF")
    assert 0.7 * 2 * 8.3e-15 < gate < 2 * 8.3e-15 + 2 * 2 * 0.25e-15


def test_junction_factor_is_the_mean_over_the_swing():
    grading, potential, swing = 0.44, 0.729, 1.8
    bias = np.linspace(0, swing, 200001)
    mean = np.mean((1 + bias / potential) ** -grading)
    assert energy.junction_factor(grading, potential, swing) == pytest.approx(mean, rel=1e-4)
    assert energy.junction_factor(1.0, potential, swing) == pytest.approx(
        np.mean((1 + bias / potential) ** -1.0), rel=1e-4)


# Swing counting

def test_full_swings_are_counted_once_each():
    time, values = pulses([0, VDD, 0, VDD, 0, VDD, 0])
    full, height = energy.swings(time, values, VDD, time[0], time[-1])
    assert full == 3
    assert height == pytest.approx(3.0)


def test_partial_swings_are_charged_by_their_height():
    time, values = pulses([0, 0.4 * VDD, 0, VDD, 0.7 * VDD, VDD, 0])
    full, height = energy.swings(time, values, VDD, time[0], time[-1])
    assert full == 1
    assert height == pytest.approx(0.4 + 1.0 + 0.3)


def test_ripple_below_the_hysteresis_is_not_a_rise():
    time, values = pulses([0, VDD, 0])
    ripple = 0.02 * VDD * np.sin(np.arange(len(values)) / 7.0)
    full, height = energy.swings(time, values + ripple, VDD, time[0], time[-1])
    assert full == 1
    assert height == pytest.approx(1.0, abs=0.05)


def test_a_waveform_that_starts_high_counts_only_its_rises():
    time, values = pulses([VDD, 0, VDD, 0])
    full, height = energy.swings(time, values, VDD, time[0], time[-1])
    assert (full, height) == (1, pytest.approx(1.0))


def test_rises_outside_the_window_are_left_out():
    time, values = pulses([0, VDD, 0, VDD, 0])
    middle = time[len(time) // 2]
    full, _ = energy.swings(time, values, VDD, time[0], middle)
    assert full == 1


def test_a_window_without_samples_fails():
    time, values = pulses([0, VDD, 0])
    with pytest.raises(energy.EnergyError, match="fewer than two samples"):
        energy.swings(time, values, VDD, 1.0, 2.0)


# Groups

def node(net, block, group, switched):
    return {"net": net, "block": block, "group": group, "capacitance": 2 * switched, "switched": switched}


@pytest.mark.parametrize("first, second", [(3e-15, 1e-15), (1e-15, 3e-15)])
def test_the_larger_group_is_found_in_either_order(first, second):
    nodes = [node("xs2.qa", "stage 2", "latches with resets", first), node("xs2.hp", "stage 2", "holds", second),
             node("xs2.qb", "stage 2", "latches with resets", first)]
    rows = energy.group_rows(nodes)
    assert [row.group for row in rows] == ["latches with resets", "holds"]
    assert rows[0].switched == pytest.approx(2 * first) and rows[0].nodes == 2
    expected = "latches with resets" if 2 * first > second else "holds"
    assert energy.largest(rows).group == expected
    assert energy.largest(list(reversed(rows))).group == expected


def test_group_sums_do_not_depend_on_the_node_order():
    nodes = [node("xs1.qa", "stage 1", "latches with resets", 5e-15), node("xs1.xa1_c", "stage 1", "clamps", 1e-15),
             node("s2p", "stage 1", "filters", 2e-15), node("xs2.cp", "stage 2", "clamps", 4e-15)]
    forward = energy.group_rows(nodes)
    backward = energy.group_rows(list(reversed(nodes)))
    assert [(row.block, row.group, row.switched) for row in forward] == \
        [(row.block, row.group, row.switched) for row in backward]
    assert [row.block for row in forward] == ["stage 1"] * 3 + ["stage 2"]


@pytest.mark.parametrize("net, expected", [
    ("xs1.xa1_c", ("stage 1", "clamps")), ("xs1.xb2_fall_l", ("stage 1", "delay paths")),
    ("xs1.xa2_xset_n", ("stage 1", "AND2s and early taps")), ("xs1.qbb", ("stage 1", "latches with resets")),
    ("xs1.xd1_done", ("stage 1", "filters")), ("s2p", ("stage 1", "filters")),
    ("xs1.xgate_gate", ("stage 1", "header and decap")), ("xs2.xdelay.fall_lp", ("stage 2", "delay paths")),
    ("xs2.cp", ("stage 2", "clamps")), ("xs2.xdelay.xcp.mid", ("stage 2", "clamps")),
    ("xs2.ra", ("stage 2", "AND2s and early taps")), ("xs2.xhold.xholdp.keep_n", ("stage 2", "holds")),
    ("xs2.xlatcha.xcore.qs", ("stage 2", "latches with resets")), ("out_n", ("stage 2", "filters")),
    ("xs2.xgate.wake", ("stage 2", "header and decap")), ("xseq.state_0", ("top level", "sequencer")),
    ("in_p", ("bench", "inputs, clock and output loads")),
])
def test_nets_take_the_group_of_their_driver(net, expected):
    assert energy.group_of(net) == expected


def test_a_net_with_no_group_fails():
    circuit = energy.Circuit([], [], [], [])
    with pytest.raises(energy.EnergyError, match="no group"):
        energy.assign_groups(["xs1.qa", "xs3.unknown"], circuit)


def test_an_unnamed_extracted_net_takes_its_neighbours_group():
    size = {"w": 1.0, "l": 0.15, "nf": 1.0, "ad": 0, "as": 0, "pd": 0, "ps": 0}
    stack = energy.Mosfet("x1", energy.MOSFETS[0], "xs1.xa1_c", "in_p", "xs1.net_5_435", "0", size, "case")
    circuit = energy.Circuit([stack], [], [], [])
    assert energy.assign_groups(["xs1.net_5_435"], circuit)["xs1.net_5_435"] == ("stage 1", "clamps")


# Missing or garbled input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="no such"):
        energy.analyse(tmp_path, netlist=tmp_path / "tda_stage1_merged.spice")


def test_missing_include_fails():
    with pytest.raises(energy.EnergyError, match="no such netlist"):
        energy.read_netlist(CASES / "energy_missing_include.sp", {})


@pytest.mark.parametrize("case, message", [
    ("energy_unknown_cell.sp", "unparsed device"),
    ("energy_multiplier.sp", "unparsed MOSFET parameter m"),
    ("energy_garbled.sp", "unparsed expression"),
])
def test_garbled_deck_fails(case, message):
    _, _, body, _ = energy.power_deck("", CASES / case, netlist=None)
    with pytest.raises(energy.EnergyError, match=message):
        energy.read_deck(body)


def test_power_deck_without_stage1_fails():
    with pytest.raises(energy.EnergyError, match="extracted netlist"):
        energy.power_deck("", CASES / "energy_no_stage1.sp")


def test_garbled_kit_log_fails():
    key = (energy.MOSFETS[0], 1.0, 0.15, 1.0)
    with pytest.raises(energy.EnergyError, match="cgso"):
        energy.read_kit_log((CASES / "energy_kit_garbled.log").read_text(), [key], [])


def test_kit_log_without_a_mim_fails():
    with pytest.raises(energy.EnergyError, match="MIM"):
        energy.read_kit_log("", [], [(3.0, 3.0)])


def write_raw(path, points, flags="real", cut=0, marker=b"Binary:\n"):
    """A raw file as ngspice writes it with filetype=binary, time and two voltages."""
    head = (f"Title: energy case\nDate: none\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: 3\n"
            f"No. Points: {len(points)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\n")
    data = np.array(points, dtype="<f8").tobytes()
    path.write_bytes(head.encode() + marker + (data[:-cut] if cut else data))
    return path


RAW_POINTS = [(k * 1e-10, VDD if k % 4 in (1, 2) else 0.0, 0.9) for k in range(12)]
BACKWARDS = RAW_POINTS[:5] + [(RAW_POINTS[3][0], 0.0, 0.9)] + RAW_POINTS[6:]


def test_raw_file_is_read(tmp_path):
    vectors = energy.read_raw(write_raw(tmp_path / "good.raw", RAW_POINTS), ["v(a)", "v(b)"])
    assert len(vectors["time"]) == 12
    full, height = energy.swings(vectors["time"], vectors["v(a)"], VDD, 0, 1)
    assert full == 3 and height == pytest.approx(3.0)


@pytest.mark.parametrize("settings, message", [
    ({"cut": 8}, "bytes of data"),
    ({"marker": b"Values:\n"}, "Binary"),
    ({"flags": "complex"}, "real plot"),
    ({"points": BACKWARDS}, "time does not increase"),
])
def test_garbled_raw_file_fails(tmp_path, settings, message):
    points = settings.pop("points", RAW_POINTS)
    with pytest.raises(energy.EnergyError, match=message):
        energy.read_raw(write_raw(tmp_path / "garbled.raw", points, **settings))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="no such raw file"):
        energy.read_raw(tmp_path / "energy.raw")


def test_missing_vector_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="no vector v\\(c\\)"):
        energy.read_raw(write_raw(tmp_path / "good.raw", RAW_POINTS), ["v(c)"])


def test_failed_run_fails(tmp_path):
    deck = "Failed run\n.include /nonexistent/models.spice\nvdd vdd 0 1.8\n.control\ntran 1p 1n\n.endc\n.end\n"
    (tmp_path / ".spiceinit").write_text(waveform.SPICEINIT)
    with pytest.raises(energy.EnergyError):
        waveform.simulate(tmp_path, "failed", deck, energy.EnergyError)


def test_unparsed_number_fails():
    with pytest.raises(energy.EnergyError, match="unparsed number"):
        energy.number("4u5x", "case")
    assert energy.number("650000u", "case") == pytest.approx(0.65)
    assert energy.number("9f", "case") == pytest.approx(9e-15)
    assert energy.evaluate("{2*(wn+0.29)}", {"wn": 1.0}, "case") == pytest.approx(2.58)


def test_table_sets_c_vdd_squared_beside_the_measure():
    rows = [energy.Row("stage 1", "latches with resets", 2, 2e-12, 1e-12, 0.25e-12, 0.1e-12)]
    text = energy.table_text(rows, {"stage 1": 1.0}, VDD, 250e6, 17)
    # 1 pF at 1.8 V is 3.24 pJ, 0.81 mW at 250 MS/s, which leaves 0.19 mW of the 1.0 mW measured
    assert "3.240" in text and "0.810" in text and "0.190" in text
    rst = energy.rst_text(rows, {"stage 1": 1.0}, VDD, 250e6, 17, "case run")
    assert "Generated by scripts/energy.py (case run)" in rst
    assert "     - 0.190" in rst and "     - extracted" in rst
