# Roltrim

Roltrim is a 250 MHz clocked comparator for an on-die supply-droop detector, built from the 1.8 V core devices of SKY130. It trims its own input offset to below 0.5 mV and keeps the trim as a voltage on a 12 pF MIM capacitor, moved in small steps by charge sharing: a small injection capacitor is reset to a rail and then shared onto the hold. A SystemVerilog controller runs an up/down search at start-up and then recalibrates in the background on one clock in sixteen. It runs from 1.62 to 1.98 V over 0 to 100 C.

```
 inp ───┐                      op/on
 vcal ──┤S├──► preamp ──────────┬──────► StrongARM ──► SR ──► out ──┐
 inn ───────►  (R loads)        │           ▲ clk                   │
                                │ steered current                   ▼
 ibias ─► bias ─► tails, vmid   └── trim gm ◄── hold ◄── memory ◄── ctrl (SV)
                                     ▲ vmid      Chold    switches     │
                                                 Cinj f/c  ◄───────────┘
```

## Results

All figures below come from one run of `signoff run signoff/roltrim.toml` on the schematic netlists (no block is drawn yet), at the corners of each row: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high), fast (ff, 1.98 V, 100 C, res and cap low), sf (1.62 V, 100 C) and fs (1.98 V, 0 C). The worst value over the row's corners is given, with the corner where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Residual offset after trim, vos = +-20 mV | +-0.5 mV | -0.070 mV | fs, vos = +20 mV | met, schematic |
| Residual offset after trim, 10 mismatch seeds | +-0.5 mV | -0.056 mV | tt, seed 5 | met, schematic |
| Residual offset, stretch | +-0.25 mV | -0.070 mV | fs | met, schematic |
| Untrimmed offset, 10 mismatch seeds | printed | -3.0 to 3.5 mV | tt | schematic |
| Wrong decisions after trim, +-1 mV inputs, 57 decisions | 0 | 0 | all corners | met, schematic |
| Trim range above zero | at least 25 mV | 39.3 mV | slow | met, schematic |
| Trim range below zero | at least 25 mV | 41.1 mV | sf | met, schematic |
| Largest fine step in the range | at most 0.2 mV | 0.087 mV | fast | met, schematic |
| Input-referred noise (estimate from .noise) | at most 250 uV | 230 uV | fast | met, schematic |
| Decision time at 1 mV overdrive | at most 1.5 ns | 0.85 ns | slow, od = +1 mV | met on the schematic; the row is set on the extracted layout, which is not drawn yet |
| Drift over 50 us, loop and clock stopped | +-0.3 mV | -0.060 mV | fast, vos = 0 | met, schematic |
| Power at 250 MHz, logic included | at most 1.1 mW | 0.81 mW (controller 0.066 mW), 0 wrong decisions | tt | met, schematic |
| Error at the calibration edge, 50 mV on S | +-0.05 mV | 0.0016 mV | slow | met, schematic |
| Model fine step against transistors | at most 15% | not built | | open |
| Logic bench failures, unknown outputs after reset | 0 | not built | | open |
| Flow slack and routing violations | 0 | not built | | open |

The controller in the power row is the synthesised netlist on the kit's transistor-level cells, on its own supply. The stability and start-up rows of the specification do not apply, because no block has a feedback amplifier or a self-biased loop: the bias runs from ibias and the trim loop is digital. Open items are listed in `signoff/pending`, and the run's verdict is SIGNOFF OPEN until they are built.

## Getting started

The machine image provides ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenSTA, the sky130A PDK under `$PDK_ROOT` and `signoff`, the project's sign-off command. Python packages are listed in `requirements.txt`, and both commands below install them first.

```
make sim      # the whole circuit at typical: trims itself from reset and prints its trim
make check    # builds the controller and runs the unit tests
```

`make signoff` runs `signoff run signoff/roltrim.toml`, every bench at every corner of its rows. Only a last line of SIGNOFF PASS is signed off. While anything stands in `signoff/pending` the verdict is SIGNOFF OPEN. CI (`.ci/run`) builds everything from source, runs `make check`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. A whole CI run on a clean clone took 15 minutes of wall time (50 CPU minutes) on 8 cores, most of it in the 20 trim runs of about 95 CPU seconds each and the power run of about 12 CPU minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE, one block a file; `roltrim_analog.spice` wires the leaf cells |
| `rtl/` | the controller `roltrim_ctrl.sv` and its make fragment |
| `benches/` | ngspice testbenches, their pattern generators and measurement scripts |
| `scripts/` | synthesis of the controller and its transistor-level netlist |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement scripts; `tests/cases/` holds their inputs |
| `doc/` | design review and design notes |

## Operating requirements

rst_n must be held low for at least 16 clock cycles with the clock running, after power-up as after any later reset. While rst_n is low, and for 448 clocks after it rises, the controller keeps the hold preset to vmid. The vmid charging branch runs for the first 224 of those clocks and is off for the rest. The search therefore starts 1.79 us after rst_n rises at 250 MHz, with the hold and vmid within 0.5 mV of their final level at every corner, from power-up as from a hold at either end of its range (within 1.5 mV over ten mismatch draws at tt). ready rises when the search ends, 0.1 to 0.7 us later in the trim runs. The two counts are the controller's parameters PRESET_CLOCKS and CHARGE_CLOCKS. They were sized at the slow corner from power-up, where the hold charges through the preset switch and settles last, and at tt with mismatch, where the step left when the charging branch turns off takes longest to settle.
