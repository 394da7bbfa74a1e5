#!/usr/bin/env python3
"""Control pattern of the drift bench, written to benches/drift_pattern.inc."""

import control_pattern
from control_pattern import HIGH, LOW, MARKER_EDGE, Pattern

CLOCK_EDGE = 60e-12
CLOCK_PERIOD = 4e-9
FIRST_RISE = 2e-9

# The controller's levels reach the pins this long after their falling edge, as in the trim
# bench's co-simulation. The drivers' registers take them at the next falling edge, so no
# switch edge below depends on it.
CONTROL_DELAY = 2.3e-9

# counts in clocks, from the pipeline: a step launched at falling edge L shares until rising
# edge L+4 and the next one launches at L+5
PRESET_CLOCKS = 25
STEP_CLOCKS = 5
STEP_SLOTS = 64
TRIM_SETTLE_CLOCKS = 25
CLOCKS_ON_INP = 20

# The clock stops low after the fourth falling edge after run falls, the datasheet's stop
# rule. run falls just after the background step launches, the latest that the rule covers.
STOP_EDGES = 4

SETTLE = 8e-9
STOP_SETTLE = 200e-9
WINDOW = 2e-9
HOLD_TIME = 50e-6
GAIN_STEP = "1m"

# up_c and share_c reach the pins through the deck, which lets a step through only while
# the registered decision says that the trim is short of vos
LOGIC = ("clk", "sel_cal", "preset", "up_f", "park_f", "share_f", "up_c_pulse", "park_c", "share_c_pulse")


def rise(edge):
    return FIRST_RISE + edge * CLOCK_PERIOD


def fall(edge):
    return rise(edge) + CLOCK_PERIOD / 2


def control(pattern, edge, name, level):
    """A controller level changed after falling edge `edge`, as the controller's flop does."""
    pattern.at(fall(edge) + CONTROL_DELAY)
    pattern.set(name, level)


def step(pattern, launch, size, up=True):
    """The controller's levels for one step launched at falling edge `launch`."""
    up_name, share_name = ("up_f", "share_f") if size == "f" else ("up_c_pulse", "share_c_pulse")
    control(pattern, launch, "park_" + size, LOW)
    if up:
        control(pattern, launch, up_name, HIGH)
        control(pattern, launch + 1, up_name, LOW)
    control(pattern, launch + 2, share_name, HIGH)
    control(pattern, launch + 3, share_name, LOW)
    control(pattern, launch + 3, "park_" + size, HIGH)


def clock(pattern, edges):
    """The clock for rising edges 0 .. edges-1, stopped low after the last falling edge."""
    for edge in range(edges):
        pattern.at(rise(edge))
        pattern.pulse("clk", CLOCK_PERIOD / 2, edge=CLOCK_EDGE)


def measure(pattern, prefix):
    """A window at the held trim, then one with inp 1 mV higher for the preamp gain."""
    pattern.wait(SETTLE)
    pattern.mark(prefix + "_base")
    pattern.set("inpstep", GAIN_STEP)
    pattern.wait(SETTLE)
    pattern.mark(prefix + "_gain")
    pattern.set("inpstep", LOW)


class DriftPattern(Pattern):
    def __init__(self, start):
        super().__init__(start)
        self.windows = {}

    def mark(self, name):
        """A named window, also shown on the marker so that the simulator puts points in it."""
        self.windows[name] = (self.time, self.time + WINDOW)
        self.set("marker", str(len(self.windows)), MARKER_EDGE)
        self.wait(WINDOW)
        self.set("marker", LOW, MARKER_EDGE)
        self.wait(MARKER_EDGE)


def build():
    start = {name: LOW for name in LOGIC} | {"preset": HIGH, "park_f": HIGH, "park_c": HIGH, "sel_cal": HIGH,
                                             "inpstep": LOW, "marker": LOW}
    pattern = DriftPattern(start)

    # preset through the registers, then a trim by coarse steps with S on vcal
    control(pattern, PRESET_CLOCKS, "preset", LOW)
    first = PRESET_CLOCKS + 4
    for slot in range(STEP_SLOTS):
        step(pattern, first + slot * STEP_CLOCKS, "c")

    # S back on inp, then a background slot: S on vcal from the falling edge 1.5 clocks
    # ahead of the calibration evaluation to the one after, and the fine step that follows
    # the calibration decision
    back = first + STEP_SLOTS * STEP_CLOCKS + TRIM_SETTLE_CLOCKS
    control(pattern, back, "sel_cal", LOW)
    calibration = back + CLOCKS_ON_INP
    control(pattern, calibration - 3, "sel_cal", HIGH)
    control(pattern, calibration - 1, "sel_cal", LOW)
    launch = calibration + 1
    step(pattern, launch, "f")
    pattern.calibration = calibration
    pattern.launch = launch

    # run falls after the launch, and the clock stops low after STOP_EDGES falling edges
    clock(pattern, launch + STOP_EDGES + 1)
    clock_stop = pattern.time

    # The bias lines recover from the last clock edges with a time constant near 20 ns,
    # which shows in op - on at a large trim, so the first reading waits for them.
    pattern.at(clock_stop + STOP_SETTLE)
    measure(pattern, "before")
    pattern.at(pattern.windows["before_base"][0] + HOLD_TIME - SETTLE)
    measure(pattern, "after")
    pattern.wait(SETTLE)
    return pattern


def render(pattern):
    return control_pattern.render(pattern, __file__, LOGIC, "inpstep")


if __name__ == "__main__":
    control_pattern.write(__file__, render(build()), __doc__)
