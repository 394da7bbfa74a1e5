import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/ctrl_preset_tb.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def simulate(tmp_path, **params):
    image = tmp_path / "tb.vvp"
    overrides = [f"-Pctrl_preset_tb.{name}={value}" for name, value in params.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_preset_tb", *overrides, "-o", str(image), str(BENCH),
                    str(ROOT / "rtl/roltrim_ctrl.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return [line.split() for line in done.stdout.splitlines() if line and not line.startswith(("VCD", "tests/"))]


def events(lines, name):
    return [int(fields[1]) for fields in lines if fields[0] == name]


def halves(lines):
    cut = lines.index(["second_reset"])
    return lines[:cut], lines[cut + 1:]


def test_counts_of_the_rtl(tmp_path):
    for part in halves(simulate(tmp_path)):
        assert events(part, "charge_low") == [224]
        assert events(part, "preset_low") == [448]


def test_no_step_before_the_preset_ends(tmp_path):
    for part in halves(simulate(tmp_path)):
        steps = events(part, "coarse_share")
        assert steps and min(steps) > 448


def test_held_through_reset(tmp_path):
    lines = simulate(tmp_path)
    assert not [fields for fields in lines if fields[0].startswith("reset_open")]


def test_short_counts_for_the_power_bench(tmp_path):
    first, _ = halves(simulate(tmp_path, PRESET=8, CHARGE=4))
    assert events(first, "charge_low") == [4]
    assert events(first, "preset_low") == [8]
    assert min(events(first, "coarse_share")) > 8


def test_charge_never_outlasts_the_preset(tmp_path):
    first, _ = halves(simulate(tmp_path, PRESET=8, CHARGE=20))
    assert events(first, "charge_low") == [8]
    assert events(first, "preset_low") == [8]
