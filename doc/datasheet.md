# Roltrim datasheet

Roltrim is a clocked comparator for an on-die supply-droop detector, in SKY130 with the 1.8 V core devices. It decides at 250 MHz, trims its own input offset to below 0.5 mV, and keeps the trim as a voltage on a 12 pF MIM capacitor that is moved in small steps by charge sharing. After a reset it runs an up/down search, and from then on it recalibrates on one clock in sixteen while it keeps comparing.

```
 inp ───┐                      op/on
 vcal ──┤S├──► preamp ──────────┬──────► StrongARM ──► SR ──► out ──┐
 inn ───────►  (cascoded,       │           ▲ clk                   │
                R loads)        │ steered current                   ▼
 ibias ─► bias ─► tails, vmid   └── trim gm ◄── hold ◄── memory ◄── ctrl (SV)
          charging branch ─┘         ▲ vmid      Chold    switches     │
                                                 Cinj f/c  ◄───────────┘
```

## How it works

The signal path is a resistively loaded NMOS preamp with a cascoded input pair (gain 6 to 9 over the corners), a StrongARM latch that evaluates while clk is high, and a NOR SR latch, behind two matched inverters, that holds the decision on out. Switch S, an lvt transmission gate with a matched dummy on the inn side, connects the positive preamp input to inp in normal cycles and to vcal in calibration cycles. In use vcal is tied to inn, so a calibration decision sees the two inputs shorted and reports the comparator's own offset.

The trim is a differential current that a degenerated lvt transconductor steers into the preamp loads. Its gate sits on the hold node, a 12 pF MIM capacitor, and the other gate on vmid, so the input-referred trim is about K (Vh - vmid), with K near 0.11 at tt. Read where the preamp outputs balance, the trim reaches at least 40 mV above the centre and 45 mV below it at every corner, and up to 63 mV above it at fast (range rows, figure below). The hold is moved by charge sharing. An injection capacitor is first reset to a rail (vdd for an up step, ground for a down step) and then shared onto the hold through a long-channel lvt transmission gate:

    dVh = a (Vr - Vh) + e,    a = Cinj / (Cinj + Chold)

Here a is about 7.1e-4 for the fine capacitor and 1.2e-2 for the coarse one, and e is the charge that the switches leave on the hold. The coarse capacitor is drawn 32 times the fine one, but the fine node's wiring and junctions make it about 17 times as extracted. A fine step is 0.2 to 1.3 mV on the hold, which is at most 0.14 mV at the input. The steps shrink as the hold nears the rail they head for, so the loop never needs an analog reference for the step size. Between steps each injection capacitor is parked at ground by its reset NMOS, which keeps the reset PMOS leakage off the injection node and the share gates firmly off. The hold then leaks only picoamperes at tt and about 100 pA at fast and 100 C.

The controller (rtl/roltrim_ctrl.sv) presets the hold to vmid while rst_n is low and for a counted 448 clocks after it rises. A switched charging branch helps vmid up for the first 224 of those clocks. The search then runs with S on vcal, first with the coarse capacitor until the decision reverses and then with the fine one until it reverses again, and raises ready. Each phase is bounded (128 coarse and 48 fine steps), so a die with more offset than the trim range still reaches ready. In the background one evaluation in sixteen is a calibration decision and is followed by one fine step against its sign. S is switched to vcal at the falling edge one and a half clocks before that evaluation and back at the falling edge after it. Every flop but the slot counter runs on a gated clock.

### Timing

The controller's outputs are flops on the falling edge, and they lead the switches by one clock. The drivers register every control again (roltrim_retime) at the next falling edge of clk, before the clkl buffer, so no switch edge depends on how late the routed controller brings its outputs out. Each reset to vdd is gated by clock high and each share by clock low, so a share always ends before clkl rises. The decision is registered too, at the rising edge that starts the next evaluation, and the controller reads that register (dec) at the falling edge after it. A step launched by the controller at falling edge L runs as follows:

| Edge | Controller | Switches | Evaluation | dec at the controller |
|---|---|---|---|---|
| F(L) | launches: park low, up high for an up step | | | decision of L-1 |
| F(L+1) | up low | park off | | |
| R(L+2) | | reset to vdd on until F(L+2) | | |
| F(L+2) | share high | reset off | | |
| F(L+3) | share low, park high | share on | | |
| R(L+4) | | share off, before clkl rises | L+4 begins, the first to see the step | |
| F(L+4) | | park on | | |
| R(L+5) | | | decision of L+4 into dec | |
| F(L+5) | next step may launch | | | decision of L+4 |

