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
The controller's outputs are undefined at the operating point, so the preset was off and the hold floated. When the preset then closed, the hold's 12 pF dragged vmid down by 50 mV, and the diode stack took microseconds to recover. The trim bench then waited 1.5 us with reset low and the clock stopped before anything was measured. That wait hid the slow settling of vmid from power-up, and it went with the counted preset ("Preset from power-up and the vmid charging branch" below).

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
## Drawn core

The core (preamp with S, StrongARM latch, trim transconductor and memory switches) is drawn by one Magic script, `layout/roltrim_core.tcl`. It places the kit's device generators and wires them with painted boxes. Device sizes are read from the four sub-block schematics, so a size change there is picked up by the next `make layout`, and the finger counts and stripe nets are kept in tables at the top of the script. Before anything is drawn, the script checks every finger's source, drain and device type against the schematic. `make layout` writes `build/layout/roltrim_core.gds` in about 2 s. The picture below is generated by `make layout-picture` (`layout/picture.py`) and is not edited by hand.

![Drawn core](roltrim_core_layout.png)

### Floorplan

The devices stand in six columns with a channel of metal-3 trunks between neighbouring columns. Each device collects its terminals on metal-2 straps across its own area and runs them out to the trunk of the net in the channel beside it. A net that reaches more than one channel meets itself on a metal-4 bus row above the columns.

| Column | Contents |
|---|---|
| S | switch S in one row and its dummy in the row below, each an NMOS and a PMOS device side by side, drawn alike |
| P | the two tails of 24 fingers each, the cascode diode in a row of its own, and above them the input pair with the cascodes beside it, with the cascode gate's decoupling capacitor over the tails and the diode on metal 3 and 4 |
| R | the two loads side by side, the degeneration resistor next to them, and the two pole capacitors over them on metal 3 and 4 |
| L | the latch, mirrored device by device about its axis, with each input device folded into two fingers around its drain |
| T | the memory NMOS switches, the trim tails and the trim pair |
| M | the memory PMOS switches |

The input pair is one diffusion of ten fingers in the order D A A B B B B A A D. The trim pair is a 2 x 2 common centroid of four units with a dummy at either end of each unit, and the trim tails are interleaved A B B A A B B A. A dummy's gate is tied to its own diffusion, so all its terminals are one net and LVS drops it. Every device keeps the generator's guard ring (substrate taps around NMOS devices and resistors, n-well taps around PMOS devices), strapped to vss or vdd. vss is the only net on the substrate taps.

hold, vmid, injf and injc have the channel between T and M to themselves. The share, reset and preset gates leave the switches on their other sides, so no control line runs beside the hold or injection trunks, and the memory switches are pushed against that channel to keep injf short. In the latch each half runs its contacts to the channel on its own side, the trunks on the two sides are ordered as mirror images, and s is joined by a short metal-3 jumper on the axis. clkl runs between the vdd and vss trunks, away from op and on, and op and on get extra room on their trunks and bus rows. Every port is labelled on metal in the top cell, on its bus row or at the top of its trunk.

