import pytest

from deck_stand_in import ngspice, synthetic_deck  # noqa: F401

VDD = 1.62
MEASURED = (4, 6, 8, 10)


def out_points(od, delays, other=0.3, wrong=()):
    """PWL points for out: each decision follows the input, after its delay in ns."""
    points = []
    level = None
    for clock in range(12):
        high = (clock % 2 == 0) == (od > 0)
        if clock in wrong:
            high = not high
        if level is None:
            level = not high
            points.append((0.0, level))
        if high != level:
            edge = 2.025 + 4 * clock
            delay = delays[MEASURED.index(clock)] if clock in MEASURED else other
            points.append((edge + delay - 0.01, level))
            points.append((edge + delay + 0.01, high))
            level = high
    return " ".join(f"{time:.4f}n {VDD if high else 0}" for time, high in points)


def out_source(od, delays, big=None, **options):
    """out for the run at od, and with big given, other delays for the run at 50 times od."""
    small = out_points(od, delays, **options)
    large = out_points(od, big or delays, **options)
    return (f"vsmall small 0 pwl({small})\nvlarge large 0 pwl({large})\n"
            "bout out 0 v = v(big) > 0.5 ? v(large) : v(small)\n.end")


def deck(od, delays, big=None, **options):
    return synthetic_deck(
        "decision.sp", "decision_dut.sp", {"vdd": VDD, "od": od},
        replace={r"^\.end$": out_source(od, delays, big, **options)},
    )


@pytest.mark.parametrize("od", [0.001, -0.001])
def test_worst_delay_and_trip(ngspice, od):
    code, values, log = ngspice(deck(od, [0.5, 0.8, 0.6, 0.7]))
    assert code == 0, log
    assert values["decision_ns"] == pytest.approx(0.8, abs=0.002)
    assert values["trip_mv"] == pytest.approx(-0.025, abs=1e-4)


@pytest.mark.parametrize("delays", [[0.9, 0.5, 0.6, 0.7], [0.5, 0.6, 0.7, 0.9]])
def test_worst_in_either_order(ngspice, delays):
    code, values, log = ngspice(deck(0.001, delays))
    assert code == 0, log
    assert values["decision_ns"] == pytest.approx(0.9, abs=0.002)


def test_other_sign_ignored(ngspice):
    code, values, log = ngspice(deck(0.001, [0.5, 0.6, 0.7, 0.4], other=1.2))
    assert code == 0, log
    assert values["decision_ns"] == pytest.approx(0.7, abs=0.002)


def test_wrong_decision_fails(ngspice):
    code, values, log = ngspice(deck(0.001, [0.5, 0.6, 0.7, 0.4], wrong=(6,)))
    assert code != 0
    assert "decision_ns" not in values
    assert "went the wrong way" in log


def test_missing_output_fails(ngspice):
    text = synthetic_deck(
        "decision.sp", "decision_dut.sp", {"vdd": VDD, "od": 0.001},
        replace={r"^\.end$": "vout out 0 0\n.end"},
    )
    code, values, log = ngspice(text)
    assert code != 0
    assert "decision_ns" not in values


@pytest.mark.parametrize("od", [0.001, -0.001])
def test_out_delays_span_both_overdrives(ngspice, od):
    code, values, log = ngspice(deck(od, [0.5, 0.8, 0.6, 0.7], big=[0.3, 0.25, 0.4, 0.35]))
    assert code == 0, log
    assert values["decision_ns"] == pytest.approx(0.8, abs=0.002)
    assert values["out_delay_early_ns"] == pytest.approx(0.25, abs=0.002)
    assert values["out_delay_late_ns"] == pytest.approx(0.8, abs=0.002)


def test_late_delay_at_large_overdrive_counts(ngspice):
    code, values, log = ngspice(deck(0.001, [0.5, 0.6, 0.55, 0.5], big=[0.9, 0.4, 0.45, 0.4]))
    assert code == 0, log
    assert values["decision_ns"] == pytest.approx(0.6, abs=0.002)
    assert values["out_delay_early_ns"] == pytest.approx(0.4, abs=0.002)
    assert values["out_delay_late_ns"] == pytest.approx(0.9, abs=0.002)


def test_wrong_decision_at_large_overdrive_fails(ngspice):
    text = synthetic_deck(
        "decision.sp", "decision_dut.sp", {"vdd": VDD, "od": 0.001},
        replace={r"^\.end$": out_source(0.001, [0.5, 0.6, 0.7, 0.4]).replace(
            "vlarge large 0 pwl(", "vlarge large 0 pwl(0 0 48n 0)\n* ", 1)},
    )
    code, values, log = ngspice(text)
    assert code != 0
    assert "decision_ns" not in values
    assert "went the wrong way" in log
