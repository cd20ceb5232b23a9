"""Measurement checks of the header bench"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gate_bench  # noqa: E402


def test_gate_bench_measurements():
    assert gate_bench.selftest() == 0