The cascode diode (xcr, 0.42/1.7) stands just below the input pair, in the pair's column and on the same substrate, pushed against the channel where the tail and vcas trunks run. Its 0.5 pF capacitor (xcvc) is mirrored so that its top plate faces the vcas trunk and its bottom plate the vss trunk on the column's other side. It lies below the pair row, over the tails and the diode, because over the pair and the cascodes its vss plate added 0.6 to 0.8 fF to each of gp, gn, op and on (Magic's extraction of the two placements). Each capacitor's metal-4 bar leaves its plate near the straps already on its trunk, so the vcas trunk grows only to the capacitor's top edge.

The inner nets that the benches probe (op, on, and xpre_tail, xpre_dn, xpre_dp, xpre_gp, xpre_gn, xtrim_ta and xtrim_tb) are labelled in the top cell as well. When the layout matches, the extracted netlist takes every name from the schematic, and the labels only matter when it does not (under a layout fault).

### Results

Figures come from `signoff run signoff/core.toml` and from `signoff sim` on the extracted core (capacitance only). The other blocks are schematic in every run. The rows marked "earlier drawing" were run before the cascode diode and its capacitor were added and the latch pair was folded, and have not been repeated since.

| Item | Result |
|---|---|
| Cell | 102 x 47 um (4709 um2 as signoff measures it) |
| DRC, kit KLayout deck and Magic | no violation |
| LVS | match |
| Wiring capacitance, all nets | 471 fF, of which 30 fF lies between vcas and vss around the vcas capacitor |
| Latch decision from clkl at 1 mV, 2 kOhm on inp and 10 Ohm on inn (limit 1.1 ns) | 0.28 ns at tt, 0.52 ns at slow, 0.24 ns at fast |
| Decision time at 1 mV, slow (limit 1.5 ns) | 1.08 ns at od = +1 mV, 0.96 ns at od = -1 mV |
| Trim at tt, vos = +20 mV | residual +0.012 mV, no wrong decision in 57 |
| Planted fault, capacitor plates shorted | caught by LVS |
| Fine step at fast (limit 0.2 mV), earlier drawing | 0.132 mV (0.091 mV on the schematic) |
| Trim, vos = +-20 mV, at slow, fast, sf and fs (-20 only), earlier drawing | residual within +-0.093 mV, no wrong decision in 57 at any of them |
| Drift at fast, vos = +20 mV (limit 0.3 mV), earlier drawing | -0.061 mV |

The core row's limit is the specification's 1.5 ns decision time less the 0.2 ns that the clock buffer and the SR latch are each budgeted. The whole path takes 0.83 ns at slow on the schematic (0.73 ns at od = -1 mV), so the drawn core adds about 0.24 ns, mostly through the latch outputs (14 and 15 fF of wiring) and clkl (23 fF). op and on carry 38 and 40 fF of wiring, and gp and gn 19 fF each. The fine step grows because injf carries 2.5 fF of wiring, which adds to the 5.1 fF that the range bench finds on the schematic. The fine-step figure comes from a copy of the range bench, not kept in the project, whose probes name the trim tails by their flat extracted names.

### Failures met while drawing

#### Partial overlaps between guard rings
Rows of unequal width stacked ring on ring gave 46 errors where tap contacts of two subcells partly overlapped, and mcon spacing errors at the ring corners. Rows now stand 0.5 um apart, devices in a row share a ring side only when they are equally tall and on one supply, and every group of shared rings has its own rail strap. An NMOS and a PMOS device in one row stand 1.2 um apart.

#### Vias wider than the stripes
Magic reported 1434 errors of metal-1 overlap of via1, because a via (0.26 um) is wider than a generator stripe (0.23 um) and the stripe did not cover the via's corners. The stripe is now widened to the via's width over 0.32 um around each via. Unused gate contacts were under the metal-1 minimum area, so every gate contact is widened whether a strap uses it or not.

#### Straps of one net a little apart
Two vss straps entering a channel from both sides ended 0.12 um apart and broke metal-2 spacing. The strap placer now lets straps of one net overlap, or keeps them a full pitch apart as it does for different nets.

#### Dummies kept by LVS
With their gates on vss and both diffusions on the tail net, the dummies of the input and trim pairs were counted as three extra lvt devices. Their gates are now tied to their outer diffusion.

#### Wire loads in the schematic
LVS refused `roltrim_core.spice` while it held the estimated wire-load capacitors, which are ideal elements with nothing to match in the layout. They were removed, since every bench now simulates the extracted core.

#### Latch offset from the wiring
The first drawing sent every latch net to a channel by name, so the two halves saw different wiring. clkl coupled 1.76 fF into outa but 0.62 fF into outb, and the latch turned +1 mV at the input the wrong way at every corner. We mirrored the latch, and then -1 mV went the wrong way instead, because clkl's trunk sat next to op in one channel (3.95 fF against 2.46 fF to on). clkl now runs between the supply trunks, and op and on are kept apart, which also cut their mutual coupling from 14.8 to 3.5 fF. Every decision at +-1 mV is right at tt, slow and fast. What remains is an offset of 0.1 to 0.3 mV input-referred at tt with 1 kOhm on both inputs (core bench swept in od), which the trim loop removes like any other offset.

#### Latch timed from the wrong event
The first version of the core bench timed the first latch output to cross half the supply and read 0.09 ns, because both outputs fall together at the start of the evaluation. The bench now times the outputs' split to half the supply.

#### No room for two straps on a 0.42 um switch
The fine share gates are 0.42 um wide, too narrow for the hold and injf straps to run to the same channel one above the other. The hold stripe is lengthened 0.5 um above the diffusion, where the generator leaves out the top gate contact, and its strap runs there.

#### Wrong decisions after the calibration slot
A trim run at tt (vos = +20 mV) on an earlier drawing trimmed to -0.044 mV but got 4 of 57 decisions wrong, each the first decision after S returns to inp. S's return kicks gp against gn by 7 mV on the schematic and 9 to 11 mV on the drawing, and op against on by about 25 mV. With the drawing's extra capacitance on op, on, gp and gn the preamp had not recovered 2 ns later. Removing the wiring capacitance of those four nets alone from the extracted netlist brought the decision back. The fix in the drawing was to put S and its dummy in rows of their own with their straps clear of the gate contact rows, to raise the preamp and the switches to the bus, to turn the loads so that op and on leave at the top, and to give op and on extra room. That cut op and on from 43 and 47 fF to 35 and 37 fF and gp and gn from 24 and 20 fF to 19 and 18 fF, and the final drawing makes no wrong decision in the same run. The margin is thin on the schematic too (see the open points).

#### Magic exits 0 when the script fails
A Tcl error leaves Magic at its prompt, and it exits 0 at the end of input. The script deletes the old GDS first, and `make layout` fails when no new one appears.

#### The latch pair as one tall finger
When the latch input devices grew from 12 to 20 um, the script drew each as one finger 20 um tall, and the latch column lifted the cell from 47 to 52 um. Each device is now two fingers of 10 um with its drain (x or y) in the middle and s on the outer stripes, which brought the cell back to 47 um and halves the drain area on x and y.

#### No room for the cascode diode's rail strap
The cascode diode was first placed at the end of the pair row. A 0.42 um device has a short guard ring, and its vss strap had to cross the pair at the height of the pair's gn contact row, so the strap placer found no room. The diode now has a row of its own below the pair.

#### The vcas bar across a pole capacitor's bar
The first vcas capacitor took its metal-4 bar at the middle of the plate, which was the height of a pole capacitor's bar in the same channel, and LVS found vcas shorted to op and on. The bar placer now keeps every capacitor bar clear of the bars already drawn (a swapped pair of coordinates in its first version also left the new plates open, which LVS reported as unmatched plates).

#### Labels with a slash
Labels named like the schematic's flat names (xpre/tail) were refused by Magic ("illegal character"), which writes a warning and goes on. The labels use the form of the extracted netlist instead (xpre_tail).

#### The planted fault stopped the build
The planted fault used to read each capacitor's bottom-plate net from the top plate's node. With the vcas capacitor, whose net has a trunk in one channel only, that slip stops the script before any GDS is written, so LVS never sees it. The fault now runs the bottom plate's bar to the top plate's trunk (a line copied from the top plate's wiring), which builds and shorts every capacitor, and LVS catches it.

### Open points

- (Closed by "First decision after a slot with unequal sources" below, where cal now also flags this decision.) The first decision after S returns to inp has little margin even on the schematic. A bench that ties vcal to inn and alternates the input by 1 mV (a copy of the core bench with a calibration slot, not kept in the project) reads op - on at that sampling edge as -0.33 mV at tt, -0.72 mV at slow and -1.35 mV at fast, where -6 to -7 mV is the settled value. On the drawing before the cascode diode was added it read +4.0, +3.1 and +1.6 mV, and it was not repeated on the present one. The trim bench, whose vcal has its own 1 kOhm source, makes no wrong decision at any corner that was run (table above), but the case needs more time between S's return and the next evaluation, or a dummy whose far side sees the same source as S, before it can be called safe.
- (Closed: CI on 642d210 ran every one of them on the drawn core.) The trim runs with unequal source impedances, the warm reset, the mismatch seeds and the power run were not repeated on the drawn core, nor were trim at tt with vos = -20 mV and fs with vos = +20 mV. On the present drawing only trim at tt with vos = +20 mV was run.

## Range and slot benches on the drawn core

The range and slot benches place the analog blocks at the deck's top level, so they run on the extracted core like every other bench. The table gives `signoff sim` figures on the present drawing, with the schematic figure in parentheses. The other blocks are schematic in both.

| Corner | Range up (mV) | Range down (mV) | Fine step (mV) | Slot error (mV) |
|---|---|---|---|---|
| slow | 40.14 (39.83) | 45.57 (45.87) | 0.098 (0.075) | -0.00026 (-0.00006) |
| fs | 53.14 (53.08) | 47.17 (47.41) | 0.111 (0.081) | not run |
| sf | 60.04 (59.92) | 43.79 (44.34) | 0.100 (0.070) | -0.00021 (-0.00004) |
| fast | 63.00 (62.99) | 46.42 (47.07) | 0.137 (0.093) | not run |

The fine step grows by 30 to 48% because the range bench finds 2.5 fF more on injf (7.6 fF against 5.1 fF at fast), while the hold grows by only 0.2%. The preamp margins at the ends of the range stay within 5 mV of the schematic's, with the pair's drain-source voltage at least 0.194 V (fs) and the cascode's at least 0.226 V (sf). In the slot bench the gates settle with a time constant of 0.20 ns at slow (0.17 ns on the schematic), and the preamp's own error at the calibration edge rises from 0.030 to 0.070 mV at slow.

### Core probes lost inside the analog top
The range and slot benches used to instantiate roltrim_analog and probe the core through it (`v(xdut.xcore.xpre.gp)`). signoff maps a probe of an inner net onto its flat extracted name (`xpre/gp` becomes `xpre_gp`) only for a core placed at the deck's top level, so on the drawn core both benches stopped with "no such vector". They now place the five blocks themselves, wired as in the analog top with vss on ground, and probe `v(xcore.xpre.gp)`, which reaches `xcore.xpre_gp` on the extracted core. The decision bench probes only op and on, which keep their names in the flat netlist, and still uses roltrim_analog. When the analog top gains a pin, the instance lines of the range and slot benches must follow it.

### Extracted core that does not match its schematic
When the preamp schematic gained the cascode gate diode (xcr) and its decoupling capacitor (xcvc) ahead of the drawing, `signoff sim` still simulated the extracted core, but its nets were named by their layout coordinates (`net_64_675_0_785`). No probe then reaches a net, the range bench stops at the operating point with a singular matrix at `xcore.op`, and the slot bench stops with "no such vector". `signoff extract signoff/core.toml roltrim_core` shows the mismatch in two seconds, so we run it before any extracted bench after a schematic change.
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
The deck's checks of the preset length and of ready read measures taken by `.meas` lines, which are not vectors inside the control block, so ngspice stopped with "RHS invalid". The checks now use `meas` commands in the control block, and the deck stops with an error when the preset ends away from the 448 clocks that it assumes or when ready comes too late for the background window. The background window now follows ready (see "Trim run over its CPU budget"), so the second check became one that ready rises at all within the longest search.

## Power run over its time budget
After the charging branch and the preset counter were added, the power run took 14.6 CPU minutes at tt against a budget of 12, on a machine shared with other runs (10.6 minutes before, at a lighter load). That run already used a controller synthesised with a preset of 8 clocks (charging for 4), which the power bench may do because the count only delays the background that it measures. ready rose 94 clocks after the clock started and the 16-clock window ends 32 clocks after ready, so the run now ends at clock 144 instead of 180. Two runs then took 10.3 and 9.3 CPU minutes, both at 0.825 mW.

## First decision after a slot with unequal sources
With vcal on the inn pin, 2 kOhm on one input and 10 Ohm on the other, the first input decision after a background slot could go the wrong way at 1 mV. A trim run at tt with 2 kOhm on inp made 4 wrong decisions in the 57 of its background window, each the first after a slot. The other order made none there, but only because the background pattern gives that decision the same sign after every slot, so the short bench below reads both signs.

S returns to inp at the falling edge 2 ns before that decision, and selb used to rise one inverter delay before sel fell. For about 0.25 ns the devices that had turned off had dumped their channel charge and those turning on had not yet taken theirs, so both gates rose by about 130 mV. The gate on the 2 kOhm side lost part of that through its source, and when sel fell it ended 25 to 50 mV low, still 1 to 2 mV off when the next evaluation began. There is a second, steady part. Every return of S moves charge from the inp pin to vcal, because its PMOS devices (20/0.35) carry about twice the overlap and four times the channel charge of its NMOS devices (10/0.15), and the extracted wiring couples selb more strongly to inn and vcal than sel.

In roltrim_drive sel now comes through two inverters and selb through a transmission gate and one inverter, so both edges start from sel_cal together. The final stages pull down harder than up, so the edges cross low and the PMOS devices of S make before they break. The NMOS devices of S and its dummy went from 10 to 15 um, which cancels most of the steady part. The layout is unchanged in outline (102 x 47 um).

We read the error with a short bench on the analog top (not kept in the project). vcal is tied to inn, the input is 1 mV, and S goes to vcal at the falling edge 1.5 clocks before a calibration evaluation and back after it. op - on at the next rising edge is compared with a run whose S stays on inp. The table gives that difference in mV at the preamp output (the settled output for 1 mV is 6 to 9 mV), on the extracted core with the other blocks schematic.

| Corner | 2 kOhm on inn, -1 mV | 2 kOhm on inp, +1 mV | 1 kOhm on both, -1 mV |
|---|---|---|---|
| tt, before | +53.4 | -78.6 | not run |
| tt | -0.3 | +5.2 | +4.1 |
| slow | +1.6 | +13.5 | not run |
| fast | -1.2 | -6.7 | +1.3 |
| sf | -2.7 | +4.3 | not run |
| fs | +0.9 | -3.0 | not run |

With 2 kOhm on inn the error now stays under 3 mV at the output, against 6.5 to 9 mV for 1 mV of input. With 2 kOhm on inp it still spans -6.7 to +13.5 mV over the corners, because what is left is the difference between two large transients (the gates dip together by 30 to 40 mV while S turns over, and only the 10 Ohm side follows quickly). The trim runs with tie = 1 and vos = 0 make no wrong decision at any corner with 2 kOhm on inn, nor at tt, slow, sf and fs with 2 kOhm on inp, but 4 of 57 at fast with 2 kOhm on inp. Their residuals lie between -0.047 and +0.067 mV. The background pattern gives the first decision after a slot +1 mV in every run, so the trim runs do not see the slow corner's error, which has the other sign. The drivers and S's sizes alone have not closed this, so cal now stays high for one more clock and flags the first decision after a slot as well. The cost is one input decision in sixteen (13 of 16 compare inp with inn instead of 14). A trim run at fast with 2 kOhm on inp and vcal on inn (`signoff sim`, extracted core) then counted 0 wrong decisions in 53, with a residual of +0.001 mV.

## Crossings run across two merges
The first complete run of `make crossings` (60 results, all met) started on commit 9d058ab, before the drive change for S and the extended cal flag were merged. Its noise, range, slot, decision and drift runs finished on that tree. Its trim runs go through the four crossings one after another, and the later ones loaded the netlists and the controller after the merges, so its record named the commit at which the run started, not every netlist it used. A rerun on the final tree was started and stopped to free the cores for CI, so no crossing figure came from one tree alone.

`make crossings` was then run again on commit a1a2b87 alone on the machine, with the trim bench's 25 ps step, and doc/crossings.md now comes from that run: 60 results, all met, every netlist from that tree. It took 34 minutes of wall time, most of it the two trim commands, whose four crossings run one after another.

## Planted circuit fault that stopped its bench
The first planted circuit slip left out the first inverter of the latch clock buffer, so the latch evaluated while clk was low. The decision bench then read 3.01 ns at od = +1 mV at slow, but at od = -1 mV all four decisions at 1 mV went the wrong way, and the bench stops with an error when a decision is wrong, because a decision time has no meaning there. signoff counts a stopped bench as an error of the fault's run, not as a catch, so CI on b073dba failed on faults. The planted slip is now the output inverter's PMOS drawn 1.5 um long instead of 0.15 um (tests/faults/out_buffer_pmos_long.patch). `signoff sim signoff/roltrim.toml decision --corner slow` on a patched copy read 1.97 ns at od = +1 mV (rising out) and 1.20 ns at od = -1 mV, with every decision right, so the row fails with a value. Two slips tried before on the clock buffer (its stages at the inverter's default sizes) left 1.47 ns, within the limit.

## Wrong decision at fast from the trim bench's time step
The function row counted 1 wrong decision in 53 at fast with vos = -20 mV on the extracted core: the first input decision of the background window, +1 mV decided low. The same deck run without a start-up file made no error, and with signoff's (which sets one thread and ngbehavior=hsa) it made one, so the decision sat on the comparator's trip point. A dump of that run showed why. With vin at 0 before the window the latch tripped at op - on = -6.16 mV at the clock edge, and the loop had trimmed to that point, but in the window it tripped near -1.45 mV, where the +1 mV input put op - on. Every node of the preamp and latch was the same at the failing decision and at the next +1 mV decision, which went right.

A short bench with the core, the bias, the capacitors, the drivers and the SR latch placed at the deck's top (not kept in the project) held the hold at 0.692 V through 1 MOhm, put -20 mV plus a step on inp, and stepped the input to find where the latch tripped. With the time step held to 2, 5, 20 or 30 ps a steady input tripped it near op - on = -1.9 mV, and with a 10 ps step an input alternating by +-1 mV about that point was decided right every time. With 35 ps it tripped between -4.3 and -3.2 mV, and with 50 ps near -5 mV. The latch regenerates with a time constant of a few tens of picoseconds at fast, and the trim bench let the solver take 50 ps steps (its print step), so the trip point it simulated depended on the steps taken through each evaluation, and the loop trimmed to a point that did not hold for the pattern. The circuit itself was not the cause.

The trim bench now holds the step to 25 ps. A run at fast with vos = -20 mV then made no wrong decision in 53 (residual +0.093 mV), and a run at tt with vos = +20 mV gave a residual of +0.023 mV where the 50 ps step gave -0.125 mV, the worst residual of the last CI run. The cost was 369 CPU seconds for that tt run against 256 s before, both over the 3 CPU minutes that the trim runs are meant to stay under, which the next change brought back under. The decision, core and slot benches already hold their step to 10 ps. The power bench holds its step to 0.5 ns; its figure is the supply current, and its count of wrong decisions is printed but not a row. CI on 642d210 then counted no wrong decision in any of its 36 trim runs (53 decisions counted in each, 222 in the two with a steady input), and the worst residual of the +-20 mV rows fell from -0.125 mV (tt) to -0.101 mV (slow).

## cal left high after the search
The logic bench's first run counted 62 failures on the RTL and the same 62 on the synthesised netlist, all of one kind. At the end of the start-up search the two gated clocks stopped on the second rising edge after ready, but cal follows sel_cal two falling edges late, so the last gated edge still saw on_vcal high and cal stayed high until the next slot's window opened the gate again. Up to 9 input decisions after each start-up were then flagged as calibration decisions. The trim bench could not see this, because it counts wrong decisions and not flags. A third delay stage (r3) now keeps both gates open one more edge, and the bench counts no failure on either design. The planted slip (the fine phase without its bound of 48 steps) gives 18 failures.

## Model step law with a fixed injection term
The model's first step law took a from the capacitances at the operating point and one injection term e for each direction, from a share with no gap: the hold held by a source at vdd for an up step and at 0 V for a down step. On the transistors (model bench, extracted core) the fine up steps came out 4 to 11% above a(Vr - Vh) at tt and the down steps from 6% below to 6% above, so the worst error of that model was 13.3% at tt and 13.6% at fast and sf, close to the specification's 15%. Taking the steps apart at three hold voltages showed a charge common to both directions that falls linearly with the hold voltage (from +54 uV at 0.37 V to -4 uV at 1.34 V at tt), which is what the share gates' channels leave, plus about 5% more injection capacitance than the probe sees with every switch off. The two zero-gap shares measure that charge at the two rails, so the model now runs e linearly between them. The worst error over the 44 fine steps of the pattern is then 6.2 to 8.1% at the five corners (`signoff sim signoff/roltrim.toml model`, every corner). The fixed-e figure is still printed, as fine_step_error_fixed_e_pct.

## Hold sweeps that did not converge
The model bench's hold deck first swept the held hold with the balance servo closed (an integrator with a 1 TOhm shunt) and gmin at 1e-15, so that the hold current would not carry gmin's picoamperes. At slow its operating point never converged (the run was stopped after 11 minutes), and at fs one point of the sweep came back with the hold at 0 V while its source stood at 1.32 V. The servo's shunt is now 1 GOhm, the trim is swept with gmin at its default, and the hold current is swept a second time with the servo's loop opened and gmin at 1e-15. The bench checks every point's hold against its source and stops on a mismatch.

## Mismatch copies of the extracted core
The model's untrimmed offset spread first came from one deck holding 40 copies of the extracted core with mismatch on. Reading that deck took far longer than its size suggests (one copy 1.1 s, five 7 s, ten 27 s, with or without mismatch), so each of the 30 samples now has a deck of its own with its own seed. The first version of the offset also added the preamp's offset to that of the latch pair, which already sees the preamp's outputs, so it counted the preamp twice. The unit test with a known preamp offset caught the factor of 2 before any figure was used. The spread is now 2.3 mV (one sigma) at every corner.

## Controller outputs later than the co-simulation
The routed controller brought its outputs out 1.4 to 2.3 ns after their clock edges at slow (ss_100C_1v60, 5% derate), while every trim run had co-simulated it with all outputs 0.3 ns after the edge. The flow asked for 1.5 ns and its slow setup slack was -0.75 ns, but the real fault was that the benches had not simulated the controller that the flow builds.

The controls of a step move together, so a common delay keeps their order. A share delayed 2.7 ns still ends 1.3 ns before the next evaluation that the search counts, and S reaches vcal during the evaluation that cal discards. The co-simulation now delays sel_cal, preset, charge and the step controls by ctrl_delay (default 2.3 ns, the latest control at slow) and cal and ready by status_delay (0.3 ns). cal stays early because the errors count reads it 0.5 ns after the falling edge. With cal 2.5 ns late that count took the decision that S enters mid-evaluation as an input decision and skipped the first decision after S returns.

We ran the trim bench with `signoff sim` on the extracted core, 53 decisions counted in each run:

| Corner | vos | Controls | Residual | Wrong decisions |
|---|---|---|---|---|
| slow | +20 mV | 0.3 ns | -0.109 mV | 0 |
| slow | +20 mV | 2.7 ns | +0.012 mV | 0 |
| slow | -20 mV | 0.3 ns | +0.048 mV | 0 |
| slow | -20 mV | 2.7 ns | +0.040 mV | 0 |
| fast | +20 mV | 0.8 ns | -0.019 mV | 0 |
| fast | -20 mV | 0.8 ns | +0.097 mV | 0 |
| fast, 2 kOhm on inp, vcal on inn | 0 | 2.3 ns | -0.013 mV | 0 |
| fast, 2 kOhm on inn, vcal on inn | 0 | 2.3 ns | +0.036 mV | 0 |

The flow now holds each control to 2.5 ns from its edge at the clk pin, the 2.7 ns simulated less 0.2 ns for the skew between the two clk pins. cal and ready keep 0.5 ns before the next edge for the user's logic. cal then missed by 0.05 ns behind its clock gate, which drives nine flops without a tree, so the flow sizes that gate up to dlclkp_4 after the clock tree. The slow setup slack is now +0.047 ns and the other flow rows still pass. The slot bench now moves S 2.3 ns after the falling edge too, and its error at the calibration edge rose from -0.00027 to +0.0032 mV at slow (+0.0007 mV at sf), against the 0.05 mV of its row. The flow's own requirement only caps each control's delay. That the phases of a step stay apart rests on the spread measured in the routed controller (0.85 ns at slow, 0.28 ns at fast), which the flow does not check.

## Trim run over its CPU budget
A trim run took 362 CPU seconds at tt with the 25 ps step, twice the 3 minutes that the plan allows. Most of it went where no decision counts: 464 clocks of reset and preset, a fixed wait of 256 clocks that only had to cover the longest start-up search, and two trackers of 150 clocks.

The control block now starts the run with `nostepsizelimit` set and no tmax on the .tran line. It stops 16 clocks before the preset opens, unsets it and resumes, and ngspice recomputes the step bound from tstep (25 ps) when a run resumes. At tt the search, the ready edge and both trip points matched a run held to 25 ps throughout to the last printed digit. When we let the search take free steps as well, the residual went to -0.43 mV, so the bound stays wherever a decision counts.

The control block also pauses when ready rises. It opens the window on the first edge at least 16 clocks later that lies 9 clocks after a calibration decision, the phase that the fixed wait gave, and the window keeps its 53 input decisions. The trackers run 48 clocks from a step near 8 mV that shrinks by 18% a clock. The deck prints their final swing and stops if a tracker ends beyond its reach or has not settled. KLU and a save list take the rest (KLU alone: 200 to 161 s at tt, same figures). The deck also sets xtrtol to 7, ngspice's usual truncation-error tolerance, which the XSPICE bridges of the co-simulation otherwise force down to 1. The step stays bounded by 25 ps wherever a decision counts, and that setting was in every run of the table below, which does not separate its effect from the other changes.

| Case (signoff sim, extracted core, controls at 0.3 ns) | CPU before | CPU after | Residual before | Residual after | Wrong decisions |
|---|---|---|---|---|---|
| tt, vos = +20 mV | 362 s | 161 s | +0.023 mV | -0.037 mV | 0 of 53 |
| slow, vos = -20 mV | 390 s | 173 s | +0.048 mV | -0.061 mV | 0 of 53 |
| fast, vos = -20 mV | 407 s | 163 s | +0.093 mV | -0.016 mV | 0 of 53 |
| fast, vos = +20 mV | 407 s | 165 s | +0.091 mV | -0.066 mV | 0 of 53 |

The residuals moved by up to one dither of the background loop. Its calibration decisions follow a 0, 1, 1 cycle, because up and down fine steps differ, and the hold now falls elsewhere in that cycle. The untrimmed offsets moved by 7 to 11 uV. That is within what the trip point itself repeats to: six trackers run one after another on one held trim at tt read from -18.4 to -37.2 uV with the hold steady to 1 uV, with either schedule. So the residual is good to about +-10 uV at tt, not to the 1 uV of the tracker's last step. A warm run at fast now takes 324 s and a steady run at slow 244 s. These runs co-simulated the controller with its outputs 0.3 ns after the edge; the merged bench uses the later controls of "Controller outputs later than the co-simulation".

## Steady-input residual with late controls
With the controls co-simulated 2.3 ns after their edges, the CI run on fdb3956 read +0.460 mV for the residual after 17 slots with 50 mV steady on inp at slow, against +0.104 mV on 642d210 with the controls at 0.3 ns. The row's limit is 0.5 mV, so it is met with little margin. A trim run at slow with the same input and ctrl_delay = 1.6 ns (`signoff sim ... trim --corner slow --at steady=0.05 --at vos=0.02 --at ctrl_delay=1.6n`) read +0.339 mV, so the residual grows steadily with the delay rather than at one threshold. The fast corner, at the same 2.3 ns, read +0.111 mV, and the slot bench's error at the calibration edge stays at 0.003 mV with S as late. The most likely cause, not yet shown by a waveform, is that the share of the step after each calibration decision now reaches into the next evaluation by about the delay, and with a steady input every such evaluation kicks the preamp outputs and the trim pair's drains the same way. Ending the share before the next rising edge at the analog pins would need the controls timed from the latch clock in the drivers, or a faster controller at the slow library; neither has been tried. The routed controller's delays come from the flow's ss library at 100 C, while the analog slow corner is at 0 C.

## Controls registered again in the drivers
The cause named above was right. With every switch control registered again in the drivers at the falling edge after it leaves the controller, and each share gated by clock low, the same trim run at slow with 50 mV steady on inp below the calibration level (vos = +20 mV, 17 slots) read -0.164 mV on the extracted core, against -1.104 mV with the controls co-simulated 2.3 ns late and no registers. The controller now brings every control out one clock ahead of its use, and the timing that the switches see is set by the drivers' clock alone. Trim runs with `signoff sim` on the merged sources (extracted core, the other cells schematic, controls co-simulated 2.3 ns late, 17 slots with inp steady, vos = +20 mV), each residual read at both levels of the limit cycle:

| Corner | Steady input | Before (no registers) | Residual, level a | Residual, level b | Wrong decisions |
|---|---|---|---|---|---|
| slow | +50 mV | +0.460 mV | +0.019 mV | -0.092 mV | 0 |
| slow | -50 mV | -1.104 mV | -0.099 mV | -0.078 mV | 0 |
| sf | +50 mV | +0.639 mV | +0.099 mV | +0.021 mV | 0 |
| sf | -50 mV | -0.639 mV | -0.052 mV | +0.030 mV | 0 |
| fast | +50 mV | +0.111 mV | +0.046 mV | -0.052 mV | 0 |
| fast | -50 mV | -0.272 mV | -0.150 mV | -0.037 mV | 0 |

The short bench with the loop held (steady.sp) moved the calibration trip point by at most -0.050 mV at slow, -0.045 mV at sf and -0.033 mV at fast for inp steady at +-50 and +-100 mV. The registers are a leaf of their own, roltrim_retime, placed between the controller's pins and roltrim_drive in the analog top. The range and model benches drive roltrim_drive directly with the clock held, to characterise the memory, and registers inside roltrim_drive would have taken those switches away from them. The pipeline is written down once, in the datasheet's Timing section. The rows that cover it are listed in the design review (T1, T8, T9).

## Start-up launch one clock early from the mirrors
We first built the start-up launch condition from the mirrors of the drivers' registers alone. A mirror sees a launch one falling edge after the controller makes it, so at the edge after a launch the mirrors still showed both capacitors parked and a second step launched, 2,568 failures in the logic bench. The condition now also takes the controller's own park levels, which cover the edges from the launch until park rises, while the mirrors cover the one edge after that.

## Slow setup from the step-count decodes
The first retimed controller missed setup at the slow library by 0.357 ns, on the path from the step counter on the start-up clock gate through the coarse and first-step decodes to the fine sequencer on the background gate. The decodes are now flops, set one edge after the count moves, which the five-clock step leaves room for.

## Share still on when clkl rose
With the two-stage clkl buffer, clkl rose 135 ps after clk at slow. The fine share gates fell 9 to 17 ps after it, and the coarse 8/0.5 gates, driven by minimum inverters on about 40 fF, 160 to 210 ps after it. The clkl buffer now has six stages, the coarse share drivers are wider and the share gate's clock pull-down is 2 um. Both share gates of both capacitors are off at least 186 ps before clkl rises at slow and 95 ps at fast (drive bench). The decision time at slow rose from 1.08 to 1.27 ns, against 1.5 ns.

## Fine share too short
The gated share first opened 535 ps after the falling edge at slow, which left 1.6 ns of share. The input that switches last sat at the supply end of the gate's PMOS stack. It now sits next to the output, the stack is 3 um wide and the local clock 3/6, and the share opens after 416 ps and lasts 1.73 ns at slow.

## Registers' state at the operating point
Benches that start from an operating point found every register low, because a flip-flop that holds with the clock stopped has more than one operating point. In the decision bench the preset was therefore open, the hold sat at 0.81 V against vmid at 1.08 V, the trip point came out at -27 mV and 4 of 8 decisions went the wrong way. The drift bench's hold started at 1.13 V with vmid pulled along, so the trip point that its coarse trim should bring to 20 mV read 40 mV before a single step. The hold can't recover through the preset switch in the first clocks, because 12 pF behind it takes about 1 us and pulls vmid with it. Nodesets alone were dropped by ngspice's gmin stepping. The decision, core and slot benches now set the registers' nodes by nodesets with gmin and source stepping turned off, and the drift and steady benches hold them by .ic while the operating point is found, which also works when Newton's method needs stepping. Both start the registers in the state that the controls load at the first falling edge. The trim and power benches start from power-up and need neither.

## Coarse share gate sized for a smaller capacitor
The coarse share gate was sized for a 64 fF capacitor, but the drawn coarse capacitor is 126 to 145 fF with its wiring. At slow, with the hold near 0.9 V where both devices of the gate are weakest, 5% of a down step was still unshared at the end of the share. At 18 um it settles to 0.7% in 2 ns, and the range above zero at slow grew by 1.5 mV. The pair leaks 160 pA at fast against 71 pA before, and the drift bench at fast went from -0.064 to -0.120 mV (limit 0.3 mV). The core grew from 47 to 52 um in height. The wider gate also loaded its drivers, and the drive bench's share gap at fast fell from 95 to 51 ps against the row's 50 ps. The coarse share drivers are now twice as wide (the shcb pull-up 10 um, the shc pull-down 6 um) and the share gate's clock pull-down in the registers 3 um, which gives 98 ps at fast.

## Hold stack terminals
Both hold capacitors had hold on the shared metal-4 electrode, which the kit's stack cannot draw. The kit's generators put the first terminal of cap_mim_m3_1 on metal 4 and its second on metal 3, and the first of cap_mim_m3_2 on metal 5 and its second on metal 4. The first capacitor's terminals are now swapped, so metal 4 is vss and hold is on metal 3 and metal 5. No figure moved.

## Decks that did not stop on their own errors
Known-answer tests of the decks' control blocks found four holes. The power bench echoed an error about ready without stopping, and a sum with one term lost or of the wrong sign could still pass. The drift bench printed a leakage of 0 pA when the hold capacitance was not read, and carried on through missing marker windows and a gain step that never reached the preamp. The trim bench paused when ready reached vdd/2, the level that it then measured ready's rise at, so the measure found no crossing inside the data (the old runs passed only because the pause came a solver step late). Each now stops with an error, the power row has a floor at the bias's own 0.054 mW, and the trim bench pauses at three quarters of vdd.

## Metastable capture by the decision register
The decision register takes the SR latch at the rising edge that starts the next evaluation, 4 ns after the evaluation began, and the controller samples the register 2 ns later. At slow the latch decided in 1.08 ns at 1 mV of overdrive and about 1.37 ns at 0.1 mV before the clkl buffer grew, and about 0.19 ns later since, so the register can take an undecided latch only within microvolts of the trip point. The SR latch then holds the previous decision, or the register resolves late with many time constants to spare. Either way the decision is wrong at most by that tiny overdrive, so at most one fine step goes the wrong way and the next calibration decision steps back. In start-up a lost reversal costs one more fine step. The logic bench's comparator takes 1082 + 126 ln(1 mV/|od|) ps to decide, loses a decision not made by the falling edge, and in 31,763 decisions lost 13, 3 of which a step followed, with no residual check failing.

## Recovery from a large input
The decision benches alternate the input by the overdrive about the trip point, which is what the decision-time row asks, and no bench steps the input across it by more. In a short bench on the extracted core (not kept in the project), a 1 mV input moved 2.5 ns before the rising edge, right after an evaluation at 50 mV of the other sign, was decided wrongly in 3 of 3 cases at tt, slow, fast, sf and ss at 100 C with 2 kOhm on each input, and at slow with 10 Ohm on each input. Moved 3.5 ns before the edge, 1 of 3 was still wrong at slow, and a 10 mV input after 10 mV of the other sign was decided right at every corner. The cause is the noise-limiting pole at each preamp output, which slows the preamp's recovery from a large input ("Cascode noise above the output pole"). Smaller pole capacitors would speed the recovery but raise the noise estimate, which is 31 uV inside its limit at fast, so nothing was changed. The datasheet and README state the condition instead.

## Open after the retiming
The CI run on a clean clone of 8cf6571 (`bash .ci/run`, empty HOME, CI=true, 8 cores) ended SIGNOFF PASS for the drawn core, and its comparator's spec check (6196 s) left three rows failed or not run. Each is mended on the head of main and its case was rerun with `signoff sim`, but the whole CI has not been run again.

The trim deck's check that the loop took a step in the one slot between the second and third trackers fired at slow with 50 mV steady below the calibration level. The check asked for the two limit-cycle levels to differ by 10 uV, but an up step with the hold near the top rail at slow is only a(vdd - Vh) K, about 10 uV input-referred, as small as the trip point repeats to. The deck now shows the step by the fine share at the controller's pin, and its test covers a step too small to see. A run of that case with the new deck (`signoff sim` on a scratch configuration of that one row) read -0.150 mV with a level step of 9.6 uV.

The model bench stopped at slow on its own check, because one point of the held-hold DC sweep (source at 1.24 V) came back with the hold at 0 V, a false operating point of the kind met before ("Hold sweeps that did not converge"). It first appeared with the wider coarse share gate and the drivers' changes. The sweep point had run out of ngspice's 50 iterations for a sweep point, and with itl2 at 500 the same run at slow (`signoff sim signoff/roltrim.toml model --corner slow` on the head of main) swept every point onto its source.

The steady short bench did not run in CI, because its two rows still set the level that the bench took as a parameter before it ran all four levels in one run, and signoff refuses a row whose parameter the deck never uses. The rows now set nothing.

The trim runs with 2 kOhm on inp and 10 Ohm on inn (vcal on inn) took 32 minutes at sf and 52 at slow, where the other trim runs took 10 to 23 minutes beside them. Both met their rows (slow +0.042 mV, no wrong decision). At slow the preset phase alone took about 40 minutes. Copies of that case with 2 mV on the input through the preset, or with the step held to 25 ps through it, had not reached the end of the preset after 10 to 15 minutes either, so neither the balanced latch nor the free steps explain it, and the cause is not known. That run started 53 minutes into the spec check and set its length, so CI as a whole took 118 minutes (7,080 s) on this machine, close to the two hours that it may take and against an aim of 30 minutes. The source rows now come first among the own rows, so that these runs start earlier. The planted share-gate slip could not be judged in that run, because the model's fine-step row failed at slow without it.

The same CI run noted that the operating points of the decision and slot benches converged only by ngspice's transient fallback. Those benches steer the registers by nodesets with gmin and source stepping off, and Newton's method from the nodesets alone did not converge at every corner there. Their figures (decision 1.27 ns at slow, slot error -0.00034 mV) match the runs before the registers within what the longer clkl buffer explains, but an operating point from the fallback can leave a latch unsettled, so these two benches should hold the registers by .ic for their transients as the drift and steady benches do, and find the hold's operating point for their ac runs some other way. This was not done.
