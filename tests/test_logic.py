# Logic bench reading tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_figure_read_from_a_log():
    print("failures = 2 with two FAIL lines")
    text = "FAIL a: model asleep\nFAIL b: model awake\ntda_seq_tb: 10 checks\nfailures = 2\n"
    assert logic.figure(text, "failures", "FAIL", "tb") == 2
    assert logic.figure("tda_seq_tb: 10 checks\nfailures = 0\n", "failures", "FAIL", "tb") == 0


@pytest.mark.parametrize("text, message", [
    ("FAIL a\nfailures = 0\n", "1 lines start with FAIL"),
    ("failures = 1\n", "0 lines start with FAIL"),
    ("tda_seq_tb: 10 checks\n", "0 lines"),
    ("failures = 0\nfailures = 0\n", "2 lines"),
    ("failures = none\n", "unparsed"),
])
def test_bad_logs_fail(text, message):
    print(f"{text!r} must fail")
    with pytest.raises(logic.LogicError, match=message):
        logic.figure(text, "failures", "FAIL", "tb")


def test_unknown_outputs_counted_from_their_own_marker():
    print("unknown_outputs counts UNKNOWN lines, not FAIL lines")
    text = "UNKNOWN after release: output 0 is x\nunknown_outputs = 1\n"
    assert logic.figure(text, "unknown_outputs", "UNKNOWN", "reset") == 1
    with pytest.raises(logic.LogicError):
        logic.figure(text, "unknown_outputs", "FAIL", "reset")


def test_benches_run_on_the_rtl(tmp_path):
    print("both Icarus benches on the RTL: no failure, no unknown output")
    figures = {}
    for name, (bench, marker) in logic.BENCHES.items():
        text = logic.simulate(tmp_path, bench.stem, bench)
        figures[name] = logic.figure(text, name, marker, bench.name)
        assert "6 of 6 states and 12 of 12 transitions" in text or name != "failures"
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_missing_bench_fails(tmp_path):
    print("a bench file that does not exist fails")
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.simulate(tmp_path, "nokit", tmp_path / "nokit_tb.sv")
