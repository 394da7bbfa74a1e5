* Roltrim preamp with input switch S

.subckt roltrim_preamp vdd vss inp inn vcal sel selb vbn vbnc vcas op on

* S: inp or vcal onto the positive gate
* lvt gates keep the on-resistance under 1 kOhm at 0.9 V common mode, ss, 1.62 V.
* NMOS 15 um rather than 10, for overlap and channel charge nearer the PMOS devices'. Each
* return of S moves the difference from inp to vcal, and through 2 kOhm it was still on the
* gate at the next decision.
xsin inp selb gp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsip inp sel gp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xscn vcal sel gp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xscp vcal selb gp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* matched dummy on inn
* the same pair switched by the same controls, so gp and gn see equal load and charge injection
xdin inn selb gn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdip inn sel gn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcn inn sel gn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdcp inn selb gn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
* lvt so the tail keeps 0.25 V at 0.9 V input common mode; 20 um2 each for about 2 mV sigma
xinp dn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinn dp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode
* Keeps the latch's kick on op and on off the pair's gate-drain overlap, where unequal source
* impedances would turn it into an offset. l = 0.3 for output resistance, since at 0.15 the
* drains still moved by a tenth of the kick.
xcan on vcas dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcap op vcas dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate, referred to the tail
* The bias feeds 5 uA into vcas, and this diode sets vcas at the tail plus the pair's saturation
* voltage plus the cascode's gate-source voltage, so it follows the input common mode and the
* corner. Long and narrow for about 0.1 V of margin on both the pair and the cascode. Its
* current comes out of the tail, which leaves the pair 235 uA.
xcr vcas vcas tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode gate decoupling, 0.5 pF
* The latch's common-mode kick reaches vcas through the cascodes' overlap and the cascode
* sources follow it. With only a wire load here the cascode removed a third of the offset.
xcvc vcas vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* cascoded tail, 24 bias units (240 uA)
xtc tail vbnc tailb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
xtb tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24

* poly loads
* 4.5 kOhm, 1.41 um wide to match a generator width: gain above 6 at fast, output common mode above 0.8 V at slow with 160 uA
xrlp vdd op vss sky130_fd_pr__res_high_po_1p41 l=18.2
xrln vdd on vss sky130_fd_pr__res_high_po_1p41 l=18.2

* noise-limiting pole, near 0.37 GHz at fast with the latch load
xcop op vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon on vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

.ends roltrim_preamp
