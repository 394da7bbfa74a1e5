import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_errors  # noqa: E402

VDD = 1.8
PERIOD = 4e-9


def write_case(folder, inputs, decisions, cal=None, watch_from=0, rise=50e-12):
    """A clock starting at 1 ns, an input held over each cycle and the latched decision 1 ns after each edge."""
    cal = cal or [0] * len(inputs)
    times, clock, out, flag, vin, watch = [], [], [], [], [], []
    step = 10e-12
    for k in range(len(inputs) * int(PERIOD / step) + int(3e-9 / step)):
        t = k * step
        phase = (t - 1e-9) % PERIOD
        cycle = int((t - 1e-9) // PERIOD)
        high = t >= 1e-9 and phase < PERIOD / 2
        edge = min(phase / rise, 1.0) if high else max(1.0 - (phase - PERIOD / 2) / rise, 0.0) if t >= 1e-9 else 0.0
        known = cycle if phase >= 1e-9 else cycle - 1
        times.append(t)
        clock.append(VDD * edge)
        out.append(VDD * decisions[known] if 0 <= known < len(decisions) else 0.0)
        flag.append(VDD * cal[known] if 0 <= known < len(cal) else 0.0)
        vin.append(inputs[cycle] if 0 <= cycle < len(inputs) else 0.0)
        watch.append(1.0 if watch_from <= cycle < len(inputs) else 0.0)
    columns = [times, clock, times, out, times, flag, times, vin, times, watch]
    np.savetxt(folder / "trim.dat", np.array(columns).T)


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/trim_errors.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)})


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_counts_wrong_decisions(tmp_path):
    inputs = [1e-3, -1e-3] * 5
    decisions = [1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
    write_case(tmp_path, inputs, decisions)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"checked_decisions": 10, "errors": 2}


def test_swapped_sign_counts_the_others(tmp_path):
    inputs = [-1e-3, 1e-3] * 5
    decisions = [1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
    write_case(tmp_path, inputs, decisions)
    assert figures(run(tmp_path).stdout)["errors"] == 8


def test_calibration_decisions_are_not_judged(tmp_path):
    inputs = [1e-3] * 8
    decisions = [1, 0, 0, 1, 1, 1, 0, 1]
    cal = [0, 1, 1, 0, 0, 0, 0, 0]
    write_case(tmp_path, inputs, decisions, cal)
    assert figures(run(tmp_path).stdout) == {"checked_decisions": 6, "errors": 1}


def test_steady_input_counts_each_low_decision(tmp_path):
    # 50 mV steady on inp through the background: every input decision must be 1.
    inputs = [50e-3] * 12
    decisions = [1, 1, 0, 1, 1, 1, 1, 1, 0, 0, 1, 1]
    cal = [0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0]
    write_case(tmp_path, inputs, decisions, cal)
    assert figures(run(tmp_path).stdout) == {"checked_decisions": 10, "errors": 3}


def test_only_the_watch_window_counts(tmp_path):
    inputs = [1e-3] * 8
    decisions = [0, 0, 0, 1, 1, 1, 1, 0]
    write_case(tmp_path, inputs, decisions, watch_from=3)
    assert figures(run(tmp_path).stdout) == {"checked_decisions": 5, "errors": 1}


def test_reads_the_decision_of_its_own_edge(tmp_path):
    # Each decision opposes the next cycle's input, so reading one edge late counts every one wrong.
    inputs = [1e-3, 1e-3, -1e-3, -1e-3, 1e-3, -1e-3]
    decisions = [1, 1, 0, 0, 1, 0]
    write_case(tmp_path, inputs, decisions)
    assert figures(run(tmp_path).stdout)["errors"] == 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "trim.dat").write_text((ROOT / "tests/cases/trim_garbled.dat").read_text())
    assert run(tmp_path).returncode != 0


def test_no_decision_in_window_fails(tmp_path):
    write_case(tmp_path, [1e-3] * 4, [1] * 4, watch_from=10)
    assert run(tmp_path).returncode != 0


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 2.0])
    assert trim_errors.rising_edges(time, signal, 0.5) == pytest.approx([0.5, 2.25])


def test_reads_the_file_named(tmp_path):
    write_case(tmp_path, [1e-3, -1e-3], [1, 1])
    (tmp_path / "trim.dat").rename(tmp_path / "power.dat")
    done = subprocess.run([sys.executable, str(ROOT / "benches/trim_errors.py"), "power.dat"], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    assert figures(done.stdout) == {"checked_decisions": 2, "errors": 1}
