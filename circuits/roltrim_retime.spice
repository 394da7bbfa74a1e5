* Roltrim retiming registers and decision register

.subckt roltrim_retime_inv vdd vss a y wn=0.5 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends roltrim_retime_inv

* static master-slave flip-flop, master open while ck is high
* m2 is the master's level inverted and s1 the slave's level inverted. Every device but the
* gates is minimum size, because each stage drives only the next one and its own feedback.
.subckt roltrim_retime_ff vdd vss d ck ckb m2 s1

* input gate
xin d ck m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xip d ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* master, held while ck is low
xmi vdd vss m1 m2 roltrim_retime_inv
xmp1 mp m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 m1 ck mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 m1 ckb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn1 mn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave gate, open while ck is low
xsn m2 ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsp m2 ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* slave, held while ck is high
xsi vdd vss s1 s2 roltrim_retime_inv
xsp1 sp s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 s1 ckb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 s1 ck sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 sn s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cwm1 m1 vss 0.5f
cwm2 m2 vss 0.5f
cws1 s1 vss 0.5f
cws2 s2 vss 0.5f

.ends roltrim_retime_ff

* share gate: out high while clk is low, the register is set and its master holds a one
* The master already holds the next level while clk is low, so when the register clears at a
* falling edge the gate stays shut, and when it sets the gate opens only once the slave has
* switched. s1 switches last, so its device sits next to the output. clk alone pulls the output
* down, so the share ends one gate after clk rises.
.subckt roltrim_retime_share vdd vss clk m2 s1 out
xp1 o1 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 o2 clk o1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 out s1 o2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 out clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 out m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn3 out s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends roltrim_retime_share

* reset gate: out high while clk is high and the register is set
* ckb rises one inverter after clk falls, before the slave can clear, so no pulse leaks out.
.subckt roltrim_retime_up vdd vss ckb s1 out
xp1 o1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out s1 o1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 out ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2 out s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends roltrim_retime_up

.subckt roltrim_retime vdd vss clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out
+ rsel rpre rchg rupf rparkf rshf rupc rparkc rshc dec

* local clock
* each phase drives two gates of about 0.5 um in each of the ten flip-flops
xck1 vdd vss clk ckb roltrim_retime_inv wn=3 wp=6
xck2 vdd vss ckb ck roltrim_retime_inv wn=3 wp=6

* S, preset and charging branch
* Outputs other than S's and dec are minimum inverters or gates, since each drives one minimum
* inverter of roltrim_drive. S's driver feeds the selb transmission gate and the 7 um of its
* last inverter as well as the sel path, so its edge must stay as sharp as a pin's.
xfsel vdd vss sel_cal ck ckb msel ssel roltrim_retime_ff
xosel vdd vss ssel rsel roltrim_retime_inv wn=2 wp=4
xfpre vdd vss preset ck ckb mpre spre roltrim_retime_ff
xopre vdd vss spre rpre roltrim_retime_inv
xfchg vdd vss charge ck ckb mchg schg roltrim_retime_ff
xochg vdd vss schg rchg roltrim_retime_inv

* fine capacitor
xfupf vdd vss up_f ck ckb mupf supf roltrim_retime_ff
xgupf vdd vss ckb supf rupf roltrim_retime_up
xfparkf vdd vss park_f ck ckb mparkf sparkf roltrim_retime_ff
xoparkf vdd vss sparkf rparkf roltrim_retime_inv
xfshf vdd vss share_f ck ckb mshf sshf roltrim_retime_ff
xgshf vdd vss clk mshf sshf rshf roltrim_retime_share

* coarse capacitor
xfupc vdd vss up_c ck ckb mupc supc roltrim_retime_ff
xgupc vdd vss ckb supc rupc roltrim_retime_up
xfparkc vdd vss park_c ck ckb mparkc sparkc roltrim_retime_ff
xoparkc vdd vss sparkc rparkc roltrim_retime_inv
xfshc vdd vss share_c ck ckb mshc sshc roltrim_retime_ff
xgshc vdd vss clk mshc sshc rshc roltrim_retime_share

* decision register, master open while clk is low so it takes out at the rising edge
* out cannot move before the latch has been clocked through the clkl buffer, which is later
* than this master closes
xfdec vdd vss out ckb ck mdec sdec roltrim_retime_ff
* dec runs to the controller's input pin
xodec vdd vss sdec dec roltrim_retime_inv wn=1 wp=2

* wire loads
cwck ck vss 10f
cwckb ckb vss 10f
cwsel rsel vss 5f
cwpre rpre vss 3f
cwchg rchg vss 3f
cwupf rupf vss 3f
cwparkf rparkf vss 3f
cwshf rshf vss 3f
cwupc rupc vss 3f
cwparkc rparkc vss 3f
cwshc rshc vss 3f
cwdec dec vss 5f

.ends roltrim_retime
