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
- A vector made by `let` belongs to the plot that is current at the time, so a second `tran` in the decision bench lost the worst delay found in the first. The running figures are now kept in the ac plot and addressed as `{$keep}.name`. Inside an `if` that form is not expanded, so each is copied into a plain vector before it is compared.

## Fine step law bent by the share gates
With 1/1 lvt share gates the fine step missed a(Vr - Vh) by 27% at slow and 64% at fast over hold levels of 0.7 to 1.2 V. The channel charge of the pair (about 8.5 fF each) is larger than the 6.6 fF injection node, and the part of it that lands on the hold depends on the hold voltage. The share gates are now 0.42/0.5 lvt, which still conduct at mid-hold at slow, and the error fell to 10% at slow, 14% at sf and 16% at fast (range bench).

## Kickback offset with unequal source impedances
The latch pulls op and on down by about 90 mV when it starts to evaluate and lets them overshoot by about 75 mV when it resets (tt). Whatever part of that reaches the pair gates is common mode, and it stays common only while both gates see the same source impedance. With 2 kOhm on one input and 10 Ohm on the other it becomes an offset, and the loop can't see it, because in calibration both gates sit on inn. We measure it with a short bench that tracks the trip point in normal decisions (S on inp) and then in calibration decisions (S on vcal, vcal on the inn pin), with the hold preset to vmid. The difference is the offset that the loop leaves behind.

The first cascode removed only a third of it. Its gate line vcas had 20 fF of load and a high-impedance bias, so the kick coupled through the cascodes' overlap moved vcas by 23 mV at tt, and the cascode sources followed. vcas is now held by a 0.5 pF MIM capacitor inside the preamp. With vcas still, the pair drains at fast still moved 12 mV for a 136 mV kick, because a 0.15 um lvt cascode has little output resistance. The cascode is now 20/0.3.

The resistor-on-diode bias for vcas fell from 1.19 V at the cold corners to 1.13 V at the hot ones, while the pair needs more room when hot. At sf with the trim at its top the pair had only 7 mV above its saturation voltage. vcas now comes from a long, narrow lvt diode from vcas to the preamp tail, fed with 5 uA from the bias. It sits at the tail plus the diode's gate-source voltage, so it follows the input common mode, the process and the temperature. Operating points with the hold at vmid and 0.6 V either side of it (at or beyond the ends of the range) and the outputs balanced by vcal give these margins (drain-source minus saturation voltage, worst side):

| Corner | vcas (V) | Pair margin (mV) | Cascode margin (mV) |
|---|---|---|---|
| tt | 1.18 to 1.23 | 86 | 440 |
| slow | 1.18 to 1.22 | 91 | 229 |
| fast | 1.21 to 1.26 | 89 | 592 |
| sf | 1.22 to 1.27 | 90 | 108 |
| fs | 1.16 to 1.21 | 82 | 696 |

Kickback offset in mV, short bench on the schematic, 2 kOhm on inp and 10 Ohm on inn, then the reverse:

| Corner | First cut | First cut, reversed | Now | Now, reversed |
|---|---|---|---|---|
| tt | +0.19 | -0.18 | +0.033 | -0.033 |
| slow | +0.073 | -0.060 | -0.008 | -0.003 |
| fast | +0.31 | -0.30 | +0.053 | -0.056 |
| sf | +0.21 | -0.19 | +0.046 | -0.014 |
| fs | +0.19 | -0.18 | +0.036 | -0.041 |

The whole loop agrees. A copy of the trim bench with vcal on the inn pin, vos = 0 and the same source impedances leaves residuals of -0.007 to +0.040 mV with 2 kOhm on inp and -0.080 to +0.022 mV the other way round over the five corners. In the same bench the first cut left +0.16 and -0.22 mV at tt and -0.35 mV at fast with 10 Ohm on inp.

## Cascode noise above the output pole
With the cascode in place the noise estimate at fast rose to 246 uV. The cascode's channel noise reaches the outputs through the capacitance on the pair drains, and above the output pole that path is flat up to several GHz, so it added 49 to 54 uV at fast. Larger pole capacitors cut it (8 um instead of 5.5 um gave 217 uV), but they slowed the preamp's recovery after S moves, and the slot bench's preamp error at the calibration edge grew from 0.026 to 0.21 mV at slow. The latch pair went from 12 to 20 um instead, which takes the latch term at fast from 125 to 90 uV and the estimate to 220 uV. Decision time at slow is 0.87 ns, and the kickback offset at fast rose from 0.036 to 0.053 mV (2 kOhm on inp).

## Trim range read from a compressed stage
The range bench used to read the trim from op - on at a fixed input, divided by the gain. At the ends of the range one output then sits low, the cascode on that side runs out of room, and the reading comes from a compressed stage. A servo in the bench now moves vcal until the outputs balance, and holds while the gain is measured. At slow the ends moved from 42.8 and 44.8 mV to 39.8 and 45.9 mV. The windows wait 10 ns for the servo, because with 5 ns single fine steps were off by up to 3 uV.
