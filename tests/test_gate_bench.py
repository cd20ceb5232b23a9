"""Measurement checks of the header bench"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import gate_bench  # noqa: E402

# Figures of tests/cases/gate_transient_tt.log, the log of benches/gate_transient.sp at tt,
# worked out by hand from its .meas lines
TT_FIGURES = {
    "inrush_mA": 14.20684,
    1: {"charge_ns": 4.051911, "inrush_mA": 4.897301, "drop_mV": 2.411489, "droop_mV": 14.15995 - 2.364789,
        "clamp_rise_ps": 110.9476, "clamp_fall_ps": 104.0494, "off_ns": 2.390252, "overshoot_mV": 142.4787},
    2: {"charge_ns": 4.065037, "inrush_mA": 10.59949, "drop_mV": 2.343801, "droop_mV": 13.97103 - 2.332301,
        "clamp_rise_ps": 110.9517, "clamp_fall_ps": 104.0517, "off_ns": 3.963078, "overshoot_mV": 97.00643},
}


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
    assert gate_bench.benches("ss_hot") == ["capacitance", "transient", "leakage"]
    assert gate_bench.benches("ss_cold") == ["capacitance", "transient"]


def test_stage_netlists_give_every_size():
    print("reading the header sizes of both stages")
    sizes = gate_bench.stages()
    for stage in (1, 2):
        assert sorted(sizes[stage]) == sorted(gate_bench.SIZES)
        assert all(value > 0 for value in sizes[stage].values())
    assert sizes[1] != sizes[2]


def test_run_folder_carries_each_stage_sizes(tmp_path):
    print("checking the files that the decks include from the run folder")
    sizes = {1: dict.fromkeys(gate_bench.SIZES, 1.0), 2: dict.fromkeys(gate_bench.SIZES, 2.0)}
    gate_bench.prepare(tmp_path, "ss_hot", sizes)
    params = (tmp_path / "gate_params.spice").read_text()
    assert ".param header_fingers1=1.0 ramp_width1=1.0" in params
    assert ".param header_fingers2=2.0 ramp_width2=2.0" in params
    assert ".param own_cap1=3e-12 average1=0.00098 pulse1=0.00266" in params
    header = (tmp_path / "header.spice").read_text()
    assert ".temp 125" in header and ".param vdd=1.62" in header
    cells = (tmp_path / "cells.spice").read_text().split()
    assert cells[1] == str(gate_bench.GATE) and cells[3] == str(gate_bench.CELLS)
    assert pathlib.Path(cells[1]).is_absolute() and pathlib.Path(cells[3]).is_absolute()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def statements(path):
    """The deck's lines with their continuations joined, without comments."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


@pytest.mark.parametrize("name", ["capacitance", "transient", "leakage"])
def test_decks_define_what_they_use(name, tmp_path):
    print(f"checking the parameters and includes of benches/gate_{name}.sp")
    deck = gate_bench.DECKS[name]
    sizes = {1: dict.fromkeys(gate_bench.SIZES, 1.0), 2: dict.fromkeys(gate_bench.SIZES, 2.0)}
    gate_bench.prepare(tmp_path, "tt", sizes)
    lines = statements(deck)
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert includes[:3] == ["header.spice", "cells.spice", "gate_params.spice"], includes
    for extra in includes[3:]:
        assert (deck.parent / extra).is_file(), extra
    defined = {"vdd"}
    for path in [tmp_path / "gate_params.spice", deck]:
        for line in statements(path):
            if line.lower().startswith(".param"):
                defined |= {match.lower() for match in re.findall(r"(\w+)\s*=", line)}
    used = {word.lower() for expression in re.findall(r"\{([^}]*)\}", "\n".join(lines))
            for word in re.findall(r"(?<![\w.])[a-z_]\w*", expression, re.IGNORECASE)}
    assert used - defined == set()


def test_transient_deck_measures_what_the_script_reads():
    print("matching the .meas lines of benches/gate_transient.sp with the names that the script reads")
    lines = statements(gate_bench.DECKS["transient"])
    measured = [line.split()[2] for line in lines if line.lower().startswith(".meas")]
    assert len(measured) == len(set(measured))
    assert sorted(measured) == sorted(gate_bench.transient_measures())
    # A stage's measures probe that stage's nodes and supply only; SLEEP and VDD are shared
    for line in lines:
        name = line.split()[2] if line.lower().startswith(".meas") else ""
        if name[-1:].isdigit():
            probed = re.findall(r"\b[vi]\(([\w.]+)\)", line, re.IGNORECASE)
            assert probed, line
            for node in probed:
                assert node in ("sleep", "vdd") or re.fullmatch(rf"(\D+{name[-1]}|x{name[-1]}\.\w+)", node), line


def test_transient_log_gives_its_figures():
    print("reading the figures of a transient log at tt")
    errors = []
    found = gate_bench.measure_transient(CASES / "gate_transient_tt.log", errors)
    assert errors == []
    assert found["inrush_mA"] == pytest.approx(TT_FIGURES["inrush_mA"], rel=1e-6)
    for stage in (1, 2):
        assert sorted(found[stage]) == sorted(TT_FIGURES[stage])
        for name, value in TT_FIGURES[stage].items():
            assert found[stage][name] == pytest.approx(value, rel=1e-6), (stage, name)
    figures = gate_bench.budget_figures({1: 6e-12, 2: 15e-12}, found, None)
    assert figures["droop_mV"] == pytest.approx([11.795161, 11.638729], rel=1e-6)
    assert figures["clamp_ps"] == pytest.approx([110.9476, 104.0494, 110.9517, 104.0517], rel=1e-6)


@pytest.mark.parametrize("name", ["gate_transient_missing.log", "gate_transient_failed.log",
                                  "gate_transient_garbled.log", "gate_transient_none.log"])
def test_bad_transient_log_fails(name):
    print(f"reading {name}")
    with pytest.raises(gate_bench.BenchError):
        gate_bench.measure_transient(CASES / name, [])


def test_single_frequency_fails():
    print("reading a capacitance record with one frequency")
    with pytest.raises(gate_bench.BenchError):
        gate_bench.measure_capacitance(CASES / "gate_capacitance_one_point.txt")


@pytest.mark.parametrize("name", ["gate_stage_no_xgate.sp", "gate_stage_typo.sp", "gate_missing.sp"])
def test_bad_stage_netlist_fails(name):
    print(f"reading the header sizes of {name}")
    with pytest.raises(gate_bench.BenchError):
        gate_bench.stage_sizes(CASES / name, gate_bench.gate_defaults())
