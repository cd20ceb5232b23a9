# Stage characterisation table tests

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import characterize  # noqa: E402

PS = 1e-12
NS = 1e-9


def figures(tau, t_off, recovery=1e-4, margin=1.0 * NS):
    return characterize.StageFigures(t_off=t_off * PS, tau=tau * PS, tau_rms=0.5 * PS, gain=2 * tau / t_off - 1.1,
                                     decision={20.0: 1.0 * NS, -20.0: 1.1 * NS}, margin={20.0: margin, -20.0: 1.2 * NS},
                                     recovery=recovery, delta=np.array([1.0]), t_out=np.array([1.0]))


def nominal():
    return {"stage1": figures(230, 75), "stage2": figures(720, 355)}


def test_rows_give_each_stage_against_tt():
    print("ratio and its change against tt, one row per stage and corner")
    table = characterize.rows({"tt": nominal(), "ss_cold": {"stage1": figures(260, 75), "stage2": figures(720, 355)}})
    row = next(row for row in table if row["corner"] == "ss_cold" and row["stage"] == "stage1")
    assert row["ratio"] == pytest.approx(2 * 260 / 75)
    assert row["ratio_change_pct"] == pytest.approx(100 * (260 / 230 - 1))
    assert row["tracking"] == "ok"
    assert row["decision_neg_ns"] == pytest.approx(1.1) and row["margin_neg_ns"] == pytest.approx(1.2)
    assert "extracted stage 1" in row["run"]


@pytest.mark.parametrize("cold, hot", [(1.3, 1.0), (1.0, 1.3)])
def test_flags_name_the_corner_outside_the_tracking_band(cold, hot):
    print(f"tau scaled {cold} at ss_cold and {hot} at ss_hot")
    table = characterize.rows({"tt": nominal(),
                               "ss_cold": {"stage1": figures(230 * cold, 75), "stage2": figures(720, 355)},
                               "ss_hot": {"stage1": figures(230 * hot, 75), "stage2": figures(720, 355)}})
    found = characterize.flags(table)
    assert len(found) == 1
    corner = "ss_cold" if cold > hot else "ss_hot"
    assert found[0].startswith(f"stage1 at {corner}: 2tau/T_off is +30.0%")


def test_flags_report_stage2_recovery_and_a_late_fall():
    print("stage 2 recovery over 0.5% and a negative fall margin are flagged")
    table = characterize.rows({"tt": {"stage1": figures(230, 75, recovery=0.02),
                                      "stage2": figures(720, 355, recovery=0.012, margin=-0.1 * NS)}})
    found = characterize.flags(table)
    assert any("stage2 at tt: a latch or fall node is 1.20% away" in line for line in found)
    assert any("stage2 at tt: inputs fall 0.100 ns before the decision at +20 ps" in line for line in found)
    assert not any(line.startswith("stage1") for line in found)


def test_untracked_corner_is_flagged():
    print("a corner without tt is not judged for tracking")
    found = characterize.flags(characterize.rows({"ss_hot": nominal()}))
    assert any("corner tracking not checked" in line for line in found)
