import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift_pattern  # noqa: E402
from control_pattern import value  # noqa: E402

GAP = 0.5e-9
PERIOD = drift_pattern.CLOCK_PERIOD


@pytest.fixture(scope="module")
def pattern():
    return drift_pattern.build()


def level_at(pattern, name, time):
    """A pattern signal's level just before `time`, with vdd taken as 1."""
    level = 0.0
    for point, text in pattern.points[name]:
        if point < time:
            level = value(text)
    return level


def falling_edges(pattern):
    return [stop for _, stop in pattern.high_intervals("clk")]


def switch_side(pattern, name, gate=None):
    """Intervals where the drivers' register of `name` (taken at each falling edge) drives its
    switch: the whole clock for park and sel, the high phase after it for up, the low phase
    for share."""
    clock = pattern.high_intervals("clk")
    intervals = []
    for index, (_, fall) in enumerate(clock):
        if level_at(pattern, name, fall) < 0.5:
            continue
        following = clock[index + 1] if index + 1 < len(clock) else (float("inf"), float("inf"))
        if gate == "high":
            intervals.append(following)
        elif gate == "low":
            intervals.append((fall, following[0]))
        else:
            intervals.append((fall, following[1]))
    merged = []
    for start, stop in intervals:
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], stop)
        else:
            merged.append((start, stop))
    return merged


def apart(first, second):
    return all(one[1] + GAP <= other[0] or other[1] + GAP <= one[0] for one in first for other in second)


def test_committed_include_is_current(pattern):
    assert (ROOT / "benches" / "drift_pattern.inc").read_text() == drift_pattern.render(pattern)


def test_controls_change_after_falling_edges_only(pattern):
    falls = falling_edges(pattern)
    for name in drift_pattern.LOGIC:
        if name == "clk":
            continue
        for time, _ in pattern.points[name][1:]:
            launch = time - drift_pattern.CONTROL_DELAY
            assert any(abs(launch - fall) < 0.2e-9 for fall in falls), (name, time)


@pytest.mark.parametrize("up, share, park", [("up_f", "share_f", "park_f"), ("up_c_pulse", "share_c_pulse", "park_c")])
def test_switch_phases_never_overlap(pattern, up, share, park):
    ups = switch_side(pattern, up, "high")
    shares = switch_side(pattern, share, "low")
    assert ups and shares
    assert apart(ups, shares)
    parked = switch_side(pattern, park)
    for interval in ups + shares:
        assert not any(start < interval[1] and interval[0] < stop for start, stop in parked), interval


def test_trim_steps_five_clocks_apart(pattern):
    shares = pattern.high_intervals("share_c_pulse")
    assert len(shares) == drift_pattern.STEP_SLOTS
    starts = [start for start, _ in shares]
    assert all(later - earlier == pytest.approx(drift_pattern.STEP_CLOCKS * PERIOD)
               for earlier, later in zip(starts, starts[1:]))
    assert all(level_at(pattern, "sel_cal", start) > 0.5 for start in starts)


def test_background_step_and_clock_stop(pattern):
    falls = falling_edges(pattern)
    slot = switch_side(pattern, "sel_cal")[-1]
    calibration = drift_pattern.rise(pattern.calibration)
    assert slot[0] == pytest.approx(calibration - 1.5 * PERIOD, abs=0.1e-9)
    assert slot[1] == pytest.approx(calibration + 0.5 * PERIOD, abs=0.1e-9)

    shares = switch_side(pattern, "share_f", "low")
    assert len(shares) == 1 and len(switch_side(pattern, "up_f", "high")) == 1
    assert shares[0][0] == pytest.approx(drift_pattern.fall(pattern.launch + 3), abs=0.1e-9)

    launch = drift_pattern.fall(pattern.launch)
    after_run = [fall for fall in falls if fall > launch + 0.1e-9]
    assert len(after_run) == drift_pattern.STOP_EDGES
    assert pattern.levels["clk"] == "0"
    assert shares[0][1] < falls[-1]


def test_stop_one_edge_early_would_leave_a_share_on(pattern):
    falls = falling_edges(pattern)
    assert level_at(pattern, "share_f", falls[-2]) > 0.5
    assert level_at(pattern, "share_f", falls[-1]) < 0.5
    assert level_at(pattern, "park_f", falls[-1]) > 0.5


def test_quiet_hold(pattern):
    before, _ = pattern.windows["before_base"]
    after, _ = pattern.windows["after_base"]
    assert after - before == pytest.approx(50e-6)
    last_edge = max(time for name in drift_pattern.LOGIC for time, _ in pattern.points[name][1:])
    assert last_edge < before
    assert pattern.levels["park_f"] == pattern.levels["park_c"] == "{vdd}"
    for name in ("up_f", "share_f", "up_c_pulse", "share_c_pulse", "preset", "sel_cal"):
        assert pattern.levels[name] == "0"
