# Offset statistics of mismatch samples

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import offset_corners  # noqa: E402


def write_samples(folder, values):
    for number, value in enumerate(values, start=1):
        sample = folder / f"ss_cold_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"gain = 16\noffset_ps = {value}\n")


def test_sigma_about_the_mean(tmp_path):
    print("four samples of known sigma, in both orders")
    for values in ([1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0]):
        folder = tmp_path / "".join(str(int(value)) for value in values)
        write_samples(folder, values)
        mean, sigma, low, high = offset_corners.statistics(offset_corners.samples(folder).values())
        assert mean == pytest.approx(2.5) and sigma == pytest.approx(math.sqrt(5 / 3))
        assert (low, high) == (1.0, 4.0)


@pytest.mark.parametrize("values, message", [(["1.0", "x2"], "unparsed"), (["1.0"], "at least two"),
                                             (["1.0", "nan"], "not a finite number")])
def test_bad_samples_fail(tmp_path, values, message):
    print(f"samples {values} must fail")
    write_samples(tmp_path, values)
    with pytest.raises(offset_corners.OffsetError, match=message):
        offset_corners.samples(tmp_path)


def test_missing_log_fails(tmp_path):
    print("a sample folder without its post.log fails")
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "ss_cold_sample_2" / "post.log").unlink()
    with pytest.raises(offset_corners.OffsetError, match="no such file"):
        offset_corners.samples(tmp_path)
