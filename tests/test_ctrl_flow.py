# ============================================================================
# test_ctrl_flow.py  violation and slack parsing of the logic flow
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import ctrl_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_last_pass_counts():
    text = (CASES / "route_two_passes.log").read_text()
    assert ctrl_flow.route_violations(text) == 2 + 1 + 4


def test_missing_antenna_check_fails():
    with pytest.raises(ValueError):
        ctrl_flow.route_violations((CASES / "route_no_antenna.log").read_text())


def test_empty_log_fails():
    with pytest.raises(ValueError):
        ctrl_flow.route_violations("")


@pytest.mark.parametrize("setup, hold", [(223.15, 0.064), (0.064, 223.15)])
def test_worst_of_setup_and_hold(setup, hold):
    text = f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
    assert ctrl_flow.worst_slack(text) == pytest.approx(0.064)


def test_negative_slack_kept():
    text = "setup_slack_ns = 12.5\nhold_slack_ns = -0.21\n"
    assert ctrl_flow.worst_slack(text) == pytest.approx(-0.21)


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = INF\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.5\nhold_slack_ns = 0.4\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        ctrl_flow.worst_slack(text)
