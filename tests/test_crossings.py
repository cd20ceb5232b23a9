# Crossing runner tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corners  # noqa: E402
import crossings  # noqa: E402


def test_crossings_lie_beyond_the_corners():
    named = corners.corners()
    five = [named[name] for name in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")]
    keys = ("process", "vdd", "temp", "res", "cap")
    for name, crossing in corners.CROSSINGS.items():
        assert crossing["name"] == name
        assert 1.62 <= crossing["vdd"] <= 1.98 and -40 <= crossing["temp"] <= 125
        assert all(tuple(crossing.get(key, "nom") for key in keys) != tuple(corner.get(key, "nom") for key in keys)
                   for corner in five)
    assert {crossing["process"] for crossing in corners.CROSSINGS.values()} == {"ff", "ss", "sf", "fs"}


def test_sweep_deck_takes_the_crossing_models_and_absolute_includes():
    text = crossings.sweep_deck("fs_hot")
    lines = text.splitlines()
    assert lines[0] == "TDA transfer sweep at 250 MS/s"
    assert "parameters_fet_fs.spice" in text and ".temp 125" in text and ".param vdd=1.98" in text
    assert f".include {ROOT / 'ip' / 'tda_top.sp'}" in lines
    assert not any(line.startswith(".include ip/") or line.startswith(".include benches/") for line in lines)
    assert "sky130_fd_sc_hd.spice" in text


def test_figures_read_printed_values():
    found = crossings.figures("power_mw = 2.1\nnoise\ngain = 15.4\n", "case")
    assert found == {"power_mw": 2.1, "gain": 15.4}


@pytest.mark.parametrize("text", ["nothing here\n", ""])
def test_no_figure_fails(text):
    with pytest.raises(crossings.CrossingError, match="no figure"):
        crossings.figures(text, "case")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="unparsed figure"):
        crossings.figures("gain = 1.5.2\n", "case")
