from pathlib import Path

import pytest

from tayra import flow_bench
from tayra.flow_bench import FlowError

CASES = Path(__file__).parent / "cases"


def report(name):
    return (CASES / f"flow_corner_{name}.rpt").read_text()


def test_slack_known_answer():
    slow = report("slow")
    assert flow_bench.worst_slack_ns(slow, "setup") == pytest.approx(0.0421957, abs=1e-9)
    assert flow_bench.worst_slack_ns(slow, "hold") == pytest.approx(0.0376333, abs=1e-9)

    negative = slow.replace("worst slack max 42.1957", "worst slack max -12.5000")
    assert flow_bench.worst_slack_ns(negative, "setup") == pytest.approx(-0.0125, abs=1e-9)

    in_ns = slow.replace(" time 1ps", " time 1ns").replace("42.1957", "0.0422")
    assert flow_bench.worst_slack_ns(in_ns, "setup") == pytest.approx(0.0422, abs=1e-9)


def test_worst_over_corners_in_both_orders():
    slow, fast = report("slow"), report("fast")

    figures = flow_bench.worst_of({"slow": slow, "fast": fast})
    assert figures["setup_slack_ns"] == pytest.approx(0.0421957, abs=1e-9) and figures["setup_corner"] == "slow"
    assert figures["hold_slack_ns"] == pytest.approx(0.0098125, abs=1e-9) and figures["hold_corner"] == "fast"

    swapped = flow_bench.worst_of({"slow": fast, "fast": slow})
    assert swapped["setup_slack_ns"] == pytest.approx(0.0421957, abs=1e-9) and swapped["setup_corner"] == "fast"
    assert swapped["hold_slack_ns"] == pytest.approx(0.0098125, abs=1e-9) and swapped["hold_corner"] == "slow"


def test_power_and_design_known_answer():
    typical = report("typical")
    assert flow_bench.total_power_mw(typical) == pytest.approx(0.2367115, rel=1e-6)
    assert flow_bench.design_figures(typical) == {"cells": 5412, "cell_area_um2": 283.0}


def test_route_violations_known_answer(tmp_path):
    assert flow_bench.route_violations(CASES / "flow_route.json") == 3

    clean = tmp_path / "clean.json"
    clean.write_text('{"detailedroute__route__drc_errors__iter:0": 522, "detailedroute__route__drc_errors": 0}')
    assert flow_bench.route_violations(clean) == 0


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("== hold\n", "", "no section 'hold'"),
        ("worst slack min 37.6333", "worst slack min INF", "no worst slack in section 'hold'"),
        ("worst slack max 42.1957", "worst slack max", "no worst slack in section 'setup'"),
        (" time 1ps\n", "", "no time unit"),
        (" time 1ps", " time 1parsec", "no time unit"),
        ("== end\n", "", "no section 'hold'"),
    ],
)
def test_garbled_timing_fails(old, new, message):
    garbled = report("slow").replace(old, new)
    with pytest.raises(FlowError, match=message):
        flow_bench.worst_of({"slow": garbled, "fast": report("fast")})


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        flow_bench.worst_of({})


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("(Watts)", "(mW)", "not in watts"),
        ("Total                1.516043e-04", "Total                n/a", "no total"),
    ],
)
def test_garbled_power_fails(old, new, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.total_power_mw(report("typical").replace(old, new))


def test_garbled_design_fails():
    with pytest.raises(FlowError, match="no cell count"):
        flow_bench.design_figures(report("typical").replace("cells 5412\n", ""))


def test_missing_power_section_fails():
    with pytest.raises(FlowError, match="no section 'power'"):
        flow_bench.total_power_mw(report("slow"))


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no route metrics"),
        ('{"detailedroute__route__drc_errors": 0', "not readable"),
        ('{"detailedroute__route__drc_errors__iter:0": 522}', "no count"),
        ('{"detailedroute__route__drc_errors": "0"}', "no count"),
        ('{"detailedroute__route__drc_errors": -1}', "no count"),
    ],
)
def test_bad_route_metrics_fail(tmp_path, text, message):
    path = tmp_path / "5_2_route.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FlowError, match=message):
        flow_bench.route_violations(path)
