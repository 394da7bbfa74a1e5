# Roltrim

Roltrim is a 250 MHz clocked comparator for an on-die supply-droop detector, built from the 1.8 V core devices of SKY130. It trims its own input offset to below 0.5 mV and keeps the trim as a voltage on a 12 pF MIM capacitor, moved in small steps by charge sharing: a small injection capacitor is reset to a rail and then shared onto the hold. A SystemVerilog controller runs an up/down search after a counted preset at start-up and then recalibrates in the background on one clock in sixteen. The preamp's input pair is cascoded, so the latch's kickback does not turn unequal source impedances into offset. The drivers register every switch control again at the falling edge after it leaves the controller, and the decision at the rising edge that starts the next evaluation, so no switch edge depends on how late the routed controller is. The comparator core (preamp with its input switch, latch, memory switches and trim transconductor) is drawn in Magic and signed off extracted. It runs from 1.62 to 1.98 V over 0 to 100 C.

```
 inp ───┐                      op/on
 vcal ──┤S├──► preamp ──────────┬──────► StrongARM ──► SR ──► out ──► decision ──┐
 inn ───────►  (cascoded,       │           ▲ clkl                       register   │ dec
                R loads)        │ steered current                                   ▼
 ibias ─► bias ─► tails, vmid   └── trim gm ◄── hold ◄── memory ◄── drivers ◄── ctrl (SV)
          charging branch ─┘         ▲ vmid      Chold    switches   retiming
                                                 Cinj f/c            registers
```

## Results

The figures below come from the run folders of the CI run on a clean clone of commit 8cf6571 (`bash .ci/run` with an empty HOME and CI=true, 8 cores). That run ended in SIGNOFF PASS for the drawn core (DRC, LVS, extraction, its row and its fault), but in SIGNOFF FAIL for the comparator: its spec check took 6196 s and three of its rows failed or were not run, as the table says, and of its three faults the logic slip and the output-inverter slip were caught while the share-gate slip could not be judged, because its row failed without it. The figures of the steady short bench come from `signoff sim` runs of that bench at each corner. Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high), fast (ff, 1.98 V, 100 C, res and cap low), sf (1.62 V, 100 C) and fs (1.98 V, 0 C). The comparator core is simulated as extracted from its layout (capacitance only) in every transistor row except noise, which the specification sets on the schematic: each run's `cells.spice` holds roltrim_core as extracted by Magic, although signoff's own table of values marks every row "schematic". The other blocks (memory capacitors, bias, drivers with their retiming registers, SR latch) have no layout and are schematic with estimated wire loads. Every residual is read at both levels of the background's limit cycle, and the one larger in magnitude is given. The worst value over the row's corners is given with the corner where it occurred. The co-simulated controller brings its controls out 2.3 ns after their clock edges, and the drivers' registers take them at the next falling edge.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Residual offset after trim, vos = +-20 mV, from power-up | +-0.5 mV | -0.100 mV | sf, vos = +20 mV | extracted core | met |
| Residual offset after trim, 10 mismatch seeds at tt | +-0.5 mV | -0.138 mV | seed 3 | extracted core | met |
| Residual offset, stretch | +-0.25 mV | -0.100 mV | sf, vos = +20 mV | extracted core | met |
| Untrimmed offset, 10 mismatch seeds | printed | -3.30 to +7.20 mV | tt | extracted core | |
| Wrong decisions after trim, +-1 mV inputs, both signs after every slot | 0 | 0 | every corner, vos = +-20 mV | extracted core | met |
| Trim range above zero | at least 25 mV | 38.6 mV | slow | extracted core | met |
| Trim range below zero | at least 25 mV | 43.7 mV | sf | extracted core | met |
| Largest fine step in the range | at most 0.2 mV | 0.138 mV | fast | extracted core | met |
| Input-referred noise (estimate from .noise) | at most 250 uV | 219 uV | fast | schematic | met |
| Decision time at 1 mV overdrive | at most 1.5 ns | 1.27 ns | slow, od = +1 mV | extracted core | met |
| Drift over 50 us, loop and clock stopped after the fourth falling edge after run falls | +-0.3 mV | -0.119 mV | fast, vos = 0 | extracted core | met |
| Power at 250 MHz, logic included, in the background (while rst_n is low, during the counted preset and during the search every flop of the controller is clocked and the power is higher) | at most 1.1 mW | 0.955 mW (controller 0.087 mW) | tt | extracted core, controller on kit cells | met |
| Power against the plan's 0.87 mW target (stretch) | at most 0.87 mW | 0.955 mW | tt | as above | missed |
| Power floor, the bias's own draw (own row) | at least 0.054 mW | 0.955 mW | tt | as above | met |
| Model fine step against transistors | at most 15% | 8.1% | sf | model against extracted core | met at tt, fast, sf, fs |
| Logic bench failures, RTL and netlist | 0 | 0 | | Icarus | met |
| Unknown outputs after reset, RTL and netlist | 0 | 0 | | Icarus | met |
| Setup and hold slack, slow library, 5% derate | at least 0 | +0.055 ns, +0.621 ns | | routed controller | met |
| Setup and hold slack, fast library, 5% derate | at least 0 | +0.846 ns, +0.132 ns | | routed controller | met |
| Routing and other flow violations | 0 | 0 | | routed controller | met |
| Error at the calibration edge, 50 mV on S (own row) | +-0.05 mV | -0.00034 mV | slow | extracted core | met |
| Residual with a 16-clock reset from either end of the hold range (own row) | +-0.5 mV | -0.108 mV | slow, hold at the top | extracted core | met |
| Residual after 17 slots with +-50 mV steady on inp (own row) | +-0.5 mV | +0.106 mV | sf, +50 mV | extracted core | met at sf and fast, and at slow for +50 mV |
| Shift of the calibration trip point, +-50 and +-100 mV steady on inp, loop held (own row, stretch 0.1 mV) | +-0.2 mV | -0.050 mV | slow | extracted core | not run in CI, whose rows still set a level that the bench no longer takes; met in `signoff sim` runs on the head at slow (-0.050), sf (-0.045) and fast (-0.033 mV) |
| Share gates off before clkl rises, both control delays (own row) | at least 50 ps | 98 ps | fast | schematic drivers | met |
| Switch edges moved by the controls' delay, 0.3 and 3.8 ns (own row) | at most 5 ps | 2.3 ps | fast | schematic drivers | met |
| Decisions captured wrongly by the decision register, 100 mV overdrive (own row) | 0 | 0 | fast | extracted core | met |
| Residual, 2 kOhm on inp, 10 Ohm on inn, vcal on inn (own row, stretch 0.2 mV) | +-0.5 mV | -0.083 mV | fast | extracted core | met |
| Wrong decisions, the same sources (own row) | 0 | 0 | every corner | extracted core | met |
| Residual, 10 Ohm on inp, 2 kOhm on inn, vcal on inn (own row, stretch 0.2 mV) | +-0.5 mV | -0.092 mV | slow | extracted core | met |
| Wrong decisions, the same sources (own row) | 0 | 0 | every corner | extracted core | met |
| Residual after 17 slots, -50 mV steady, slow | +-0.5 mV | not measured | slow | extracted core | failed: the deck's step check fired on a step of 10 uV; with the check mended (the head of main) a `signoff sim` run read -0.150 mV |
| Model fine step, slow | at most 15% | not measured | slow | model | failed: one point of the model bench's held-hold sweep came back with the hold at 0 V; with more iterations for each point (the head of main) a `signoff sim` run read 6.1% |

