"""Tests of the report parsing in flow/seq_flow.py."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import seq_flow  # noqa: E402


def timing_case():
    return (CASES / "seq_flow_timing.txt").read_text()


def route_case():
    return (CASES / "seq_flow_route.txt").read_text()


# Worst slacks of one session
def test_worst_slacks_known_answer():
    assert seq_flow.parse_worst_slacks(timing_case()) == (2.4346, 0.1130)


def test_worst_slacks_either_order():
    lines = timing_case().splitlines()
    swapped = [line for line in lines if not line.startswith("worst slack")]
    swapped += ["worst slack min 0.1130", "worst slack max 2.4346"]
    assert seq_flow.parse_worst_slacks("\n".join(swapped)) == (2.4346, 0.1130)


def test_worst_slacks_negative_and_exponent():
    text = "worst slack max -1.5e-2\nworst slack min -0.0030\n"
    assert seq_flow.parse_worst_slacks(text) == (-0.015, -0.003)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 2.4346\n",
    "worst slack min 0.1130\n",
    "worst slack max INF\nworst slack min 0.1130\n",
    "worst slack max 2.4346\nworst slack min 0.11.30\n",
    "worst slack max 2.4346\nworst slack max 2.5\nworst slack min 0.1130\n",
])
def test_worst_slacks_garbled_raise(text):
    with pytest.raises(ValueError):
        seq_flow.parse_worst_slacks(text)


def test_worst_slacks_path_report_alone_raises():
    lines = [line for line in timing_case().splitlines() if not line.startswith("worst slack")]
    with pytest.raises(ValueError):
        seq_flow.parse_worst_slacks("\n".join(lines))


# Route violations from the detailed router's metrics
def test_route_violations_known_answer():
    assert seq_flow.parse_route_violations(route_case()) == 3


def test_route_violations_zero_is_a_count():
    assert seq_flow.parse_route_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("text", [
    "",
    "{}",
    "[3]",
    "3",
    route_case()[:40],
    json.dumps({"detailedroute__route__drc_errors__iter:1": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": 1.5}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": None}),
])
def test_route_violations_garbled_raise(text):
    with pytest.raises(ValueError):
        seq_flow.parse_route_violations(text)
