import re
from pathlib import Path

import pytest

from deck_stand_in import ngspice, synthetic_deck  # noqa: F401

VDD = 1.8
REGISTERS = ["sel", "pre", "chg", "upf", "parkf", "shf", "upc", "parkc", "shc", "dec"]
CTRL_LATE_PS = 1e3 * float(re.search(r"ctrl_late=([\d.]+)n", (Path(__file__).parents[1] / "benches"
                                                               / "drive.sp").read_text()).group(1))


def out_sources(od, delay=0.49, wrong=()):
    """out after each rising edge takes the sign of that evaluation's input, dec 0.15 ns after
    the next rising edge takes out; evaluations listed in wrong are captured the other way."""
    out = [(0.0, 0)]
    dec = [(0.0, 0)]
    level = 0
    taken = 0
    for evaluation in range(12):
        high = int((evaluation % 2 == 0) == (od > 0))
        edge = 2.025 + 4 * evaluation
        if high != level:
            out += [(edge + delay, level), (edge + delay + 0.02, high)]
            level = high
        captured = 1 - high if evaluation in wrong else high
        if captured != taken:
            later = edge + 4 + 0.15
            dec += [(later, taken), (later + 0.02, captured)]
            taken = captured
    text = []
    for name, points in (("out", out), ("dec", dec)):
        pwl = " ".join(f"{time:.3f}n {VDD if value else 0}" for time, value in points)
        text.append(f"vstand_{name} {name} 0 pwl({pwl})")
    return "\n".join(text) + "\n.end"


def parameters(**changes):
    values = {
        "vdd": VDD, "od": 0.1, "clkl_delay": "0.25n", "off_f": "0.05n", "off_fb": "0.1n",
        "off_c": "0.08n", "off_cb": "0.12n", "skew": 1e-3, "up_end": "0.1n", "open": "0.4n",
        "tcq": "150p",
    }
    for index, register in enumerate(REGISTERS):
        values[f"setup_{register}"] = f"{50 + 10 * index}p"
        values[f"hold_{register}"] = f"{100 - 8 * index}p"
    values.update(changes)
    return values


def deck(wrong=(), stand_in=None, **changes):
    """The deck on the stand-in; stand_in edits the stand-in's own lines."""
    values = parameters(**changes)
    text = synthetic_deck("drive.sp", "drive_dut.sp", values,
                          replace={r"^\.end$": out_sources(values["od"], wrong=wrong)})
    for pattern, new in (stand_in or {}).items():
        text, count = re.subn(pattern, new, text, flags=re.M)
        assert count == 1, f"{pattern} matched {count} lines"
    return text


def test_known_figures(ngspice):
    code, values, log = ngspice(deck())
    assert code == 0, log
    assert values["share_gap_ps"] == pytest.approx(130, abs=0.5)
    assert values["edge_shift_ps"] == pytest.approx(1e-3 * (CTRL_LATE_PS - 300), abs=0.2)
    assert values["reset_share_gap_ps"] == pytest.approx(4300, abs=0.5)
    assert values["dec_capture_errors"] == 0
    assert values["dec_hold_ps"] == pytest.approx(492, abs=1)
    assert values["ctrl_setup_ps"] == pytest.approx(130, abs=10)
    assert values["ctrl_hold_ps"] == pytest.approx(100, abs=10)
    assert values["dec_setup_ps"] == pytest.approx(140, abs=10)
    assert values["dec_hold_requirement_ps"] == pytest.approx(28, abs=10)
    assert values["dec_clock_to_output_ps"] == pytest.approx(200, abs=1)
    assert values["setup_margin_ps"] == pytest.approx(4000 - CTRL_LATE_PS - 130, abs=10)
    assert values["hold_margin_ps"] == pytest.approx(300 - 100, abs=10)
    assert values["dec_hold_margin_ps"] == pytest.approx(492 - 28, abs=10)


def test_worst_in_the_other_order(ngspice):
    changes = {"off_f": "0.15n", "off_cb": "0.05n"}
    for index, register in enumerate(REGISTERS[:9]):
        changes[f"setup_{register}"] = f"{130 - 10 * index}p"
        changes[f"hold_{register}"] = f"{36 + 8 * index}p"
    code, values, log = ngspice(deck(**changes))
    assert code == 0, log
    assert values["share_gap_ps"] == pytest.approx(100, abs=0.5)
    assert values["ctrl_setup_ps"] == pytest.approx(130, abs=10)
    assert values["ctrl_hold_ps"] == pytest.approx(100, abs=10)


def test_share_after_clkl_is_negative(ngspice):
    code, values, log = ngspice(deck(off_cb="0.3n"))
    assert code == 0, log
    assert values["share_gap_ps"] == pytest.approx(-50, abs=0.5)


def test_edge_moving_against_the_delay(ngspice):
    code, values, log = ngspice(deck(skew=-4e-3))
    assert code == 0, log
    assert values["edge_shift_ps"] == pytest.approx(4e-3 * (CTRL_LATE_PS - 300), abs=0.2)


def test_wrong_capture_counted(ngspice):
    code, values, log = ngspice(deck(wrong=(5,)))
    assert code == 0, log
    assert values["dec_capture_errors"] == 1


@pytest.mark.parametrize("od", [0.1, -0.1])
def test_capture_follows_the_input_sign(ngspice, od):
    code, values, log = ngspice(deck(od=od))
    assert code == 0, log
    assert values["dec_capture_errors"] == 0


def test_swapped_share_phases_fail(ngspice):
    text = deck(stand_in={r"^vstand_shfb shfb 0 pwl\(0 \{vdd\}": "vstand_shfb shfb 0 pwl(0 0"})
    code, values, log = ngspice(text)
    assert code != 0
    assert "share_gap_ps" not in values


def test_missing_share_gate_fails(ngspice):
    code, values, log = ngspice(deck(stand_in={r"^vstand_shc shc .*$": "* shc left out"}))
    assert code != 0
    assert "share_gap_ps" not in values


def test_missing_slave_fails(ngspice):
    code, values, log = ngspice(deck(stand_in={r"^vstand_suspre xsu\.spre .*$": "vstand_suspre xsu.spre 0 0"}))
    assert code != 0
    assert "ctrl_setup_ps" not in values
