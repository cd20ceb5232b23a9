# Layout report and picture tests

import os
import pathlib
import struct
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import layout_report  # noqa: E402

FEMTO = 1e-15


def tiny_gds(path, extra_top=False):
    """Top cell of 12 um by 6 um: a 10 um by 4 um box and a 2 um child placed at (10, 4)."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("tiny_child")
    child.add(gdstk.rectangle((0, 0), (2, 2), layer=68, datatype=20))
    top = library.new_cell("tiny_top")
    top.add(gdstk.rectangle((0, 0), (10, 4), layer=67, datatype=20))
    top.add(gdstk.Reference(child, (10, 4)))
    if extra_top:
        other = library.new_cell("tiny_other")
        other.add(gdstk.rectangle((0, 0), (1, 1), layer=66, datatype=20))
    library.write_gds(str(path))
    return path


def run_report(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "layout_report.py"), *arguments],
                          capture_output=True, text=True)


def table_row(output, label):
    rows = [line for line in output.splitlines() if line.startswith(label + " ")]
    assert len(rows) == 1, output
    return rows[0].split()


# Wiring sums

def test_sums_count_each_capacitor_on_both_nets():
    print("summing the small netlist")
    totals, names, count, cell = layout_report.wiring(CASES / "layout_sums.spice")
    assert count == 5 and cell == "tiny"
    assert totals["xa1_c"] == pytest.approx(1.75 * FEMTO, rel=1e-9)
    assert totals["xb1_c"] == pytest.approx(1.55 * FEMTO, rel=1e-9)
    assert totals["qa"] == pytest.approx(0.1 * FEMTO, rel=1e-9)
    assert totals["qb"] == pytest.approx(2.0 * FEMTO, rel=1e-9)
    assert totals["vss"] == pytest.approx(4.702 * FEMTO, rel=1e-9)
    assert names["qb"] == "QB"
    assert "in_p" not in totals


def test_values_with_scale_factors():
    print("reading SPICE values")
    assert layout_report.parse_value("2.5f") == pytest.approx(2.5e-15)
    assert layout_report.parse_value("40a") == pytest.approx(4e-17)
    assert layout_report.parse_value("1MEG") == pytest.approx(1e6)
    assert layout_report.parse_value("3e-15") == pytest.approx(3e-15)
    for text in ("1.5x-15", "f", "2.5ff", "1e"):
        with pytest.raises(ValueError):
            layout_report.parse_value(text)


# Budgets

def pair_rows(nets):
    return [row for row in layout_report.PAIRS if row[1] in nets]


def test_pair_over_budget_in_either_order():
    print("checking both orders of a pair over budget")
    totals, names, _, _ = layout_report.wiring(CASES / "layout_pairs.spice")
    lines = {line[0]: line for line in layout_report.report(totals, names, pair_rows({"xa1_c", "xa2_c", "xa1_set", "qa"}))}
    side_1, side_2 = lines["clamp output, side 1"], lines["clamp output, side 2"]
    assert side_1[1:3] == ("xa1_c", "xb1_c")
    assert side_1[3] == pytest.approx(1.03) and side_1[4] == pytest.approx(1.00)
    assert side_1[5] == pytest.approx(0.03) and side_1[6] == 0.02 and side_1[7]
    assert side_2[5] == pytest.approx(-0.03) and side_2[7]
    set_input = lines["set input, side 1"]
    assert set_input[5] == pytest.approx(0.03) and set_input[6] == 0.04 and not set_input[7]
    latch = lines["latch node Q"]
    assert latch[5] == pytest.approx(-0.05) and latch[7]


def test_budgets_of_every_pair():
    print("checking the budget table")
    budgets = {(net_a, net_b): budget for _, net_a, net_b, budget in layout_report.PAIRS}
    assert budgets[("xa1_c", "xb1_c")] == budgets[("xa2_c", "xb2_c")] == 0.02
    assert budgets[("qa", "qb")] == budgets[("qba", "qbb")] == 0.04
    assert budgets[("xa2_set", "xb2_set")] == 0.04
    assert budgets[("xa1_fall_s", "xb1_fall_s")] == 0.06
    assert budgets[("xa2_fall_l", "xb2_fall_l")] == 0.08
    assert budgets[("xa1_reset", "xb1_reset")] == 0.08
    assert budgets[("lp_1", "ln_1")] is None and budgets[("IN_P", "IN_N")] is None
    assert sum(budget is not None for budget in budgets.values()) == 12
    assert len(budgets) == 28


# Whole report

def test_report_within_budget(tmp_path):
    print("running the report within budget")
    result = run_report("--netlist", str(CASES / "layout_full.spice"), "--gds", str(tiny_gds(tmp_path / "tiny.gds")))
    assert result.returncode == 0, result.stderr
    row = table_row(result.stdout, "long-path fall node, side 1")
    assert row[-5:] == ["xb1_fall_l", "5.5000", "5.5300", "-0.0300", "0.080"]
    row = table_row(result.stdout, "latch node Q")
    assert row[-4:] == ["28.7000", "28.7300", "-0.0300", "0.040"]
    row = table_row(result.stdout, "input")
    assert row[-4:] == ["23.4000", "23.5000", "-0.1000", "-"]
    assert "OVER" not in result.stdout
    assert "area of tiny_top: 12.000 um by 6.000 um, 72.0 um^2" in result.stdout
    assert "0 of 12 budgeted pairs over budget" in result.stdout


def test_report_over_budget_fails(tmp_path):
    print("running the report with one pair over budget")
    gds = str(tiny_gds(tmp_path / "tiny.gds"))
    result = run_report("--netlist", str(CASES / "layout_full_over.spice"), "--gds", gds)
    assert result.returncode == 1
    row = table_row(result.stdout, "long-path fall node, side 2")
    assert row[-3:] == ["-0.1000", "0.080", "OVER"]
    assert result.stdout.count("OVER") == 1
    assert "1 of 12 budgeted pairs over budget" in result.stdout
    result = run_report("--netlist", str(CASES / "layout_full_over.spice"), "--gds", gds, "--no-fail")
    assert result.returncode == 0 and "OVER" in result.stdout


# Faulty inputs

def test_missing_net_fails(tmp_path):
    print("reading a netlist without most nets")
    totals, names, _, _ = layout_report.wiring(CASES / "layout_sums.spice")
    with pytest.raises(layout_report.ReportError, match="xa2_c.*xb2_c"):
        layout_report.report(totals, names, layout_report.PAIRS)
    result = run_report("--netlist", str(CASES / "layout_sums.spice"), "--gds", str(tiny_gds(tmp_path / "tiny.gds")))
    assert result.returncode == 2 and "no capacitor on net" in result.stderr and "OUT_N" in result.stderr


def test_garbled_value_fails():
    print("reading a garbled capacitor value")
    with pytest.raises(layout_report.ReportError, match=r"layout_garbled.spice:4: .*Cw1.*1\.5x-15"):
        layout_report.wiring(CASES / "layout_garbled.spice")


def test_unparsed_capacitor_line_fails():
    print("reading a capacitor line with a missing field")
    with pytest.raises(layout_report.ReportError, match=r"layout_unparsed.spice:4: capacitor line not understood"):
        layout_report.wiring(CASES / "layout_unparsed.spice")


def test_missing_files_fail(tmp_path):
    print("reading files that are not there")
    gds = str(tiny_gds(tmp_path / "tiny.gds"))
    result = run_report("--netlist", str(tmp_path / "none.spice"), "--gds", gds)
    assert result.returncode == 2 and "no extracted netlist" in result.stderr
    result = run_report("--netlist", str(CASES / "layout_full.spice"), "--gds", str(tmp_path / "none.gds"))
    assert result.returncode == 2 and "no GDS" in result.stderr


def test_top_cell_must_be_found(tmp_path):
    print("looking for the top cell")
    gds = tiny_gds(tmp_path / "two.gds", extra_top=True)
    with pytest.raises(layout_report.ReportError, match="expected one top cell, found 2"):
        layout_report.layout_area(gds)
    assert layout_report.layout_area(gds, "tiny_top") == ("tiny_top", pytest.approx(12.0), pytest.approx(6.0))
    with pytest.raises(layout_report.ReportError, match="no cell tda_missing"):
        layout_report.layout_area(gds, "tda_missing")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(layout_report.ReportError):
        layout_report.layout_area(garbled)


# Picture

def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def render(gds, picture, environment=None):
    return subprocess.run([klayout_python(), str(ROOT / "scripts" / "render_layout.py"), str(gds), "-o", str(picture)],
                          capture_output=True, text=True, env=environment)


def test_render_writes_small_picture(tmp_path):
    print("rendering the tiny GDS with the kit's colours")
    picture = tmp_path / "tiny.png"
    result = render(tiny_gds(tmp_path / "tiny.gds"), picture)
    assert result.returncode == 0, result.stderr
    assert "colours from" in result.stdout
    assert png_size(picture) == (800, 400)
    assert picture.stat().st_size < 200 * 1024
    assert b"Generated by scripts/render_layout.py" in picture.read_bytes()


def test_render_without_kit_colours(tmp_path):
    print("rendering the tiny GDS with the script's own colours")
    picture = tmp_path / "tiny.png"
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = render(tiny_gds(tmp_path / "tiny.gds"), picture, environment)
    assert result.returncode == 0, result.stderr
    assert "own colours" in result.stdout
    assert png_size(picture) == (800, 400)


def test_render_of_missing_gds_fails(tmp_path):
    print("rendering a GDS that is not there")
    picture = tmp_path / "none.png"
    result = render(tmp_path / "none.gds", picture)
    assert result.returncode == 2 and "no GDS" in result.stderr
    assert not picture.exists()
