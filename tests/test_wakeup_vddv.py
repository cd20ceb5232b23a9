"""Wake-up deck's VDDV and clamp measures."""

import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "wakeup.sp"
NANO = 1e-9

# Known waveforms on the nodes that the measures read, as PWL points (ns, V). Stage 1 and stage 2
# differ in every figure, so a measure that reads the other stage's node shows.
EDGE = 0.05
SUPPLY = 1.8
INPUT_EDGES = [7.0 + 4.0 * index for index in range(14)]
VDDV1 = [(0, 0), (5.5, 0), (10.5, 1.8), (14.5, 1.8), (14.6, 1.78), (15.3, 1.78), (15.8, 1.75), (16.6, 1.79),
         (16.9, 1.79), (17.0, 1.70), (17.1, 1.79), (54.9, 1.79), (55.0, 1.795), (55.5, 1.795), (56.0, 1.785),
         (56.5, 1.795), (65.5, 1.795)]
VDDV2 = [(0, 0), (5.5, 0), (9.5, 1.8), (14.5, 1.8), (14.6, 1.77), (15.5, 1.77), (18.0, 1.73), (18.5, 1.79),
         (54.9, 1.79), (58.0, 1.78), (58.5, 1.79), (65.5, 1.79)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {value:.4f}" for time, value in points) + ")"


def step(start, rise, low=0.0, high=SUPPLY):
    return [(0, low), (start, low), (start + rise, high)]


def pulses(starts, width=2.0, high=SUPPLY):
    points = [(0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + EDGE, high), (start + width, high), (start + width + EDGE, 0.0)]
    return points


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def sources(skip=(), stage1_lag=(0.10, 0.12)):
    """Sources for every node that the measures read; the first stage-1 output lags by
    stage1_lag[0] ns and the eleventh by stage1_lag[1] ns."""
    s2p = [16.0 + 4.0 * index for index in range(12)]
    s2n = [time + (stage1_lag[1] if index == 10 else stage1_lag[0]) for index, time in enumerate(s2p)]
    nodes = {
        "in_p": pulses(INPUT_EDGES),
        "in_n": pulses(INPUT_EDGES),
        "out_p": [(0, 0)], "out_n": [(0, 0)], "en": step(4.5, EDGE),
        "xdut.sleep": step(5.5, EDGE, SUPPLY, 0.0),
        "xdut.clamp1": step(14.0, EDGE), "xdut.clamp2": step(13.9, EDGE),
        "xdut.xs1.clamp": step(14.0, 0.9), "xdut.xs2.clamp": step(13.9, 0.4),
        "xdut.xs1.vddv": VDDV1, "xdut.xs2.vddv": VDDV2,
        "xdut.s2p": pulses(s2p, 1.0), "xdut.s2n": pulses(s2n, 1.0),
    }
    lines = [f"vdd vdd 0 {SUPPLY}",
             # 12 mA between SLEEP and the release, 25 mA after it, which the inrush must leave out
             "iload vdd 0 pwl(0 0 7n 0 8n 12m 9n 0 15.5n 0 16n 25m 16.5n 0)"]
    for index, (node, points) in enumerate(nodes.items()):
        if node not in skip:
            lines.append(f"v{index} {node} 0 {pwl(points)}")
            lines.append(f"r{index} {node} 0 1meg")
    return "\n".join(lines)


def run(tmp_path, **options):
    deck = f"wake-up measures on known waveforms\n{sources(**options)}\n{control_block()}\n.end\n"
    (tmp_path / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return result.returncode, log, values


def sample(points, times):
    table = np.array(points, float)
    return np.interp(times, table[:, 0], table[:, 1])


def mean(points, start, stop):
    return float(np.mean(sample(points, np.linspace(start, stop, 40001))))


def droop(points, start, stop):
    return 1000 * float(sample(points, start) - sample(points, np.linspace(start, stop, 40001)).min())


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    print("running the wake-up measures on known waveforms")
    code, log, values = run(tmp_path_factory.mktemp("known"))
    assert code == 0, log
    return values


def test_sequence_edges(known):
    half_edge = EDGE / 2
    assert known["sleep_fall"] == pytest.approx((5.5 + half_edge) * NANO, abs=1e-12)
    assert known["release1"] == pytest.approx((14.0 + half_edge) * NANO, abs=1e-12)
    assert known["first_edge"] == pytest.approx((15.0 + half_edge) * NANO, abs=1e-12)
    assert known["clamp1_ns"] == pytest.approx(14.81 - 14.025, abs=2e-3)
    assert known["clamp2_ns"] == pytest.approx(14.26 - 13.925, abs=2e-3)
    assert known["clamp1_margin_ns"] == pytest.approx(15.025 - 14.81, abs=2e-3)
    assert known["clamp2_margin_ns"] == pytest.approx(15.025 - 14.26, abs=2e-3)


def test_charge_and_inrush(known):
    assert known["charge1_ns"] == pytest.approx(5.5 + 0.98 * 5.0 - 5.525, abs=2e-3)
    assert known["charge2_ns"] == pytest.approx(5.5 + 0.98 * 4.0 - 5.525, abs=2e-3)
    assert known["inrush_ma"] == pytest.approx(12.0, abs=0.05)


def test_vddv_figures(known):
    print("checking VDDV at the first edge, the droops and the DC drop of each stage")
    first, settled = 15.025, 55.025
    assert known["short1_mv"] == pytest.approx(15.0, abs=0.05)
    assert known["short2_mv"] == pytest.approx(1000 * float(sample(VDDV2, settled) - 1.77), abs=0.05)
    assert known["droop1_first_mv"] == pytest.approx(30.0, abs=0.05)
    assert known["droop2_first_mv"] == pytest.approx(40.0, abs=0.05)
    assert known["droop1_settled_mv"] == pytest.approx(10.0, abs=0.05)
    assert known["droop2_settled_mv"] == pytest.approx(droop(VDDV2, settled, settled + 4.0), abs=0.05)
    assert known["drop1_mv"] == pytest.approx(1000 * (SUPPLY - mean(VDDV1, 55.025, 59.025)), abs=0.05)
    assert known["drop2_mv"] == pytest.approx(1000 * (SUPPLY - mean(VDDV2, 55.025, 59.025)), abs=0.05)


def test_stage1_outputs(known):
    assert known["stage1_first_ps"] == pytest.approx(100.0, abs=0.5)
    assert known["stage1_settled_ps"] == pytest.approx(120.0, abs=0.5)


def test_stage1_output_sign(tmp_path):
    print("swapping the stage-1 output lags")
    code, log, values = run(tmp_path, stage1_lag=(-0.10, -0.12))
    assert code == 0, log
    assert values["stage1_first_ps"] == pytest.approx(-100.0, abs=0.5)
    assert values["stage1_settled_ps"] == pytest.approx(-120.0, abs=0.5)


@pytest.mark.parametrize("node", ["xdut.xs2.vddv", "xdut.xs1.clamp"])
def test_missing_node_fails(tmp_path, node):
    print(f"running the measures without {node}")
    code, log, values = run(tmp_path, skip=(node,))
    assert re.search(r"\berror\b|failed", log, re.IGNORECASE), log
    figure = "short2_mv" if node == "xdut.xs2.vddv" else "clamp1_ns"
    assert figure not in values
