* Roltrim clock buffer and switch drivers

.subckt roltrim_drive_inv vdd vss a y wn=0.5 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends roltrim_drive_inv

.subckt roltrim_drive vdd vss clk sel_cal preset charge up_f park_f share_f up_c park_c share_c
+ clkl sel selb pre preb chg chgb upbf parkf shf shfb upbc parkc shc shcb

* latch clock
* Six stages, so that clkl rises well after the retiming registers' share gates, which clk
* shuts directly, have turned both share switches off. The last stage drives the latch tail and
* four precharge gates, about 20 fF.
xc1 vdd vss clk clkd1 roltrim_drive_inv
xc2 vdd vss clkd1 clkd2 roltrim_drive_inv
xc3 vdd vss clkd2 clkd3 roltrim_drive_inv
xc4 vdd vss clkd3 clkd4 roltrim_drive_inv
xc5 vdd vss clkd4 clkb roltrim_drive_inv wn=1.5 wp=3
xc6 vdd vss clkb clkl roltrim_drive_inv wn=3 wp=6

* switch S, complementary
* sel and selb cross together, so the charge that S dumps and the charge that it takes reach
* the gates at the same time. sel gets two inverters and selb a transmission gate and one
* inverter, and the last stages pull down harder than up, so the edges cross low and the PMOS
* devices of S make before they break.
xs0 vdd vss sel_cal sela roltrim_drive_inv wn=1 wp=2
xsn sel_cal vdd selc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp sel_cal vss selc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 70 um of S gates on each phase
xs1 vdd vss selc selb roltrim_drive_inv wn=3 wp=4
xs2 vdd vss sela sel roltrim_drive_inv wn=3 wp=4

* preset
xp1 vdd vss preset preb roltrim_drive_inv
xp2 vdd vss preb pre roltrim_drive_inv

* preset charging branch
xg1 vdd vss charge chgb roltrim_drive_inv
xg2 vdd vss chgb chg roltrim_drive_inv

* fine capacitor
xf1 vdd vss up_f upbf roltrim_drive_inv
xf2 vdd vss park_f parkfb roltrim_drive_inv
xf3 vdd vss parkfb parkf roltrim_drive_inv
xf4 vdd vss share_f shfb roltrim_drive_inv
xf5 vdd vss shfb shf roltrim_drive_inv

* coarse capacitor
xk1 vdd vss up_c upbc roltrim_drive_inv
xk2 vdd vss park_c parkcb roltrim_drive_inv
xk3 vdd vss parkcb parkc roltrim_drive_inv
* The coarse share gates are 18/0.5 each, about 90 fF on each phase, and must be off before clkl
* rises, so the pull-up of shcb and the pull-down of shc are wide.
xk4 vdd vss share_c shcb roltrim_drive_inv wn=1 wp=10
xk5 vdd vss shcb shc roltrim_drive_inv wn=6 wp=2

* wire loads
cwk clkl vss 10f
cws sel vss 10f
cwsb selb vss 10f

.ends roltrim_drive