A step therefore takes five clocks, and the longest start-up search (128 coarse and 48 fine steps) 880 clocks. The controller tests the switch side of the registers through mirrors of them (S on vcal, parked, preset open), and cal moves with S, so it flags exactly the decision before each calibration decision, the calibration decision and the first decision after it.

The decision register can capture a decision that is not yet made only within microvolts of the trip point, because the latch decides within 1.27 ns of clk at 1 mV and, by the decision-time curve, about 1.6 ns at 0.1 mV at slow, against 4 ns to the capturing edge. The register then holds the previous decision or resolves late, and the controller samples it 2 ns later. Such a decision is wrong at most by that tiny overdrive, so it makes at most one fine step the wrong way, which the next calibration decision undoes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | sense and reference inputs, common mode 0.9 V |
| vcal | input | calibration level of the positive preamp input, tied to inn in use |
| ibias | input | 10 uA reference current into the bias mirror |
| clk | input | 250 MHz clock; the latch evaluates while clk is high |
| rst_n | input | low presets the hold to vmid and restarts the search |
| run | input | high lets the loop step; low finishes the step in progress and holds |
| out | output | decision of the last evaluation, held by the SR latch, and taken with cal at the rising edge of clk that starts the next evaluation |
| cal | output | high when the decision on out is not a comparison of inp with inn, with both taken at the rising edge of clk that starts the next evaluation, as the drivers' decision register takes out (taken at the falling edge, cal is one decision late) |
| ready | output | start-up search finished |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 100 C |
| Clock | 250 MHz, 50% duty cycle |
| Reference current | 10 uA into ibias |
| Input common mode | 0.9 V |
| Source impedance | 10 Ohm to 2 kOhm on each of inp and inn, independently |
| vcal | tied to inn |
| rst_n low | at least 16 clocks with the clock running, after power-up as after any later reset |
| run | changes within 1 ns after a rising edge of clk, because it is sampled at the falling edges |
| Clock stop | only low, and only after the fourth falling edge after run falls |
| Input between evaluations | the decision times hold for an input that alternates by the overdrive about the trip point. After an input of tens of millivolts the other way, an input within about 1 mV of the trip point can be decided wrongly in the next evaluation (Decision time) |

The search starts 448 clocks (1.79 us) after rst_n rises, and ready rises 0.07 to 0.63 us later in the trim runs. vmid then moves by less than 0.4 mV at every corner, from power-up as from a hold at either end of its range, and by up to 2.2 mV with mismatch at tt, which the background loop follows. A decision flagged by cal must be ignored, with out and cal taken together at the rising edge of clk that starts the next evaluation. cal flags the decision before each calibration decision, the calibration decision itself and the first decision after it, so 13 of every 16 decisions compare inp with inn. With run low the hold keeps its trim and drifts by at most 0.12 mV in 50 us at fast and 100 C.

No block has a feedback amplifier or a self-biased loop. The bias mirror runs from the ibias current, the vmid charging branch is switched on and off by the controller, and the trim loop is digital and steps once per decision. The specification's rows on the stability of feedback amplifiers and on the start-up of self-biased blocks therefore do not apply. The only loop is the trim loop itself, whose behaviour over long records is carried by the model below.

## Results

