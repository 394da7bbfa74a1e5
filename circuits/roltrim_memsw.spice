* Roltrim memory switches

.subckt roltrim_memsw vdd vss hold vmid injf injc upbf parkf shf shfb upbc parkc shc shcb pre preb

* fine capacitor reset
xruf injf upbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdf injf parkf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fine share gate
* lvt, so it conducts at mid-hold at ss, 1.62 V, 0 C; minimum area, because the channel
* charge of a 1/1 pair exceeded the 6 fF injection node and bent the step law by up to 64%
xsfn injf shf hold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfp injf shfb hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* coarse capacitor reset
* reaches vdd on 130 fF within the 2 ns reset phase at ss, 1.62 V
xruc injc upbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdc injc parkc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coarse share gate
* The nmos is standard-vt, because with an lvt one the pair would leak 1 nA from the hold at fast.
* 18 um settles the coarse node (about 170 fF at slow with the switches on it) to 0.7% in a
* 2 ns share at slow, where the gate is weakest with the hold near 0.9 V. The pair then leaks
* 160 pA from a 1 V hold at fast, against 71 pA at 8 um.
xscn injc shc hold vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xscp injc shcb hold vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* preset to vmid
* both gates reverse-biased when off, so leakage stays low
xpsn vmid pre hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsp vmid preb hold vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends roltrim_memsw
