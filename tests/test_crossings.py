import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

LINE = ("decision fast_low_supply od=0.001: trip_mv=-2e-06, decision_ns=0.4, "
        "out_delay_early_ns=0.31, out_delay_late_ns=0.4, level=2e-09..1.62\n")
DECISION = {"name": "decision_time", "figure": "decision.decision_ns", "max": 1.5, "unit": "ns",
            "at": {"od": ["0.001", "-0.001"]}}
RANGE = {"name": "trim_range_up", "figure": "range.range_up_mv", "min": 25, "unit": "mV"}
RESIDUAL = {"name": "residual_offset", "figure": "trim.residual_mv", "min": -0.5, "max": 0.5,
            "at": {"vos": ["0.02", "-0.02"]}}


def test_figures_of_the_bench_line():
    values = crossings.figures("noise fast_low_supply: x=1\n" + LINE, "decision", "fast_low_supply")
    assert values["decision_ns"] == [0.4]
    assert values["level"] == [2e-09, 1.62]
    assert "x" not in values


def test_missing_line_fails():
    with pytest.raises(ValueError):
        crossings.figures(LINE, "decision", "slow_high_supply")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        crossings.figures(LINE.replace("0.4,", "0.4ns,", 1), "decision", "fast_low_supply")


@pytest.mark.parametrize("values", [[0.3, 1.9], [1.9, 0.3]])
def test_worst_of_a_range_either_order(values):
    assert crossings.judge(DECISION, {"decision_ns": values}) == (1.9, "missed")


def test_met_reports_the_value_nearest_the_bound():
    assert crossings.judge(DECISION, {"decision_ns": [0.3, 0.9]}) == (0.9, "met")
    assert crossings.judge(RANGE, {"range_up_mv": [31.0, 40.0]}) == (31.0, "met")


def test_lower_bound_and_sign():
    assert crossings.judge(RANGE, {"range_up_mv": [24.0]}) == (24.0, "missed")
    assert crossings.judge(RESIDUAL, {"residual_mv": [-0.6]}) == (-0.6, "missed")
    assert crossings.judge(RESIDUAL, {"residual_mv": [0.6]}) == (0.6, "missed")


def test_figure_not_printed():
    assert crossings.judge(RANGE, {}) == (None, "not printed")


def test_rows_apply_by_bench_and_parameter():
    assert crossings.applies(DECISION, "decision", {"od": "-0.001"})
    assert not crossings.applies(DECISION, "decision", {"od": "0.002"})
    assert not crossings.applies(DECISION, "decisions", {"od": "0.001"})
    assert crossings.applies(RESIDUAL, "trim", {"vos": "0.02"})
    assert not crossings.applies(RESIDUAL, "trim", {"vos": "0"})
