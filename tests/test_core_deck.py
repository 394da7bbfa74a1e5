import pytest

from deck_stand_in import ngspice, synthetic_deck  # noqa: F401

VDD = 1.62
MEASURED = (4, 6, 8, 10)
# clkl crosses half a supply 0.1 ns after clk
CLOCK_EDGE = 2.125
EDGE = 0.02


def outputs(od, delays, other=0.3, wrong=(), swapped=(), reach=None):
    """PWL points for outa, outb and out over the twelve clocks.

    Both latch outputs rest high while the clock is low. At each clock one of them falls, so
    that outa - outb crosses half a supply after the clock's delay in ns: outb for a positive
    input, outa for a negative one, the other way round for a clock in swapped. reach, as
    {clock: fraction}, leaves that decision short of a full swing. out takes the decision
    0.1 ns later, inverted for a clock in wrong.
    """
    rails = {"outa": [(0.0, VDD)], "outb": [(0.0, VDD)]}
    out, level = [(0.0, 0.0)], 0.0
    for clock in range(12):
        positive = (clock % 2 == 0) == (od > 0)
        delay = delays[MEASURED.index(clock)] if clock in MEASURED else other
        crossing = CLOCK_EDGE + 4 * clock + delay
        falling = "outb" if positive != (clock in swapped) else "outa"
        depth = VDD * (reach or {}).get(clock, 1.0)
        # half a supply of split is crossed at the midpoint of a full fall
        start = crossing - EDGE * 0.5
        points = rails[falling]
        points += [(start, VDD), (start + EDGE, VDD - depth), (CLOCK_EDGE + 4 * clock + 1.9, VDD - depth),
                   (CLOCK_EDGE + 4 * clock + 1.95, VDD)]
        high = positive != (clock in wrong)
        new = VDD if high else 0.0
        if new != level:
            out += [(crossing + 0.09, level), (crossing + 0.11, new)]
            level = new
    sources = []
    for name, points in (("xdut.outa", rails["outa"]), ("xdut.outb", rails["outb"]), ("out", out)):
        text = " ".join(f"{time:.4f}n {value:.4f}" for time, value in points)
        sources.append(f"v{name.replace('.', '_')} {name} 0 pwl({text})")
    return "\n".join(sources) + "\n.end"


def deck(od, delays, **options):
    return synthetic_deck("core.sp", "core_dut.sp", {"vdd": VDD, "od": od},
                          replace={r"^\.end$": outputs(od, delays, **options)})


@pytest.mark.parametrize("od", [0.001, -0.001])
def test_worst_delay_and_trip(ngspice, od):
    code, values, log = ngspice(deck(od, [0.3, 0.6, 0.4, 0.5]))
    assert code == 0, log
    assert values["latch_ns"] == pytest.approx(0.6, abs=0.002)
    assert values["trip_mv"] == pytest.approx(-0.025, abs=1e-4)


@pytest.mark.parametrize("delays", [[0.8, 0.3, 0.4, 0.5], [0.3, 0.4, 0.5, 0.8]])
def test_worst_in_either_order(ngspice, delays):
    code, values, log = ngspice(deck(0.001, delays))
    assert code == 0, log
    assert values["latch_ns"] == pytest.approx(0.8, abs=0.002)


def test_split_either_way_round(ngspice):
    code, values, log = ngspice(deck(0.001, [0.3, 0.4, 0.7, 0.5], swapped=(8,)))
    assert code == 0, log
    assert values["latch_ns"] == pytest.approx(0.7, abs=0.002)


def test_unmeasured_clocks_ignored(ngspice):
    code, values, log = ngspice(deck(-0.001, [0.3, 0.4, 0.45, 0.35], other=1.2))
    assert code == 0, log
    assert values["latch_ns"] == pytest.approx(0.45, abs=0.002)


def test_wrong_decision_fails(ngspice):
    code, values, log = ngspice(deck(0.001, [0.3, 0.4, 0.45, 0.35], wrong=(6,)))
    assert code != 0
    assert "latch_ns" not in values
    assert "went the wrong way" in log


def test_undecided_latch_fails(ngspice):
    code, values, log = ngspice(deck(0.001, [0.3, 0.4, 0.45, 0.35], reach={8: 0.4}))
    assert code != 0
    assert "latch_ns" not in values
    assert "did not decide" in log


def test_missing_latch_clock_fails(ngspice):
    text = synthetic_deck("core.sp", "core_dut.sp", {"vdd": VDD, "od": 0.001},
                          replace={r"^\.end$": outputs(0.001, [0.3, 0.4, 0.45, 0.35])},
                          dut_replace={r"^tclkl .*$": "vclkl xdut.clkl 0 0"})
    code, values, log = ngspice(text)
    assert code != 0
    assert "latch_ns" not in values
    assert "clkl edge" in log
