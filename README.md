# Roltrim

Roltrim is a 250 MHz clocked comparator for an on-die supply-droop detector, built from the 1.8 V core devices of SKY130. It trims its own input offset to below 0.5 mV and keeps the trim as a voltage on a 12 pF MIM capacitor, moved in small steps by charge sharing: a small injection capacitor is reset to a rail and then shared onto the hold. A SystemVerilog controller runs an up/down search after a counted preset at start-up and then recalibrates in the background on one clock in sixteen. The preamp's input pair is cascoded, so the latch's kickback does not turn unequal source impedances into offset. The comparator core (preamp with its input switch, latch, memory switches and trim transconductor) is drawn in Magic and signed off extracted. It runs from 1.62 to 1.98 V over 0 to 100 C.

```
 inp ───┐                      op/on
 vcal ──┤S├──► preamp ──────────┬──────► StrongARM ──► SR ──► out ──┐
 inn ───────►  (cascoded,       │           ▲ clk                   │
                R loads)        │ steered current                   ▼
 ibias ─► bias ─► tails, vmid   └── trim gm ◄── hold ◄── memory ◄── ctrl (SV)
          charging branch ─┘         ▲ vmid      Chold    switches     │
                                                 Cinj f/c  ◄───────────┘
```

## Results

The figures below come from the run folders of the CI run (`bash .ci/run` with an empty HOME) on a clean clone of commit 642d210, which ended in SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the comparator, with only the rows of the parts not built yet open, at the corners of each row: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high), fast (ff, 1.98 V, 100 C, res and cap low), sf (1.62 V, 100 C) and fs (1.98 V, 0 C). The comparator core is simulated as extracted from its layout (capacitance only) in every row except noise, which the specification sets on the schematic: each run's `cells.spice` holds roltrim_core as extracted by Magic. signoff's own table of values marks every row "schematic"; the other blocks (memory capacitors, bias, drivers, SR latch) have no layout and are schematic with estimated wire loads. The worst value over the row's corners is given with the corner where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Residual offset after trim, vos = +-20 mV, from power-up | +-0.5 mV | -0.101 mV | slow, vos = +20 mV | met |
| Residual offset after trim, 10 mismatch seeds at tt | +-0.5 mV | -0.057 mV | seed 10 | met |
| Residual offset, stretch | +-0.25 mV | -0.101 mV | slow, vos = +20 mV | met |
| Untrimmed offset, 10 mismatch seeds | printed | -4.88 to +1.88 mV | tt | |
| Wrong decisions after trim, +-1 mV inputs, 53 counted | 0 | 0 | every corner, vos = +-20 mV | met |
| Trim range above zero | at least 25 mV | 40.1 mV | slow | met |
| Trim range below zero | at least 25 mV | 43.8 mV | sf | met |
| Largest fine step in the range | at most 0.2 mV | 0.137 mV | fast | met |
| Input-referred noise (estimate from .noise) | at most 250 uV | 219 uV | fast | met, schematic |
| Decision time at 1 mV overdrive | at most 1.5 ns | 1.08 ns | slow, od = +1 mV | met |
| Drift over 50 us, loop and clock stopped | +-0.3 mV | -0.064 mV | fast, vos = +20 mV | met |
| Power at 250 MHz, logic included | at most 1.1 mW | 0.876 mW (controller 0.074 mW), 0 wrong decisions | tt | met |
| Error at the calibration edge, 50 mV on S (own row) | +-0.05 mV | -0.00027 mV | slow | met |
| Residual with a 16-clock reset from either end of the hold range (own row) | +-0.5 mV | +0.091 mV | fast, hold at the top | met |
| Residual after 17 slots with 50 mV steady on inp (own row) | +-0.5 mV | +0.104 mV | slow | met |
| Residual, 2 kOhm on inp, 10 Ohm on inn, vcal on inn (own row, stretch 0.2 mV) | +-0.5 mV | +0.064 mV | sf | met |
| Wrong decisions, the same sources (own row) | 0 | 0 | every corner | met |
| Residual, 10 Ohm on inp, 2 kOhm on inn, vcal on inn (own row, stretch 0.2 mV) | +-0.5 mV | -0.071 mV | sf | met |
| Wrong decisions, the same sources (own row) | 0 | 0 | every corner | met |
| Model fine step against transistors | at most 15% | not built | | open |
| Logic bench failures, unknown outputs after reset | 0 | not built | | open |
| Flow slack and routing violations | 0 | not built | | open |

