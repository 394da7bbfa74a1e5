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
