# Deck lengths against the stimulus that they include

import pathlib
import sys
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def stimulus_note(name):
    """Run length and, for the sweep, power window that the generator wrote into a stimulus file."""
    text = (BENCHES / "stimulus" / f"{name}.inc").read_text()
    stop = re.search(r"run to ([\d.]+) ns", text)
    assert stop, f"{name}.inc names no run length"
    window = re.search(r"power window ([\d.]+) ns to ([\d.]+) ns", text)
    return float(stop.group(1)), window and (float(window.group(1)), float(window.group(2)))


def deck_stop(name):
    tran = re.findall(r"^tran\s+\S+\s+([\d.]+)n\s*$", (BENCHES / f"{name}.sp").read_text(), flags=re.MULTILINE)
    assert len(tran) == 1, f"{name}.sp has {len(tran)} tran lines"
    return float(tran[0])


@pytest.mark.parametrize("name", ["sweep", "offset", "stage1_offset", "sequence", "wakeup", "stages"])
def test_deck_runs_as_long_as_its_stimulus(name):
    print(f"{name}: tran stop against the stimulus's run length")
    stop, _ = stimulus_note(name)
    assert deck_stop(name) == pytest.approx(stop)


def test_power_deck_runs_the_sweep():
    print("power: the sweep's stimulus, run length and power window")
    stop, window = stimulus_note("sweep")
    assert deck_stop("power") == pytest.approx(stop)
    text = (BENCHES / "power.sp").read_text()
    assert ".include benches/stimulus/sweep.inc" in text
    found = re.findall(r"from=([\d.]+)n to=([\d.]+)n", text)
    assert len(found) == 6
    for start, end in found:
        assert (float(start), float(end)) == pytest.approx(window)


def test_power_window_is_the_sweeps():
    print("sweep: power window of the deck against the stimulus")
    _, window = stimulus_note("sweep")
    text = (BENCHES / "sweep.sp").read_text()
    found = re.findall(r"from=([\d.]+)n to=([\d.]+)n", text)
    assert len(found) == 2
    for start, stop in found:
        assert (float(start), float(stop)) == pytest.approx(window)
    assert window[1] - window[0] == pytest.approx(17 * 4.0)


def test_stage_measures_time_each_edge_from_its_conversion():
    print("stages: every edge measure starts at its conversion's nominal start")
    sys.path.insert(0, str(ROOT / "scripts"))
    import stimulus
    text = (BENCHES / "stimulus" / "stages_meas.inc").read_text()
    found = re.findall(r"^\.meas tran (\w+)_(\d+) trig at=([\d.]+)n targ", text, flags=re.MULTILINE)
    assert len(found) > 200
    for name, conversion, start in found:
        assert float(start) == pytest.approx(stimulus.stage_start(int(conversion))), name
    rises = re.findall(r"^vinp in_p_source 0 pwl\(([^)]*)\)", (BENCHES / "stimulus" / "stages.inc").read_text(),
                       flags=re.MULTILINE)
    tokens = rises[0].split()
    points = list(zip(tokens[0::2], tokens[1::2]))
    starts = [float(time.rstrip("n")) for (time, level), (_, after) in zip(points, points[1:])
              if level == "0" and after == "{vdd}"]
    assert starts == pytest.approx([stimulus.stage_start(k) for k in range(1, len(starts) + 1)])
    assert len(starts) == 11
