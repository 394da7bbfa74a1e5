* Roltrim preamp with input switch S

.subckt roltrim_preamp vdd vss inp inn vcal sel selb vbn vbnc vcas op on

* S: inp or vcal onto the positive gate
* lvt gates keep the on-resistance under 1 kOhm at 0.9 V common mode, ss, 1.62 V
xsin inp selb gp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsip inp sel gp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xscn vcal sel gp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xscp vcal selb gp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* matched dummy on inn
* the same pair switched by the same controls, so gp and gn see equal load and charge injection
xdin inn selb gn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdip inn sel gn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcn inn sel gn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcp inn selb gn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
* lvt so the tail keeps 0.25 V at 0.9 V input common mode; 20 um2 each for about 2 mV sigma
xinp dn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinn dp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode
* keeps the latch's kick on op and on off the input pair's gate-drain overlap
xcan on vcas dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcap op vcas dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascoded tail, 24 bias units (240 uA)
xtc tail vbnc tailb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
xtb tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24

* poly loads
* 4.5 kOhm, 1.41 um wide to match a generator width: gain above 6 at fast, output common mode above 0.8 V at slow with 160 uA
xrlp vdd op vss sky130_fd_pr__res_high_po_1p41 l=18.2
xrln vdd on vss sky130_fd_pr__res_high_po_1p41 l=18.2

* noise-limiting pole, near 0.4 GHz at fast with the latch load
xcop op vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon on vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

.ends roltrim_preamp
