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
