* Roltrim trim transconductor

.subckt roltrim_trimgm vss hold vmid vbn op on

* lvt pair
* drains on the preamp loads: a rising hold pulls op down and counters a 1 decision
xpa op hold ta vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb on vmid tb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* degeneration
* sets K near 0.11 at tt and keeps the step law linear over the hold range
xrdeg ta tb vss sky130_fd_pr__res_high_po_1p41 l=25.8

* two tails of 4 bias units (40 uA)
xta ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xtb tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

.ends roltrim_trimgm
