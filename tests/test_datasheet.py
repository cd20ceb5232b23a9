# Datasheet generator tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CORNERS = datasheet.CORNERS
GAINS = {"tt": 16.2, "ss_cold": 15.8, "ss_hot": 16.7, "ff_cold": 16.5, "ff_hot": 16.3}


def write_run(out, gains=GAINS, model_missing=None):
    """A sign-off run folder with the figures that the datasheet reads."""
    spec = out / "spec"
    spec.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        rows += [f"gain,{corner},{gains[corner]},,schematic", f"linearity,{corner},{2 + CORNERS.index(corner)},%,schematic",
                 f"model_gain,{corner},{1 + CORNERS.index(corner)},%,configured",
                 f"wakeup,{corner},{13 + CORNERS.index(corner)},ns,schematic",
                 f"systematic_offset,{corner},0.{CORNERS.index(corner) + 1},ps,schematic",
                 f"jitter,{corner},0.0{CORNERS.index(corner) + 2},ps,schematic"]
        if corner.endswith("hot"):
            rows.append(f"leakage,{corner} temp=125,0.02,uA,schematic")
    rows += ['offset,"tt, sigma of 30 samples",1.49,ps,schematic', "power,tt,3.4,mW,schematic",
             "logic_bench,tt,0,,configured", "setup_slack_slow,tt,0.12,ns,configured"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    for corner in CORNERS:
        if corner == model_missing:
            continue
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        folder.joinpath("command.log").write_text(
            f"model: corner {corner}\ngain_error_pct = 3\nmodel_gain = {gains[corner] * 1.03}\n"
            f"transistor_gain = {gains[corner]}\nmodel_deviation_pct = 2.5\ntransistor_linearity_pct = 2.4\n")
    for sample in range(1, 4):
        folder = spec / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text(f"gain = 16\noffset_ps = {sample - 2.5}\n")


def test_characteristics_take_min_typical_and_max():
    print("min, tt and max over the corners, in both orders")
    for gains in (GAINS, {corner: 40 - value for corner, value in GAINS.items()}):
        low, typical, high = datasheet.spread(gains)
        assert (low, typical, high) == (min(gains.values()), gains["tt"], max(gains.values()))


def test_tables_from_a_run(tmp_path):
    print("tables of a synthetic run")
    write_run(tmp_path / "tda")
    values = datasheet.read_values(tmp_path / "tda")
    model = datasheet.model_figures(tmp_path / "tda")
    text = datasheet.characteristics(values, {"offset": {"tt": 1.09}}, model, "run X", {"gain": "at least 8 and at most 32"})
    assert ("   * - Time gain\n     - best fit over ±20 ps, 250 MS/s\n     - 15.8\n     - 16.2\n     - 16.7\n     - \n"
            "     - at least 8 and at most 32") in text
    assert "     - 1.49\n" in text and "     - 1.09\n" in text and "run X" in text
    assert "Supply current asleep" in text
    corners = datasheet.per_corner(values, model, "run X")
    assert "   * - Time gain, model\n     - 16.69" in corners
    logic = datasheet.logic_table(values, "run X")
    assert "Setup slack, slow corner\n     - 0.12\n     - ns" in logic
    assert datasheet.offset_samples(tmp_path / "tda", "offset") == [-1.5, -0.5, 0.5]


def test_missing_model_corner_fails(tmp_path):
    print("a corner of the model bench without its log fails")
    write_run(tmp_path / "tda", model_missing="ff_hot")
    with pytest.raises(datasheet.DatasheetError, match="ff_hot/command.log: no such file"):
        datasheet.model_figures(tmp_path / "tda")


def test_garbled_values_fail(tmp_path):
    print("an unparsed figure of values.csv fails")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,1b.2,,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="unparsed record"):
        datasheet.read_values(tmp_path)


def test_limits_of_the_configurations():
    print("limits of the locked rows and the project's own, through the include")
    limits = datasheet.read_limits([ROOT / "signoff" / "tda.toml"])
    assert limits["gain"] == "at least 8 and at most 32"
    assert limits["power"] == "at most 2.5 mW"
    assert limits["systematic_offset"] == "at least -1 ps and at most 1 ps"


def test_sequencer_table_from_its_own_runs(tmp_path):
    print("the sequencer's figures from signoff sim runs when the sign-off run has none, named as such")
    for name, rows in (("logic", ["logic_bench,tt,0.0,,configured"]),
                       ("flow", ["flow_routing,tt,0.0,,configured", "hold_slack_fast,tt,0.0591,ns,configured"])):
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    arguments = datasheet.argparse.Namespace(run="run X", sequencer=[str(tmp_path / "logic"), str(tmp_path / "flow")],
                                             sequencer_run="sim Y")
    text = datasheet.sequencer({"gain": {"tt": 16.0}}, arguments)
    assert "sim Y" in text and "Hold slack, fast corner\n     - 0.0591" in text
    arguments.sequencer_run = None
    with pytest.raises(datasheet.DatasheetError, match="needs --sequencer-run"):
        datasheet.sequencer({"gain": {"tt": 16.0}}, arguments)
    assert "run X" in datasheet.sequencer({"logic_bench": {"tt": 1.0}}, arguments)
