import math

import pytest

from deck_stand_in import ngspice, ngspice_errors, synthetic_deck  # noqa: F401

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND = (1e3, 100e9)

NOMINAL = {"gm_pre": 0.4e-3, "r_body": 9e3, "r_head": 1e3, "c_load": 995e-15,
           "s_pair": 3.2e-24, "s_latch1": 3.3e-24, "s_latch2": 6.6e-24,
           "gm_latch": 1e-3, "i_drain": 20e-6, "c_x": 50e-15, "vth_latch": 0.4}


def deck(dut_replace=None, **changes):
    parameters = {"vdd": 1.8} | NOMINAL | changes
    return synthetic_deck("noise.sp", "noise_dut.sp", parameters, dut_replace=dut_replace)


def expected(values):
    """Input-referred figures of the stand-in, in uV, from its element values.

    The outputs have a single pole from the load and its capacitor, which the bench's own
    5 fF on each output joins, and the latch window |sinc(pi f tint)|^2 integrates to
    1/(2 tint).
    """
    load = values["r_body"] + values["r_head"]
    pole = 1 / (2 * math.pi * load * (values["c_load"] + 5e-15))
    band = pole * (math.atan(BAND[1] / pole) - math.atan(BAND[0] / pole))
    gain = 2 * values["gm_pre"] * load
    loads = 2 * 4 * BOLTZMANN * KELVIN * load * band
    pair = values["s_pair"] * load ** 2 * band
    tint = values["c_x"] * values["vth_latch"] / values["i_drain"]
    latch_in = (values["s_latch1"] + values["s_latch2"]) / (values["gm_latch"] ** 2 * 2 * tint)
    figures = {"gain": gain, "pole_mhz": pole / 1e6, "tint_ps": tint * 1e12, "cx_ff": values["c_x"] * 1e15,
               "latch_gm_ms": values["gm_latch"] * 1e3, "drain_ua": values["i_drain"] * 1e6,
               "loads_uv": 1e6 * math.sqrt(loads) / gain, "pair_uv": 1e6 * math.sqrt(pair) / gain,
               "preamp_uv": 1e6 * math.sqrt(loads + pair) / gain,
               "latch_in_uv": 1e6 * math.sqrt(latch_in), "latch_uv": 1e6 * math.sqrt(latch_in) / gain}
    figures["noise_uv"] = math.hypot(figures["preamp_uv"], figures["latch_uv"])
    return figures


def check(values, expect):
    for name in ("gain", "cx_ff", "tint_ps", "latch_gm_ms", "drain_ua"):
        assert values[name] == pytest.approx(expect[name], rel=1e-3), name
    for name in ("pole_mhz", "loads_uv", "pair_uv", "preamp_uv"):
        assert values[name] == pytest.approx(expect[name], rel=0.005), name
    # the window's log-spaced integration leaves about 0.2%
    for name in ("latch_in_uv", "latch_uv", "noise_uv"):
        assert values[name] == pytest.approx(expect[name], rel=0.01), name
    for name in ("cascode_uv", "trim_uv", "switches_uv", "bias_uv", "other_uv"):
        assert abs(values[name]) < 0.01 * expect["preamp_uv"], name


@pytest.mark.parametrize("latch", [(3.3e-24, 6.6e-24), (6.6e-24, 3.3e-24)])
def test_known_answer(ngspice, latch):
    changes = {"s_latch1": latch[0], "s_latch2": latch[1]}
    code, values, log = ngspice(deck(**changes))
    assert code == 0, log
    assert not ngspice_errors(log), log
    check(values, expected(NOMINAL | changes))
    assert values["poly_noise_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_latch_term_follows_tint(ngspice):
    # twice the drain current halves tint, which doubles the latch's noise power
    changes = {"i_drain": 40e-6}
    code, values, log = ngspice(deck(**changes))
    assert code == 0, log
    check(values, expected(NOMINAL | changes))
    assert values["tint_ps"] == pytest.approx(500, rel=1e-3)


def test_latch_term_follows_gain(ngspice):
    # the latch term is referred to the input through the preamp's gain
    changes = {"gm_pre": 0.8e-3}
    code, values, log = ngspice(deck(**changes))
    assert code == 0, log
    check(values, expected(NOMINAL | changes))
    assert values["gain"] == pytest.approx(16, rel=1e-3)


def test_pair_without_current_fails(ngspice):
    code, values, log = ngspice(deck(i_drain=5e-6))
    assert code != 0
    assert "noise_uv" not in values
    assert "carries no current" in log


def test_silent_poly_model_fails(ngspice):
    text = deck(dut_replace={r"^rpoly p m \{l\*1k\}$": "rpoly p m {l*1k} noisy=0"})
    code, values, log = ngspice(text)
    assert code != 0
    assert "noise_uv" not in values
    assert "does not give its thermal noise" in log


@pytest.mark.parametrize("device", [r"^xcan 0 0 0 0 nlvt_quiet$", r"^xin2 y 0 0 0 nlvt_latch2$",
                                    r"^xrdeg 0 0 poly$"])
def test_missing_device_voids_the_run(ngspice, device):
    code, values, log = ngspice(deck(dut_replace={device: ""}))
    assert code != 0 or ngspice_errors(log)
