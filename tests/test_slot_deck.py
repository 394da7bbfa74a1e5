import math
import re
from pathlib import Path

import pytest

from deck_stand_in import ngspice, synthetic_deck  # noqa: F401

VDD = 1.62

# S moves when the stand-in says, after the falling edge at 16 ns, and the calibration edge
# rises at 22 ns.
S_TIME_NS = float(re.search(r"^\.param s_time=([\d.]+)n$",
                            (Path(__file__).parent / "cases" / "slot_dut.sp").read_text(), re.M).group(1))
SETTLE_NS = 22.025 - S_TIME_NS


def deck(tau, residual=0.0, extra=0.0, replace=None):
    parameters = {"vdd": VDD, "tau": tau, "residual": residual, "extra": extra}
    return synthetic_deck("slot.sp", "slot_dut.sp", parameters, replace=replace)


def test_slow_gate(ngspice):
    code, values, log = ngspice(deck("0.6n"))
    assert code == 0, log
    expected = 1e3 * 0.05 * math.exp(-SETTLE_NS / 0.6)
    assert values["slot_error_mv"] == pytest.approx(expected, rel=0.02)
    assert values["preamp_mv"] == pytest.approx(expected, rel=0.02)
    assert values["tau_ns"] == pytest.approx(0.6, rel=0.01)
    assert values["gain"] == pytest.approx(8.0, rel=1e-6)


def test_residual_sign_and_preamp(ngspice):
    code, values, log = ngspice(deck("0.3n", residual=-20e-6, extra=50e-6))
    assert code == 0, log
    tail = 1e3 * 0.05 * math.exp(-SETTLE_NS / 0.3)
    assert values["slot_error_mv"] == pytest.approx(-0.020 + tail, abs=5e-5)
    assert values["preamp_mv"] == pytest.approx(0.030 + tail, abs=5e-5)
    assert values["tau_ns"] == pytest.approx(0.3, rel=0.01)


def test_no_switch_fails(ngspice):
    code, values, log = ngspice(deck("0.3n", replace={r"^vsel sel_cal .*$": "vsel sel_cal 0 0"}))
    assert code != 0
    assert "slot_error_mv" not in values


def test_unsettled_gate_fails(ngspice):
    code, values, log = ngspice(deck("50n"))
    assert code != 0
    assert "slot_error_mv" not in values