The power row is read in the background, after ready. While rst_n is low, during the counted preset and during the search every flop of the controller is clocked, and the charging branch runs for part of the preset, so the power is higher then. The controller in the power row is the synthesised netlist on the kit's transistor-level cells, on its own supply, with the preset shortened to 8 clocks, which only delays the background that the row measures. The stability and start-up rows of the specification do not apply, because no block has a feedback amplifier or a self-biased loop: the bias runs from ibias, the charging branch is switched by the controller, and the trim loop is digital. The drawn core alone (`signoff run signoff/core.toml`) passes DRC, LVS, extraction and its own row, the latch decision from clkl at 1 mV with 2 kOhm on inp (0.517 ns at slow), and its planted fault, the capacitor plates shorted in the layout script, is caught by LVS. The model's own figures (residual over 10,000 dies, background wander over 1 ms) are in the [datasheet](doc/datasheet.md), from an earlier run.

## Operating requirements

rst_n must be held low for at least 16 clock cycles with the clock running, after power-up as after any later reset. While rst_n is low, and for 448 clocks after it rises, the controller keeps the hold preset to vmid, and the drivers open the preset switch one clock later. The vmid charging branch runs for the first 224 of those clocks and is off for the rest. The search therefore starts about 1.8 us after rst_n rises at 250 MHz. In the trim runs of the CI run behind the table vmid moved by at most 0.37 mV from the end of the preset to the end of the run at every corner, from power-up as from a hold at either end of its range, and by up to 2.2 mV over the ten mismatch draws at tt, where the step that mismatch leaves when the charging branch turns off is still settling. The background loop follows that movement. ready rises when the search ends, 0.07 to 0.63 us later in those runs. The two counts are the controller's parameters PRESET_CLOCKS and CHARGE_CLOCKS. They were sized at the slow corner from power-up, where the hold charges through the preset switch and settles last, and at tt with mismatch, where the step left when the charging branch turns off takes longest to settle.

