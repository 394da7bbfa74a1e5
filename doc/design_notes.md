# Design notes

Each entry is a failure met while bringing up the first cut, with its cause and the fix that is now in the sources. Figures are from schematic runs (`signoff sim`) at the corner named.

## Bias reference left the tails floating
The tails' gate line vbn was a port of roltrim_bias that nothing inside drove, so every tail sat at 0.12 V and the preamp drew no current. In the wide-swing reference the gate line is the node that ibias flows into, so roltrim_bias now takes ibias as that node and the top passes it to the core as vbn.

## vmid far above its target
Two standard-vt diodes at 5 uA stacked to 1.33 V at tt (1.72 V with long channels). Two wide lvt diodes in weak inversion give 0.99 V at tt and 0.80 to 1.10 V over the corners. vmid now follows the trim pair's own gate voltage over temperature, which is what the trim pair's headroom needs.

## Trim tails out of saturation at the hot corners
With a 4/0.5 lvt trim pair the tail drains sat at 0.14 V at fast and sf, because the pair needed 0.75 V of gate drive at 40 uA. The pair is now 16/0.5, which lowers its gate voltage by about 0.1 V.

## Decision hysteresis from the SR latch
The NAND latch hung straight on the StrongARM outputs loaded them differently depending on its stored state. The comparator could not resolve alternating inputs of 1 mV at tt, fast, sf and fs (the band was 3 to 5 mV at fast), while slow passed, so the decision row alone would not have shown it. The latch outputs now drive one identical inverter each, followed by a NOR latch.

## Noise above the limit at fast and sf
The first estimate was 320 uV at fast and 286 uV at sf. The preamp output pole was near 0.8 GHz and the latch pair (6/0.18) contributed 183 uV after the preamp gain. The output capacitors went from 3 x 3 um to 5.5 x 5.5 um (pole near 0.4 GHz at fast) and the latch pair to 12/0.18, which gives 232 uV at fast and 214 uV at sf.

## Coarse search too slow at slow
With a coarse capacitor of 16 fine units the coarse step at slow was 0.16 mV input-referred, because K falls to 0.08 there and the 1 um reset PMOS charged the capacitor only to 1.17 V in its 2 ns phase. The 128 coarse steps that the search allows then reached about 20 mV, short of a 20 mV offset plus mismatch. The coarse capacitor is now 32 fine units and its reset PMOS 4 um wide.

## Trim bench started from a floating hold
The controller's outputs are undefined at the operating point, so the preset was off and the hold floated. When the preset then closed, the hold's 12 pF dragged vmid down by 50 mV, and the diode stack took microseconds to recover. The trim bench now waits 1.5 us with reset low and the clock stopped before anything is measured.

## ngspice traps met in the benches
- Braced arithmetic inside a B-source expression (`{t0+k*tclk}`) was evaluated wrongly. Times are now plain parameters, used as `{t_trk1}`.
- In batch mode a deck whose control block runs the analysis runs it a second time afterwards, and the co-simulated Verilog can't be restarted. Control blocks that run the analysis end with `quit`.
- With XSPICE devices ngspice forces trtol to 1, which tripled the trim run time. `set xtrtol=7` restores the default.

## Fine step law bent by the share gates
With 1/1 lvt share gates the fine step missed a(Vr - Vh) by 27% at slow and 64% at fast over hold levels of 0.7 to 1.2 V. The channel charge of the pair (about 8.5 fF each) is larger than the 6.6 fF injection node, and the part of it that lands on the hold depends on the hold voltage. The share gates are now 0.42/0.5 lvt, which still conduct at mid-hold at slow, and the error fell to 10% at slow, 14% at sf and 16% at fast (range bench).

## Preset from power-up and the vmid charging branch
The trim bench used to wait 1.5 us with reset low before the first clock, which hid how long the preset takes. With the preset closed the 5 uA vmid branch charges the 12 pF hold and the 7 pF vmid filter together, and from power-up at slow that takes about 6.9 us. The bench now starts every run from power-up instead: the supply ramps from 0 V in 10 ns with every node at 0 V (`uic`), the clock runs from the start and rst_n is low for 16 clocks. The entry above on the floating hold no longer applies, because the controller drives the preset from the first instant.

The controller now holds the preset for 448 falling clock edges after rst_n rises (PRESET_CLOCKS) and raises a new output, charge, for the first 224 of them (CHARGE_CLOCKS). charge runs a charging branch, roltrim_charge, which sits in the bias file beside roltrim_bias. It has a switched copy of the pd reference leg and 16 copies of the vmid mirror unit, feeding a replica of the vmid diode stack 16 times as wide. The replica's top node is joined to vmid by a transmission gate. Because the replica runs at the same current density as the real stack, its top node settles at the vmid level, so the gate carries only the charging current. The step left when the gate opens then settles through the 5 uA branch during the last 224 clocks of the preset.

