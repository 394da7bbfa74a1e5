* Roltrim bias

.subckt roltrim_bias vdd vss ibias vbnc vcas vmid

* wide-swing reference
* ibias sets the unit of 10 uA and is itself the tails' gate line (vbn), taken above the cascode
* so the unit runs at the tails' drain voltage
xrc ibias vbnc nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr0 nref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror, 5 uA a branch
xm1 pd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 vbnc pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 vmid pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate
* long diode: about 0.12 V above a unit cascode's gate, so each tail device keeps 0.1 V across it
xcg vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input cascode gate
* 5 uA into the preamp's own diode on its tail, which sets the voltage
xp3 vcas pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vmid diode stack, referred to vss
* two lvt diodes in weak inversion give 0.99 V at tt; vmid follows the trim pair's own gate voltage over temperature
xd1 vmid vmid dmid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd2 dmid dmid vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads
cwn ibias vss 20f
cwc vbnc vss 20f
cwv vcas vss 20f
cwm vmid vss 20f

.ends roltrim_bias

* Preset charging branch
* Runs only while chg is high, during the first part of the counted preset. It is a subcircuit
* of its own so that roltrim_bias keeps its pins, and it has its own pmos gate line so that its
* switching kicks stay off pd.
.subckt roltrim_charge vdd vss ibias chg chgb vmid

* reference leg, a copy of xm1 and xp0
* switched in the drain, so the copy keeps the gate-source voltage of xm1
xcn0 cdr ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns cg chg cdr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp0 cg cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpu cg chg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 16 copies of xp2
* separate 2 um devices, because one 32 um pfet gives only 12 times the unit's current at slow
xcp1 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp3 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp4 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp5 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp6 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp7 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp8 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp9 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp10 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp11 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp12 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp13 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp14 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp15 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp16 ctop cg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of xd1 and xd2, 16 times as wide
* At the same current density ctop sits within 1 mV of vmid, so the gate below carries only the
* charging current. Fingers of the main diodes' widths keep both in the same model bin.
xcd1 ctop ctop cmid vss sky130_fd_pr__nfet_01v8_lvt w=640 l=0.5 nf=16 ad=92.8 as=92.8 pd=645 ps=645
xcd2 cmid cmid vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=16 ad=46.4 as=46.4 pd=325 ps=325

* gate to vmid
* under 1 kOhm from 0 V to vdd at slow, so vmid ramps at the full 80 uA from any start
xcsn ctop chg vmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsp ctop chgb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
cwg cg vss 10f
cwt ctop vss 20f

.ends roltrim_charge
