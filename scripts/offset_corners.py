#!/usr/bin/env python3
"""Offset sigma of the mismatch samples of one offset run"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import waveform  # noqa: E402


class OffsetError(Exception):
    pass


def samples(folder):
    """offset_ps of every sample folder of an offset bench's run: sample number -> ps."""
    found = waveform.sample_figures(folder, "offset_ps", OffsetError)
    if len(found) < 2:
        raise OffsetError(f"{folder}: {len(found)} mismatch samples, at least two needed")
    return found


def statistics(values):
    """Mean, sigma about the mean (as signoff takes it), smallest and largest."""
    values = list(values)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the offset bench's folder of a run with mismatch samples")
    arguments = parser.parse_args(argv)
    try:
        found = samples(arguments.folder)
    except OffsetError as error:
        print(f"offset_corners: error: {error}", file=sys.stderr)
        return 1
    mean, sigma, low, high = statistics(found.values())
    print(f"offset_corners: {arguments.folder}: {len(found)} samples", file=sys.stderr)
    print(f"samples = {len(found)}")
    print(f"offset_sigma_ps = {sigma:.4f}")
    print(f"offset_mean_ps = {mean:.4f}")
    print(f"offset_min_ps = {low:.4f}")
    print(f"offset_max_ps = {high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