We sized the two counts from transients of the analog top with the clock stopped, the preset closed and charge driven by a source. The table gives the error of vmid and the hold from their final level when charge falls (0.96 us after the supply starts, or after a warm reset starts) and when the preset opens (1.86 us).

| Start | vmid / hold at charge off | vmid / hold at release |
|---|---|---|
| power-up, slow | -0.99 / -3.83 mV | -0.33 / -0.45 mV |
| hold at vdd, slow | -0.39 / -0.03 mV | 0.00 / 0.00 mV |
| hold at 0 V, slow | -0.78 / -2.50 mV | -0.21 / -0.29 mV |
| power-up or either end, fast | -0.06 / -0.06 mV | +0.06 / +0.06 mV |
| power-up, tt, 10 mismatch draws | vmid -7.5 to +15.0 mV | -0.48 to +1.23 / -0.57 to +1.41 mV |

At slow the hold sets the charging time, not vmid. It follows vmid through the preset switch, which measures about 13 kOhm at mid-hold at slow, so it lags by a time constant of about 160 ns while vmid ramps at the full 85 uA. Without mismatch the step when the branch turns off is under 0.6 mV at every corner (fs is the largest). With mismatch it is the random offset between the replica and the real stack, 7.6 mV rms at tt, and the 5 uA branch alone settles it with a time constant of 0.4 to 0.5 us. That step, and not the power-up transient, sets the length of the second part of the preset.

The trim runs print the same settling as vmid_settle_mv, the change of vmid between the end of the preset and the end of the run. It was 0.34 mV at slow, under 0.05 mV at the other corners and -1.23 to +0.49 mV over the ten mismatch draws at tt.

## Preset count too short for mismatch
The first counts, 256 clocks of charging in a preset of 384, were sized at slow without mismatch and left vmid and the hold within 0.5 mV there. Over ten mismatch draws at tt the trim runs then showed vmid moving by -3.4 to +1.5 mV after the preset opened. The step at turn-off had had only 128 clocks, about 1.2 time constants, to settle. The residuals stayed within 0.05 mV, since the hold is isolated once the preset opens and vmid alone settles with a time constant of about 0.15 us, but the search would have started against a moving vmid. The counts are now 224 and 448, which leaves at most 1.4 mV over the same draws and still 0.45 mV at slow from power-up.

## Charging branch kept out of roltrim_bias
A charging branch inside roltrim_bias needs two more pins, but the noise bench instantiates roltrim_bias by itself with its six pins, and ngspice stops on an instance with too few nodes ("Too few parameters for subcircuit type"). The branch is therefore its own subcircuit, with its own reference leg from ibias. That leg also keeps the turn-on and turn-off kicks of a 16-unit mirror off pd, which biases the tail cascodes and the 5 uA vmid branch.

## Charging replica 21 mV below vmid
With a single 32/1 pfet as the 16 mirror units, the replica settled 21 mV below vmid at slow, and the step at turn-off needed microseconds to settle. An operating point showed 47 uA in the 32 um device against 16 times the 3.9 uA of the 2/1 unit, because the narrow unit and the wide device fall in different model bins. The mirror is now 16 separate 2/1 devices. A single 640 um diode also sat 1 mV off the main stack, and fingers of the main stack's widths (nf = 16) bring it within 0.4 mV.

## Charge count truncated in the controller
The first form of the count compared wait_count with CHARGE_CLOCKS - 1 cast to the counter's width. With a charge count larger than the preset count the cast wrapped, so charge fell early (after 4 clocks with counts of 8 and 20). The comparisons are now between integers, so charge never outlasts the preset. The controller test in tests/ covers both cases.

## Measures in the trim deck's control block
The deck's checks of the preset length and of ready read measures taken by `.meas` lines, which are not vectors inside the control block, so ngspice stopped with "RHS invalid". The checks now use `meas` commands in the control block, and the deck stops with an error when the preset ends away from the 448 clocks that it assumes or when ready comes too late for the background window.

## Power run over its time budget
After the charging branch and the preset counter were added, the power run took 14.6 CPU minutes at tt against a budget of 12, on a machine shared with other runs (10.6 minutes before, at a lighter load). That run already used a controller synthesised with a preset of 8 clocks (charging for 4), which the power bench may do because the count only delays the background that it measures. ready rose 94 clocks after the clock started and the 16-clock window ends 32 clocks after ready, so the run now ends at clock 144 instead of 180. Two runs then took 10.3 and 9.3 CPU minutes, both at 0.825 mW.
