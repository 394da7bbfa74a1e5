#!/usr/bin/env python3
"""Trim range, fine step and step law from the waveforms of the range bench."""

import math
import os
import sys
from pathlib import Path

from range_pattern import BASE, BOTTOM, FINE_DOWN, FINE_UP, GAIN, PRESET, TOP

POINT_START = (BASE, PRESET, TOP, BOTTOM)
SIGNALS = ("mark", "vdd", "vcal", "inn", "hold", "op", "on", "tail_a", "tail_b", "preamp_tail", "dn", "dp")
STEP_LAW_LEVELS = (0.7, 1.2)

# op - on allowed in a window read at balance
BALANCE = 1e-3


class MeasureError(Exception):
    pass


def read_table(path, needed):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    table = {}
    for column, name in enumerate(names):
        if name not in table:
            table[name] = column
    absent = [name for name in needed if name not in table]
    if absent:
        raise MeasureError(f"{path} has no column {', '.join(absent)}")
    columns = {name: [] for name in needed}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        for name in needed:
            try:
                value = float(fields[table[name]])
            except ValueError:
                raise MeasureError(f"{path} line {number}: {fields[table[name]]!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is {value}")
            columns[name].append(value)
    return columns


def window_means(trace):
    """Time-weighted means of every signal over each marked window, in order.

    A lone sample at a marker level is a point on a marker edge, not a window.
    """
    time, mark = trace["time"], trace["mark"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time runs backwards")
    runs, current = [], None
    for index, level in enumerate(mark):
        code = round(level)
        inside = code > 0 and abs(level - code) < 1e-3
        if inside and current and current[0] == code:
            current[1].append(index)
            continue
        if current:
            runs.append(current)
        current = (code, [index]) if inside else None
    if current:
        runs.append(current)

    windows = []
    for code, indices in runs:
        start, stop = indices[0], indices[-1]
        span = time[stop] - time[start]
        if span <= 0:
            continue
        means = {}
        for name, values in trace.items():
            area = sum((time[i + 1] - time[i]) * (values[i] + values[i + 1]) / 2 for i in range(start, stop))
            means[name] = area / span
        windows.append((code, means))
    return windows


def group_points(windows):
    points, index = [], 0
    while index < len(windows):
        code, base = windows[index]
        if code not in POINT_START:
            raise MeasureError(f"window {index} has code {code} where a point should start")
        following = [window[0] for window in windows[index + 1:index + 4]]
        if following != [GAIN, FINE_UP, FINE_DOWN]:
            raise MeasureError(f"the point at window {index} is followed by codes {following}")
        points.append({"role": code, "base": base, "gain": windows[index + 1][1],
                       "up": windows[index + 2][1], "down": windows[index + 3][1]})
        index += 4
    return points


def trim(window, gain):
    """Input-referred trim: the input difference at which op and on balance.

    The bench's servo holds the outputs within microvolts of each other, and what is left is
    referred back through the gain.
    """
    unbalance = window["op"] - window["on"]
    if abs(unbalance) > BALANCE:
        raise MeasureError(f"op - on is {unbalance * 1e3:.3f} mV at hold {window['hold']:.4f} V, "
                           "so the trim was not read at balance")
    return (window["vcal"] - window["inn"]) - unbalance / gain


def margins(window):
    """Preamp tail voltage and the smaller drain-source voltage of the pair and of the cascode."""
    return {"preamp_tail": window["preamp_tail"],
            "pair_vds": min(window["dn"], window["dp"]) - window["preamp_tail"],
            "cascode_vds": min(window["on"] - window["dn"], window["op"] - window["dp"])}


def analyse(points, a_fine):
    if not points:
        raise MeasureError("no points were marked")
    if not 0 < a_fine < 0.1:
        raise MeasureError(f"a_fine = {a_fine} is not a capacitance ratio")

    for point in points:
        base, gain = point["base"], point["gain"]
        step = (gain["vcal"] - gain["inn"]) - (base["vcal"] - base["inn"])
        if step == 0:
            raise MeasureError("the gain check moved no input")
        point["a"] = ((gain["op"] - gain["on"]) - (base["op"] - base["on"])) / step
        if not point["a"] > 0:
            raise MeasureError(f"preamp gain {point['a']:.4g} at hold {base['hold']:.4f} V is not positive")
        point["trim"] = trim(base, point["a"])
        point["fine_up"] = trim(point["up"], point["a"]) - point["trim"]
        point["fine_down"] = trim(point["down"], point["a"]) - trim(point["up"], point["a"])
        point["after"] = trim(point["down"], point["a"])

    ends, preset = {}, None
    for point in points:
        if point["role"] == PRESET:
            preset = point
        elif point["role"] in (TOP, BOTTOM):
            if preset is None:
                raise MeasureError("an end was reached with no preset before it")
            if point["role"] in ends:
                raise MeasureError("an end was marked twice")
            ends[point["role"]] = (point, preset)
    if set(ends) != {TOP, BOTTOM}:
        raise MeasureError("the top or the bottom end was not marked")
    top, top_preset = ends[TOP]
    bottom, bottom_preset = ends[BOTTOM]

    # coarse reach: the trim moved from each point's last fine window to the next point's
    # base window, summed from the preset to the end, which leaves out what the fine pairs
    # add on the way
    def coarse_reach(preset, end):
        first, last = (next(i for i, point in enumerate(points) if point is wanted) for wanted in (preset, end))
        return sum(points[i + 1]["trim"] - points[i]["after"] for i in range(first, last))

    steps = []
    low, high = STEP_LAW_LEVELS
    for point in points:
        start, after_up, after_down = point["base"]["hold"], point["up"]["hold"], point["down"]["hold"]
        steps.append(("up", start, point["fine_up"], (after_up - start) / (a_fine * (point["base"]["vdd"] - start))))
        steps.append(("down", after_up, point["fine_down"], (after_down - after_up) / (a_fine * (0.0 - after_up))))
    fine = max(abs(trim_change) for _, _, trim_change, _ in steps)
    ratios = [ratio for _, level, _, ratio in steps if low <= level <= high]
    if not ratios:
        raise MeasureError(f"no fine step started between {low} and {high} V")
    worst = max(ratios, key=lambda ratio: abs(ratio - 1))

    first = points[0]
    figures = {
        "range_up_mv": (top["trim"] - top_preset["trim"]) * 1e3,
        "range_down_mv": (bottom_preset["trim"] - bottom["trim"]) * 1e3,
        "fine_step_mv": fine * 1e3,
        "coarse_reach_up_mv": coarse_reach(top_preset, top) * 1e3,
        "coarse_reach_down_mv": -coarse_reach(bottom_preset, bottom) * 1e3,
        "tail_a_top_v": top["base"]["tail_a"],
        "tail_b_top_v": top["base"]["tail_b"],
        "tail_a_bottom_v": bottom["base"]["tail_a"],
        "tail_b_bottom_v": bottom["base"]["tail_b"],
        **{f"{name}_{end}_v": value for end, point in (("top", top), ("bottom", bottom))
           for name, value in margins(point["base"]).items()},
        "step_law_error_pct": abs(worst - 1) * 100,
        "step_law_worst_ratio": worst,
        "step_law_steps": len(ratios),
        "trim_points": len(points),
        "preamp_gain": first["a"],
        "trim_k": first["fine_up"] / (first["up"]["hold"] - first["base"]["hold"]),
        "preset_shift_mv": (bottom_preset["trim"] - top_preset["trim"]) * 1e3,
    }
    return figures, steps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        trace = read_table(folder / "range.txt", ("time",) + SIGNALS)
        caps = read_table(folder / "range_caps.txt", ("a_fine",))
        figures, steps = analyse(group_points(window_means(trace)), caps["a_fine"][0])
    except MeasureError as error:
        print(f"range_post: {error}", file=sys.stderr)
        return 1

    low, high = STEP_LAW_LEVELS
    print(f"Fine steps: hold before the step (V), trim change (mV), hold change over a(Vr - Vh), judged from {low} to {high} V")
    for direction, level, trim_change, ratio in steps:
        print(f"  {direction:4} {level:7.4f} {trim_change * 1e3:9.5f} {ratio:7.3f} {'yes' if low <= level <= high else 'no'}")
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
