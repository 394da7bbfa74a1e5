import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))

from range_pattern import BASE, BOTTOM, FINE_DOWN, FINE_UP, GAIN, PRESET, TOP  # noqa: E402

ROLES = {"base": BASE, "preset": PRESET, "top": TOP, "bottom": BOTTOM}
COLUMNS = ("time", "mark", "vdd", "vcal", "inn", "hold", "op", "on", "tail_a", "tail_b", "preamp_tail", "dn", "dp")


def windows(case):
    """The four windows of every point, as (code, signals), from a case's trims and ratios.

    As on the bench, vcal sits at the balance point, short of it by the point's residual
    (op - on) referred through the gain, and the gain window adds 1 mV with the servo held.
    """
    vdd, a_fine = case["vdd"], case["a_fine"]
    for point in case["points"]:
        gain, trim = point["gain"], point["trim_mv"] * 1e-3
        residual = point["residual_uv"] * 1e-6
        hold_up = point["hold"] + point["up_ratio"] * a_fine * (vdd - point["hold"])
        hold_down = hold_up + point["down_ratio"] * a_fine * (0.0 - hold_up)
        trim_up = trim + point["fine_up_mv"] * 1e-3
        trim_down = trim_up + point["fine_down_mv"] * 1e-3
        for code, step, level, hold, unbalance in ((ROLES[point["role"]], 0.0, trim, point["hold"], residual),
                                                   (GAIN, 1e-3, trim, point["hold"], residual),
                                                   (FINE_UP, 0.0, trim_up, hold_up, 0.0),
                                                   (FINE_DOWN, 0.0, trim_down, hold_down, 0.0)):
            difference = unbalance + gain * step
            yield code, {"vdd": vdd, "vcal": 0.9 + level + unbalance / gain + step, "inn": 0.9, "hold": hold,
                         "op": point["common"] + difference / 2, "on": point["common"] - difference / 2,
                         "tail_a": point["tail_a"], "tail_b": point["tail_b"],
                         "preamp_tail": point["preamp_tail"], "dn": point["dn"], "dp": point["dp"]}


def write_run(folder, case, drop=None, edge_samples=False):
    rows, time = [], 0.0
    for index, (code, signals) in enumerate(windows(case)):
        if index == drop:
            continue
        marks = [(0.0, code), (1e-9, code), (2e-9, code), (3e-9, 0)]
        if edge_samples:
            marks.insert(3, (2.5e-9, BASE))
        for offset, mark in marks:
            rows.append([time + offset, mark] + [signals[name] for name in COLUMNS[2:]])
        time += 4e-9
    lines = [" " + " ".join(COLUMNS)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "range.txt").write_text("\n".join(lines) + "\n")
    (folder / "range_caps.txt").write_text(f" frequency a_fine\n 1e9 {case['a_fine']:.12e}\n")


def run_post(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "range_post.py")], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures


@pytest.mark.parametrize("name", ["range_nominal", "range_swapped"])
def test_known_answer(tmp_path, name):
    case = json.loads((CASES / f"{name}.json").read_text())
    write_run(tmp_path, case)
    code, figures = run_post(tmp_path)
    assert code == 0
    for figure, expected in case["expect"].items():
        assert figures[figure] == pytest.approx(expected, rel=1e-6, abs=1e-9), figure


def test_coarse_reach_leaves_out_fine_steps(tmp_path):
    case = json.loads((CASES / "range_nominal.json").read_text())
    for point in case["points"]:
        point["fine_up_mv"], point["fine_down_mv"] = 0.5, -0.1
    write_run(tmp_path, case)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["range_up_mv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["range_down_mv"] == pytest.approx(42.01, rel=1e-6)
    assert figures["coarse_reach_up_mv"] == pytest.approx(39.2, rel=1e-6)
    assert figures["coarse_reach_down_mv"] == pytest.approx(42.81, rel=1e-6)


def test_samples_on_marker_edges_are_ignored(tmp_path):
    case = json.loads((CASES / "range_nominal.json").read_text())
    write_run(tmp_path, case, edge_samples=True)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["range_down_mv"] == pytest.approx(case["expect"]["range_down_mv"], rel=1e-6)


def test_missing_files(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("trace", ["range_garbled.txt", "range_no_tail_b.txt"])
def test_bad_trace(tmp_path, trace):
    shutil.copy(CASES / trace, tmp_path / "range.txt")
    shutil.copy(CASES / "range_caps.txt", tmp_path / "range_caps.txt")
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_point_missing_a_window(tmp_path):
    write_run(tmp_path, json.loads((CASES / "range_nominal.json").read_text()), drop=6)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_no_bottom_end(tmp_path):
    case = json.loads((CASES / "range_nominal.json").read_text())
    case["points"] = case["points"][:-1]
    write_run(tmp_path, case)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_unbalanced_window_fails(tmp_path):
    case = json.loads((CASES / "range_nominal.json").read_text())
    case["points"][2]["residual_uv"] = 2000.0
    write_run(tmp_path, case)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_inverted_gain_fails(tmp_path):
    case = json.loads((CASES / "range_nominal.json").read_text())
    case["points"][2]["gain"] = -7.5
    write_run(tmp_path, case)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_garbled_capacitance(tmp_path):
    write_run(tmp_path, json.loads((CASES / "range_nominal.json").read_text()))
    (tmp_path / "range_caps.txt").write_text(" frequency a_fine\n 1e9 nan\n")
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures
