# Flow script reading tests

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402


def test_route_violations_from_the_metrics(tmp_path):
    print("violations of the detailed routing step")
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(tmp_path) == 3


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (json.dumps({"detailedroute__route__wirelength": 100}), "no detailedroute__route__drc_errors"),
])
def test_route_metrics_missing_fail(tmp_path, content, message):
    print(f"route metrics {content!r} must fail")
    if content is not None:
        (tmp_path / "5_2_route.json").write_text(content)
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(tmp_path)


def test_slack_read_with_its_sign():
    print("setup and hold slack of an OpenROAD log, negative kept")
    text = "parasitics = spef\nsetup_slack_ns = -0.2437\nhold_slack_ns = 0.3249\n"
    assert flow.slack(text, "setup_slack_ns", "log") == -0.2437
    assert flow.slack(text, "hold_slack_ns", "log") == 0.3249


@pytest.mark.parametrize("text, message", [
    ("hold_slack_ns = 0.3\n", "0 lines"),
    ("setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\n", "2 lines"),
    ("setup_slack_ns = INF\n", "not a finite number"),
    ("setup_slack_ns = slack\n", "unparsed"),
])
def test_bad_slack_fails(text, message):
    print(f"{text!r} must fail")
    with pytest.raises(flow.FlowError, match=message):
        flow.slack(text, "setup_slack_ns", "log")