inp and inn may each be driven from 10 Ohm to 2 kOhm, independently, at a common mode of 0.9 V. vcal is tied to inn in use. A decision made while cal is high is not a comparison of inp with inn and must be ignored: cal flags the decision before each calibration decision, the calibration decision itself and the first decision after it, so 13 of every 16 decisions compare inp with inn. cal flags the decision on out when both are taken at the rising edge of clk that starts the next evaluation, as the drivers' decision register takes out. Taken at the falling edge, cal is one decision late. The decision times hold for an input that alternates by the overdrive about the trip point. After an input of tens of millivolts the other way, an input within about 1 mV of the trip point can be decided wrongly in the next evaluation (a 1 mV input right after 50 mV of the other sign was decided wrongly at each of the five corners tried, as the datasheet's Decision time section gives). ibias is 10 uA into the bias mirror. run may change only within 1 ns after a rising edge of clk, because the controller samples it at the falling edges. The clock may stop only low, and only after the fourth falling edge after run falls, when the drivers have ended the last share and parked both capacitors.

## Getting started

The machine image provides ngspice 45 with d_cosim, OpenSTA, the sky130A PDK under `$PDK_ROOT` and `signoff`, the project's sign-off command. Icarus Verilog, Yosys, Magic, Netgen and KLayout come with the image too, and `.ci/run` installs them from Debian's packages where they are missing. Python packages are listed in `requirements.txt`, and both commands below install them first.

```
make sim      # the whole circuit at typical: trims itself from power-up and prints its trim
make check    # builds the controller and the drawn core, and runs the unit tests
```

`make signoff` runs `signoff run signoff/roltrim.toml`, every bench at every corner of its rows, and `signoff run signoff/core.toml` signs off the drawn core alone (DRC, LVS, extraction and one row on the core). Only a last line of SIGNOFF PASS is signed off. While anything stands in `signoff/pending` the verdict is SIGNOFF OPEN. CI (`.ci/run`) builds everything from source, runs `make check`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. The CI run behind the table took 118 minutes of wall time on 8 cores (7,080 s, ending in SIGNOFF FAIL for the comparator), far over the aim of 30 minutes and close to the two hours that CI allows, and a trim run at tt took about 9 minutes of wall time beside other runs, over the aim of 4 CPU minutes (design notes, "Open after the retiming"). The solver takes free steps through the counted preset, where no decision counts, and holds its step to 25 ps through the supply ramp and from 16 clocks before the preset opens, because the latch regenerates in tens of picoseconds at fast.

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passives ranges that the sign-off corners leave out, and writes [doc/crossings.md](doc/crossings.md). It is not part of CI. The record there was made on a1a2b87, before the controls were co-simulated 2.3 ns late, the trim run was shortened and the drivers' registers were added, and has not been rerun since.

`make logic` runs the controller's own testbench and reset test in Icarus, on the RTL and on the synthesised netlist, and `make flow` takes the controller through the kit's stock OpenROAD flow and prints its slack at the slow and fast libraries. Both are command benches of the sign-off run too. `make datasheet-data` reruns the model bench at every corner and the decision bench over overdrive (about 15 minutes) and keeps their curves in `doc/data`, and `make plots` draws the datasheet's figures from those tables.

The design is described in [doc/datasheet.md](doc/datasheet.md) (operation, pins, operating conditions, results and curves), [doc/design_review.rst](doc/design_review.rst) (the review of the plan and the cases found on transistors) and [doc/design_notes.md](doc/design_notes.md) (each failure met, with its cause and fix).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE, one block a file; `roltrim_analog.spice` wires the leaf cells |
| `layout/` | the Magic Tcl script that draws roltrim_core from the kit's generators, and its picture script |
| `rtl/` | the controller `roltrim_ctrl.sv` and its make fragment |
| `model/` | the Python model of the memory, trim, noise and loop |
| `flow/` | the controller's OpenROAD flow script, its constraints and its timing read-out |
| `benches/` | ngspice testbenches, their pattern generators and measurement scripts, the cells and benches shared by sign-off and the crossings |
| `scripts/` | synthesis of the controller, its transistor-level netlist, the crossings run and the datasheet's curves and plots |
| `signoff/` | the sign-off configurations, the locked limits, the open items, and in `signoff/rows/` rows that a configuration includes ahead of the locked ones |
| `tests/` | unit tests of the measurement scripts and the model; `tests/logic/` holds the controller's testbench, `tests/cases/` the tests' inputs and `tests/faults/` the planted faults |
| `doc/` | datasheet with its plots and their tables (`doc/data`), design review, design notes and crossings |