The table comes from the run folders of the CI run on a clean clone of commit 8cf6571 (`bash .ci/run`), which ended in SIGNOFF PASS for the drawn core but left three rows of the comparator failed or not run, as the table says. The steady short bench's figure comes from `signoff sim` runs. Every transistor row runs from power-up with a 16-clock reset, at the corners that the row names: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C), fast (ff, 1.98 V, 100 C), sf (1.62 V, 100 C) and fs (1.98 V, 0 C). The worst value over those corners is given, and every residual is read at both levels of the background's limit cycle. "Extracted core" means that roltrim_core was extracted from its layout (capacitance only) while the undrawn blocks are schematics with estimated wire loads. The noise estimate stays on the schematic, as the specification sets it, and is an estimate from .noise because the devices are silent in transient.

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
| Shift of the calibration trip point, +-50 and +-100 mV steady on inp, loop held (own row, stretch 0.1 mV) | +-0.2 mV | -0.050 mV | slow | extracted core | not run in CI, whose rows still set a level that the bench no longer takes; met in `signoff sim` runs at slow, sf and fast |
| Share gates off before clkl rises, both control delays (own row) | at least 50 ps | 98 ps | fast | schematic drivers | met |
| Switch edges moved by the controls' delay, 0.3 and 3.8 ns (own row) | at most 5 ps | 2.3 ps | fast | schematic drivers | met |
| Decisions captured wrongly by the decision register, 100 mV overdrive (own row) | 0 | 0 | fast | extracted core | met |
| Residual, 2 kOhm on inp, 10 Ohm on inn, vcal on inn (own row, stretch 0.2 mV) | +-0.5 mV | -0.083 mV | fast | extracted core | met |
| Wrong decisions, the same sources (own row) | 0 | 0 | every corner | extracted core | met |
| Residual, 10 Ohm on inp, 2 kOhm on inn, vcal on inn (own row, stretch 0.2 mV) | +-0.5 mV | -0.092 mV | slow | extracted core | met |
| Wrong decisions, the same sources (own row) | 0 | 0 | every corner | extracted core | met |
| Residual after 17 slots, -50 mV steady, slow | +-0.5 mV | not measured | slow | extracted core | failed: the deck's step check fired on a step of 10 uV; with the check mended (the head of main) a `signoff sim` run read -0.150 mV |
| Model fine step, slow | at most 15% | not measured | slow | model | failed: one point of the model bench's held-hold sweep came back with the hold at 0 V; with more iterations for each point (the head of main) a `signoff sim` run read 6.1% |

The co-simulated controller brings its controls out 2.3 ns after their clock edges, the latest that the routed controller gives at slow. The drivers' registers take them at the next falling edge, so the switch edges move by less than 3 ps between controls 0.3 and 3.8 ns late (drive bench), and the trim runs do not sweep the delay.

### Controller

The controller synthesises to 178 cells of sky130_fd_sc_hd (54 flip-flops and 2 clock gates). Its own testbench runs 29 cases around a behavioural memory, a comparator whose decision time grows as the overdrive falls, and a model of the drivers' registers, on the RTL and on the synthesised netlist, and a reset test that starts every input unknown. Through the kit's OpenROAD flow at 250 MHz with a 5% derate it closes with +0.055 ns of setup slack at the slow library (ss, 100 C, 1.60 V) and +0.132 ns of hold slack at the fast one (ff, -40 C, 1.95 V), with no routing or design-rule violation. Each control that drives a switch is timed to the drivers' registers, which take it at the next falling edge (setup 0.35 ns at slow, hold 0.15 ns at fast, with 0.2 ns of clock skew either way), and dec is timed as an input from the rising edge. cal and ready reach the user's logic 0.5 ns before the next edge. report_power of the routed controller in the background gives 162 uW at the typical library, against 87 uW for the controller's share of the power row (transistor netlist without the routed clock tree), so the plan's 100 uW budget for the controller holds on transistors but not in the routed estimate.

## Model

The Python model (model/roltrim_model.py) holds the step law, the trim characteristic, the hold leakage, the noise of one decision and the controller's search and background loop. Its parameters come from block runs that the model bench (benches/model_bench.py) makes at the same corner, on the extracted core: a from the node capacitances, e from a share with no gap in each direction, the trim characteristic and the hold current from DC sweeps of a held hold, the noise from the noise bench's .noise estimate, and the untrimmed offset spread from 30 DC mismatch samples of the core. None is fitted to the steps that the model is compared with. e runs linearly in the hold voltage between the two zero-gap shares, because it comes mostly from the share gates' channels, whose charge is linear in the hold voltage.

![Fine steps on the transistors and in the model](step_law.png)

The transistor pattern moves the hold with coarse steps from vmid up to about 1.34 V and down to about 0.35 V, and takes a fine step up and down at every eighth coarse step. The model predicts each of the 44 fine steps from the hold voltage where it began. The step law and trim characteristic curves come from `make datasheet-data` on ba3ee3f and have not been rerun since the drivers' registers and the wider coarse share gate. A model bench run at tt after those changes (`signoff sim signoff/roltrim.toml model --corner tt`) gave a fine step error of 7.55%, against 7.6% on ba3ee3f.

