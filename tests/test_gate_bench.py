"""Measurement checks of the header bench"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import gate_bench  # noqa: E402


def test_gate_bench_measurements():
    assert gate_bench.selftest() == 0


def test_corners_come_from_the_limits():
    print("checking the corners and the leakage scope")
    assert gate_bench.CORNERS == ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    hot = [corner for corner in gate_bench.CORNERS if gate_bench.in_scope("hot", corner)]
    assert hot == ["ss_hot", "ff_hot"]
    assert gate_bench.in_scope("hot", "ff_hot_low") and not gate_bench.in_scope("hot", "ss_cold_caplow")
    with pytest.raises(ValueError):
        gate_bench.in_scope("cold", "tt")


def test_stage_netlists_give_every_size():
    print("reading the header sizes of both stages")
    sizes = gate_bench.stages()
    for stage in (1, 2):
        assert sorted(sizes[stage]) == sorted(gate_bench.SIZES)
        assert all(value > 0 for value in sizes[stage].values())
    assert sizes[1] != sizes[2]


def test_deck_carries_each_stage_sizes():
    print("checking the transient deck")
    sizes = {1: dict.fromkeys(gate_bench.SIZES, 1.0), 2: dict.fromkeys(gate_bench.SIZES, 2.0)}
    deck = gate_bench.transient_deck("ss_hot", sizes)
    assert "tda_gate header_fingers=1 ramp_width=1" in deck
    assert "tda_gate header_fingers=2 ramp_width=2" in deck
    assert "vsupply1 vdd vdd1 0" in deck and "vsupply2 vdd vdd2 0" in deck
    assert ".temp 125" in deck and ".param vdd=1.62" in deck


@pytest.mark.parametrize("name", ["gate_transient_garbled.txt", "gate_transient_no_supply2.txt"])
def test_bad_transient_record_fails(name):
    print(f"reading {name}")
    with pytest.raises(gate_bench.BenchError):
        gate_bench.measure_transient(1.8, CASES / name, [])


def test_single_frequency_fails():
    print("reading a capacitance record with one frequency")
    with pytest.raises(gate_bench.BenchError):
        gate_bench.measure_capacitance(CASES / "gate_capacitance_one_point.txt")


@pytest.mark.parametrize("name", ["gate_stage_no_xgate.sp", "gate_stage_typo.sp", "gate_missing.sp"])
def test_bad_stage_netlist_fails(name):
    print(f"reading the header sizes of {name}")
    with pytest.raises(gate_bench.BenchError):
        gate_bench.stage_sizes(CASES / name, gate_bench.gate_defaults())