The controller in the power row is the synthesised netlist on the kit's transistor-level cells, on its own supply, with the preset shortened to 8 clocks, which only delays the background that the row measures. The stability and start-up rows of the specification do not apply, because no block has a feedback amplifier or a self-biased loop: the bias runs from ibias, the charging branch is switched by the controller, and the trim loop is digital. The drawn core alone (`signoff run signoff/core.toml`) passes DRC, LVS, extraction and its own row, the latch decision from clkl at 1 mV with 2 kOhm on inp (at most 1.1 ns). In the same run the decision bench gave out delays from the clock pin of 0.69 to 1.08 ns at slow, from 50 mV and 1 mV of overdrive, and both planted faults were caught: the capacitor plates shorted in the layout script by LVS, and the output inverter's PMOS drawn 1.5 um long by the decision time row. Open items are listed in `signoff/pending`, and the run's verdict is SIGNOFF OPEN until they are built.

## Operating requirements

rst_n must be held low for at least 16 clock cycles with the clock running, after power-up as after any later reset. While rst_n is low, and for 448 clocks after it rises, the controller keeps the hold preset to vmid. The vmid charging branch runs for the first 224 of those clocks and is off for the rest. The search therefore starts 1.79 us after rst_n rises at 250 MHz, with the hold and vmid within 0.5 mV of their final level at every corner, from power-up as from a hold at either end of its range (within 1.5 mV over ten mismatch draws at tt). ready rises when the search ends, 0.1 to 0.7 us later in the trim runs. The two counts are the controller's parameters PRESET_CLOCKS and CHARGE_CLOCKS. They were sized at the slow corner from power-up, where the hold charges through the preset switch and settles last, and at tt with mismatch, where the step left when the charging branch turns off takes longest to settle.

inp and inn may each be driven from 10 Ohm to 2 kOhm, independently, at a common mode of 0.9 V. vcal is tied to inn in use. A decision made while cal is high is not a comparison of inp with inn and must be ignored: cal flags the decision before each calibration decision, the calibration decision itself and the first decision after it, so 13 of every 16 decisions compare inp with inn. ibias is 10 uA into the bias mirror. The clock may stop only low, three clocks after run falls.

## Getting started

The machine image provides ngspice 45 with d_cosim, OpenSTA, the sky130A PDK under `$PDK_ROOT` and `signoff`, the project's sign-off command. Icarus Verilog, Yosys, Magic, Netgen and KLayout come with the image too, and `.ci/run` installs them from Debian's packages where they are missing. Python packages are listed in `requirements.txt`, and both commands below install them first.

```
make sim      # the whole circuit at typical: trims itself from power-up and prints its trim
make check    # builds the controller and the drawn core, and runs the unit tests
```

`make signoff` runs `signoff run signoff/roltrim.toml`, every bench at every corner of its rows, and `signoff run signoff/core.toml` signs off the drawn core alone (DRC, LVS, extraction and one row on the core). Only a last line of SIGNOFF PASS is signed off. While anything stands in `signoff/pending` the verdict is SIGNOFF OPEN. CI (`.ci/run`) builds everything from source, runs `make check`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. The CI run behind the table took 2358 s of wall time on 8 cores (276 CPU minutes), with no other simulation on the machine, against an aim of 30 minutes; a second CI run on 68eff84 gave the same figures in 2650 s. Most of it is the 36 trim runs from power-up: one at tt takes about 370 CPU seconds with the 25 ps time step that the latch needs at fast (256 s with the 50 ps step used before; both measured outside CI), a warm reset runs two trims, and the aim of 3 CPU minutes a run is not met.

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passives ranges that the sign-off corners leave out, and writes [doc/crossings.md](doc/crossings.md). It is not part of CI.

The design is explained in [doc/design_review.rst](doc/design_review.rst) (the review of the plan and the cases found on transistors) and [doc/design_notes.md](doc/design_notes.md) (each failure met, with its cause and fix).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE, one block a file; `roltrim_analog.spice` wires the leaf cells |
| `layout/` | the Magic Tcl script that draws roltrim_core from the kit's generators, and its picture script |
| `rtl/` | the controller `roltrim_ctrl.sv` and its make fragment |
| `benches/` | ngspice testbenches, their pattern generators and measurement scripts, the cells and benches shared by sign-off and the crossings |
| `scripts/` | synthesis of the controller, its transistor-level netlist, and the crossings run |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests of the measurement scripts; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | design review, design notes, crossings and the layout picture |
