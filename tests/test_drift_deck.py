import re
import sys

import pytest

from deck_stand_in import ROOT, ngspice, synthetic_deck  # noqa: F401

sys.path.insert(0, str(ROOT / "benches"))

import drift_pattern  # noqa: E402

VDD = 1.8
PATTERN = (ROOT / "benches" / "drift_pattern.inc").read_text()
HOLD_OFFSET = 2e-3

# middle of the stand-in's 1 ns leak ramp
LEAK_START = 100.5e-9


def deck(trip_before, trip_after, gain_before=8, gain_after=6, leak=20e-12, hold_cap=2e-12,
         hold_offset=HOLD_OFFSET, pattern=PATTERN):
    parameters = {"trip_before": trip_before, "trip_after": trip_after, "gain_before": gain_before,
                  "gain_after": gain_after, "leak": leak, "hold_cap": hold_cap, "hold_offset": hold_offset}
    lines = synthetic_deck("drift.sp", "drift_dut.sp", parameters).split("\n")
    # The stand-in drops every include, so the pattern goes back in as text, after vdd,
    # which the supply's and the pattern's sources read.
    lines[1:1] = [f".param vdd={VDD}", pattern]
    return "\n".join(lines)


def with_source(pattern, name, change):
    """The pattern with the levels of source v<name> passed through change."""
    match = re.search(rf"^v{name} {name} 0 pwl\(\n((?:\+.*\n)+)", pattern, re.M)
    assert match, name
    words = match.group(1).replace("+", " ").replace(")", " ").split()
    points = " ".join(f"{time} {change(level)}" for time, level in zip(words[::2], words[1::2]))
    return pattern[:match.start()] + f"v{name} {name} 0 pwl({points})\n" + pattern[match.end():]


@pytest.mark.parametrize("trip_before, trip_after, gain_before, gain_after, leak, hold_cap", [
    (1.5e-3, 1.2e-3, 8, 6, 20e-12, 2e-12),
    (-0.8e-3, -0.35e-3, 5, 9, -12e-12, 3e-12),
])
def test_drift_gain_and_leak(ngspice, trip_before, trip_after, gain_before, gain_after, leak, hold_cap):
    code, values, log = ngspice(deck(trip_before, trip_after, gain_before, gain_after, leak, hold_cap))
    assert code == 0, log
    assert values["trip_before_mv"] == pytest.approx(trip_before * 1e3, abs=1e-4)
    assert values["drift_mv"] == pytest.approx((trip_after - trip_before) * 1e3, abs=1e-4)
    assert values["gain_before"] == pytest.approx(gain_before, rel=1e-4)

    slope = -leak / hold_cap
    assert values["hold_leak_pa"] == pytest.approx(-leak * 1e12, rel=1e-3)
    assert values["hold_change_mv"] == pytest.approx(slope * drift_pattern.HOLD_TIME * 1e3, rel=1e-3)
    start, stop = drift_pattern.build().windows["before_base"]
    offset = HOLD_OFFSET + slope * ((start + stop) / 2 - LEAK_START)
    assert values["hold_offset_mv"] == pytest.approx(offset * 1e3, abs=1e-4)


@pytest.mark.parametrize("change", [lambda level: "0", lambda level: "0" if level == "4" else level],
                         ids=["no_windows", "no_fourth_window"])
def test_missing_marker_windows_fail(ngspice, change):
    code, values, log = ngspice(deck(1.5e-3, 1.2e-3, pattern=with_source(PATTERN, "mark", change)))
    assert code != 0
    assert "drift_mv" not in values
    assert "Error" in log


def test_missing_gain_step_fails(ngspice):
    pattern = with_source(PATTERN, "inpstep", lambda level: "0")
    code, values, log = ngspice(deck(1.5e-3, 1.2e-3, pattern=pattern))
    assert code != 0
    assert "drift_mv" not in values
    assert "Error" in log


@pytest.mark.parametrize("gain_before, gain_after", [(0, 6), (8, 0)])
def test_gain_step_not_moving_outputs_fails(ngspice, gain_before, gain_after):
    code, values, log = ngspice(deck(1.5e-3, 1.2e-3, gain_before, gain_after))
    assert code != 0
    assert "drift_mv" not in values
    assert "Error" in log


def test_hold_without_capacitance_fails(ngspice):
    code, values, log = ngspice(deck(1.5e-3, 1.2e-3, leak=0, hold_cap=0))
    assert code != 0
    assert "hold_leak_pa" not in values
