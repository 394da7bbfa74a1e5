import pytest

from deck_stand_in import ngspice, synthetic_deck  # noqa: F401

VDD = 1.8
CLOCK = 4e-9
PRESET_CLOCKS = 448
PRESET_END = (15.5 + PRESET_CLOCKS) * CLOCK
RUN = (15.5 + PRESET_CLOCKS + 1 + 2.5 + 48 + 1.75) * CLOCK


def deck(untrimmed, level_a, level_b, ready_after=400e-9, share_on=1):
    parameters = {"ctrl_delay": "2.3n", "untrimmed": untrimmed, "level_a": level_a, "level_b": level_b,
                  "ready_at": RUN + ready_after, "preset_fall": PRESET_END + 2.3e-9, "share_on": share_on}
    lines = synthetic_deck("trim.sp", "trim_dut.sp", parameters).split("\n")
    # vdd comes first, because the supply's source reads it
    lines.insert(1, f".param vdd={VDD}")
    return "\n".join(lines)


@pytest.mark.parametrize("level_a, level_b, worst", [(0.08e-3, -0.05e-3, 0.08), (-0.05e-3, 0.12e-3, 0.12)])
def test_trip_points_and_worse_level(ngspice, level_a, level_b, worst):
    code, values, log = ngspice(deck(3e-3, level_a, level_b))
    assert code == 0, log
    assert values["untrimmed_mv"] == pytest.approx(3.0, abs=0.002)
    assert values["residual_a_mv"] == pytest.approx(level_a * 1e3, abs=0.002)
    assert values["residual_b_mv"] == pytest.approx(level_b * 1e3, abs=0.002)
    assert values["level_step_mv"] == pytest.approx((level_b - level_a) * 1e3, abs=0.003)
    assert values["residual_mv"] == pytest.approx(worst, abs=0.002)


def test_step_too_small_to_see_is_read_as_one_level(ngspice):
    code, values, log = ngspice(deck(-2e-3, 0.1e-3, 0.104e-3))
    assert code == 0, log
    assert values["residual_mv"] == pytest.approx(0.104, abs=0.002)


def test_no_step_between_trackers_fails(ngspice):
    code, values, log = ngspice(deck(-2e-3, 0.1e-3, 0.2e-3, share_on=0))
    assert code != 0
    assert "took no step" in log
    assert "residual_mv" not in values


def test_ready_never_rising_fails(ngspice):
    code, values, log = ngspice(deck(1e-3, 0.1e-3, 0.0, ready_after=1e-3))
    assert code != 0
    assert "ready did not rise" in log
    assert "residual_mv" not in values
