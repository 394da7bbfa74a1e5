Roltrim trim: untrimmed trip point, start-up search, background, residual
.include ../circuits/roltrim_analog.spice
.include ctrl_cosim.inc

.param vos=0.02
.param vcm=0.9
.param tclk=4n

* timeline
* The clock starts after a power-on wait with reset low, so that the preset has settled the
* hold and vmid from wherever the operating point left them. Edge k rises at t_on + k tclk.
.param t_on=1.5u
.param k_trk1=3 k_rel=156 k_bg=480 k_hold=544 k_trk2=550 k_end=700
.param t_trk1={t_on+k_trk1*tclk} t_u={t_on+(k_rel-1)*tclk} t_rel={t_on+(k_rel+0.5)*tclk}
.param t_bg={t_on+k_bg*tclk} t_hold={t_on+(k_hold+0.5)*tclk}
.param t_trk2={t_on+k_trk2*tclk} t_r={t_on+(k_end-1)*tclk}
.param tau_trk={tclk/0.0513}

* supplies and bias
vdd vdd 0 {vdd}
ib vdd ibias 10u

* clock with real edges
vclk clk 0 pulse(0 {vdd} {t_on} 50p 50p {tclk/2-50p} {tclk})

* reset and run
vrst rst_n 0 pwl(0 0 {t_rel} 0 {t_rel+100p} {vdd})
vrun run 0 pwl(0 0 {t_rel} 0 {t_rel+100p} {vdd} {t_hold} {vdd} {t_hold+100p} 0)

* inputs through 1 kOhm, vcal vos above inn
vinn inns 0 {vcm}
rinn inns inn 1k
vcal vcals inns {vos}
rcal vcals vcal 1k
vvos vosn 0 {vos}
binp inps 0 v = v(inns) + v(vosn) + v(sel1)*v(trk1) + v(sel2)*v(trk2) + v(pat)
rinp inps inp 1k

* trip-point trackers
* Each is an ideal integrator stepped once a clock against the decision, by a step that
* shrinks by 5% a clock from 2 mV, so it settles on the trip point to well under 1 uV.
vsel1 sel1 0 pwl(0 1 {t_u} 1 {t_u+10p} 0)
vsel2 sel2 0 pwl(0 0 {t_trk2-tclk} 0 {t_trk2-tclk+10p} 1)
vwin twin 0 pulse(0 1 {t_on+2.5n} 20p 20p 0.5n {tclk})
bgain1 gain1 0 v = (time > {t_trk1} && time < {t_u}) ? 2m*exp(-(time-{t_trk1})/{tau_trk}) : 0
bgain2 gain2 0 v = (time > {t_trk2} && time < {t_r}) ? 2m*exp(-(time-{t_trk2})/{tau_trk}) : 0
ctrk1 trk1 0 1p
rtrk1 trk1 0 1e12
btrk1 0 trk1 i = 2m*v(twin)*v(gain1)*(v(out) > {vdd/2} ? -1 : 1)
ctrk2 trk2 0 1p
rtrk2 trk2 0 1e12
btrk2 0 trk2 i = 2m*v(twin)*v(gain2)*(v(out) > {vdd/2} ? -1 : 1)

* background inputs
* +-1 mV about the calibration level, changed at falling edges
vpat patraw 0 pulse(-1m 1m {t_bg-tclk/2} 20p 20p {tclk-20p} {2*tclk})
bpat pat 0 v = (time > {t_bg-tclk} && time < {t_hold}) ? v(patraw) : 0
vwatch watch 0 pwl(0 0 {t_bg} 0 {t_bg+10p} 1 {t_hold} 1 {t_hold+10p} 0)

* circuit and controller
* preset charging branch not driven yet
vcharge charge 0 0

xdut vdd 0 inp inn vcal ibias clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out roltrim_analog
xctl clk rst_n run out sel_cal cal ready preset up_f park_f share_f up_c park_c share_c vdd 0 roltrim_ctrl_model

.tran 50p {t_r+10n}

.meas tran untrimmed_mv find par('1000*v(trk1)') at={t_u}
.meas tran residual_mv find par('1000*v(trk2)') at={t_r}
.meas tran ready_at trig v(rst_n) val={vdd/2} rise=1 targ v(ready) val={vdd/2} rise=1
.meas tran ready_ns param='ready_at*1e9'

.control
* XSPICE would otherwise force trtol to 1 and triple the run time
set xtrtol=7
run
let vin = v(inps)-v(inns)-v(vosn)
wrdata trim.dat v(clk) v(out) v(cal) vin v(watch)
* in batch mode the deck's own analysis would run a second time after this block
quit
.endc
.end
