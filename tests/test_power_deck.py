import pytest

from deck_stand_in import ngspice, synthetic_deck  # noqa: F401

VDD = 1.8
NOMINAL = {"t_ready": "0.9u", "analog": 400e-6, "analog_clock": 100e-6, "extra": 1e-3, "ramp": 200e-6,
           "ctrl": 30e-6, "ctrl_clock": 20e-6}
BIAS = 10e-6


def deck(**changes):
    return synthetic_deck("power.sp", "power_dut.sp", {"vdd": VDD} | NOMINAL | changes)


def expected(values):
    analog = (BIAS + values["analog"] + values["analog_clock"] / 2) * VDD * 1e3
    ctrl = (values["ctrl"] + values["ctrl_clock"] / 2) * VDD * 1e3
    return {"analog_mw": analog, "ctrl_mw": ctrl, "power_mw": analog + ctrl,
            "ctrl_share_pct": 100 * ctrl / (analog + ctrl)}


@pytest.mark.parametrize("changes", [{}, {"analog": 200e-6, "ctrl": 90e-6, "t_ready": "0.7u"}])
def test_known_power(ngspice, changes):
    code, values, log = ngspice(deck(**changes))
    assert code == 0, log
    for name, value in expected(NOMINAL | changes).items():
        assert values[name] == pytest.approx(value, rel=1e-3), name
    ready = float(changes.get("t_ready", NOMINAL["t_ready"]).rstrip("u")) * 1e3 + 0.05
    assert values["ready_ns"] == pytest.approx(ready, abs=0.01)


@pytest.mark.parametrize("changes", [{"ctrl": -40e-6, "ctrl_clock": 0}, {"analog": -500e-6, "analog_clock": 0},
                                     {"ctrl": 0, "ctrl_clock": 0}])
def test_supply_without_power_fails(ngspice, changes):
    code, values, log = ngspice(deck(**changes))
    assert code != 0
    assert "power_mw" not in values
    assert "delivers no power" in log


def test_late_ready_fails(ngspice):
    code, values, log = ngspice(deck(t_ready="1.1u"))
    assert code != 0
    assert "power_mw" not in values
    assert "too late" in log


def test_missing_ready_fails(ngspice):
    text = synthetic_deck("power.sp", "power_dut.sp", {"vdd": VDD} | NOMINAL,
                          dut_replace={r"^vready .*$": "vready ready 0 0"})
    code, values, log = ngspice(text)
    assert code != 0
    assert "power_mw" not in values
    assert "ready did not rise" in log