![Trim characteristic](trim_characteristic.png)

Model figures at each corner, from the same CI run. The residual and the wander include the decision noise of the .noise estimate, which the transistor runs do not have.

| Figure | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Worst fine step error against the transistors (row, at most 15%) | 7.6% | 6.2% | 7.1% | 8.1% | 7.1% |
| The same with e fixed for each direction (printed only) | 13.3% | 10.5% | 13.6% | 13.6% | 13.4% |
| Largest fine step within the trim range | 0.098 mV | 0.096 mV | 0.135 mV | 0.098 mV | 0.106 mV |
| Hold current at vmid | -0.8 pA | -0.06 pA | -97 pA | -123 pA | -0.04 pA |
| Noise of one decision (estimate) | 159 uV | 142 uV | 219 uV | 199 uV | 144 uV |
| Untrimmed offset, one sigma, 30 DC mismatch samples | 2.28 mV | 2.32 mV | 2.32 mV | 2.32 mV | 2.27 mV |
| Residual over 10,000 dies, mean plus 3 sigma | 0.29 mV | 0.30 mV | 0.43 mV | 0.31 mV | 0.30 mV |
| Residual over 10,000 dies, worst | 0.38 mV | 0.39 mV | 0.49 mV | 0.37 mV | 0.37 mV |
| Wander over 1 ms, +-1 mV inputs, rms and peak | 0.094, 0.34 mV | 0.102, 0.35 mV | 0.139, 0.51 mV | 0.098, 0.40 mV | 0.095, 0.35 mV |
| Wander over 1 ms, +50 mV steady, rms and peak | 0.092, 0.36 mV | 0.082, 0.32 mV | 0.139, 0.50 mV | 0.100, 0.37 mV | 0.094, 0.40 mV |
| Wander over 1 ms, -50 mV steady, rms and peak | 0.095, 0.35 mV | 0.134, 0.41 mV | 0.138, 0.53 mV | 0.097, 0.37 mV | 0.096, 0.36 mV |

The background loop is a bang-bang loop with one fine step a slot, so the trim dithers by a step or two about the trip point, and with noisy decisions it wanders further. At fast, where the noise estimate is largest, the model puts the mean plus 3 sigma of the residual at 0.43 mV and the peak of the wander over 1 ms just above 0.5 mV. The specification's residual rows are judged on the transistors, which are noiseless in transient, so these model figures are printed and not judged.

![Model residual offset](residual_histogram.png)

## Decision time

![Decision time against overdrive](decision_time.png)

The decision time is measured from the clk pin to out crossing mid-supply, with the input alternating by the overdrive about the trip point, on the extracted core at slow (ss, 1.62 V, 0 C). Positive overdrive gives a rising out, which is the slower edge. The curve comes from `make datasheet-data` on ba3ee3f, before the drivers' registers, and has not been rerun since. The clkl buffer has since grown from two stages to six, so that every share is off before the latch's clock rises, and the decision time at 1 mV in the table above is about 0.19 ns longer than the curve shows. The controller no longer reads out itself: it reads the decision register, which takes out at the next rising edge.

The decision times hold for an input that alternates by the overdrive about the trip point. After an input of tens of millivolts the other way, an input within about 1 mV of the trip point can be decided wrongly in the next evaluation, because the preamp's noise-limiting output poles slow its recovery from a large input. In a short bench on the extracted core (not kept in the project), a 1 mV input in the evaluation right after 50 mV of the other sign, with the input moved 2.5 ns before the rising edge, was decided wrongly in 3 of 3 cases at tt, slow, fast, sf and ss at 100 C with 2 kOhm on each input, and at slow with 10 Ohm on each input. Moved 3.5 ns before the edge, 1 of 3 was still wrong at slow. A 10 mV input after 10 mV of the other sign was decided right at every corner.

## Layout

![Comparator core layout](roltrim_core_layout.png)

The comparator core (preamp with S and its dummy, latch, memory switches and trim transconductor) is drawn in Magic from the kit's device generators by layout/roltrim_core.tcl and measures 102 x 52 um. The input pair and the trim pair are common-centroid with dummies, and the hold and injection nets are kept short and away from the clock and the switch controls. The memory capacitors, bias, drivers with their retiming registers, and SR latch are not drawn and are simulated as schematics with estimated wire loads.
