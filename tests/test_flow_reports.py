import json

import pytest

from meas.flow import FlowError, figures, leakage_nw, slacks, violations

SLOW = "corner slow\nworst setup slack 11.8133 ns\nworst hold slack 0.8374 ns\n"

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           9.1594e-06 1.5196e-06 1.0165e-10 1.0727e-05  44.4%
Combinational        3.2310e-06 2.1974e-06 1.0384e-10 5.4285e-06  22.5%
----------------------------------------------------------------
Total                1.7885e-05 6.3871e-06 2.2824e-10 2.4272e-05 100.0%
                          74.0%      25.8%       0.0%
"""

ROUTE = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1,
         "detailedroute__route__drc_errors__iter:0": 7}


# known answers
def test_slacks_of_one_corner():
    assert slacks(SLOW, "slow") == {"setup_slow_ns": 11.8133, "hold_slow_ns": 0.8374}


def test_negative_slack_is_read():
    assert slacks(SLOW.replace("0.8374", "-0.0500"), "slow")["hold_slow_ns"] == -0.05


def test_leakage_from_total_row():
    assert leakage_nw(POWER) == pytest.approx(0.22824)


def test_violations_add_routing_and_antenna():
    assert violations(json.dumps(ROUTE)) == 3


# garbled or missing
@pytest.mark.parametrize("text, corner, message", [
    (SLOW, "fast", "not of corner fast"),
    (SLOW.replace("worst hold slack 0.8374 ns\n", ""), "slow", "hold slack printed 0 times"),
    (SLOW + "worst setup slack 1.0 ns\n", "slow", "setup slack printed 2 times"),
    (SLOW.replace("11.8133", "nan?"), "slow", "not a number"),
    (SLOW.replace("11.8133", "1e+30"), "slow", "no timed path"),
    ("", "slow", "not of corner slow"),
], ids=["other corner", "missing hold", "repeated setup", "garbled", "untimed", "empty"])
def test_bad_slack_report_fails(text, corner, message):
    with pytest.raises(FlowError, match=message):
        slacks(text, corner)


@pytest.mark.parametrize("text, message", [
    ("", "0 power tables"),
    (POWER.replace("Leakage", "Leak"), "no Leakage column"),
    (POWER.replace("Total                1.7885e-05 6.3871e-06 2.2824e-10 2.4272e-05 100.0%", ""),
     "no complete Total row"),
    (POWER.replace("2.2824e-10", "-.-"), "not a number"),
    (POWER + POWER, "2 power tables"),
], ids=["empty", "no column", "no total", "garbled", "two tables"])
def test_bad_power_report_fails(text, message):
    with pytest.raises(FlowError, match=message):
        leakage_nw(text)


@pytest.mark.parametrize("metrics, message", [
    ({"detailedroute__route__drc_errors": 0}, "antenna__violating__nets is None"),
    ({**ROUTE, "detailedroute__route__drc_errors": "0"}, "not a count"),
    ({**ROUTE, "detailedroute__route__drc_errors": True}, "not a count"),
    ({**ROUTE, "detailedroute__antenna__violating__nets": -1}, "not a count"),
    ([], "None, not a count"),
], ids=["missing key", "string", "boolean", "negative", "not a table"])
def test_bad_route_metrics_fail(metrics, message):
    with pytest.raises(FlowError, match=message):
        violations(json.dumps(metrics))


def test_route_metrics_not_json_fail():
    with pytest.raises(FlowError, match="not JSON"):
        violations("{detailedroute")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        figures(str(tmp_path))
