Roltrim calibration trip point with a steady input, loop held
.include ../circuits/roltrim_analog.spice

* steady is the level held on inp between slots, each sign in turn
.param steady=0.05
.param vcm=0.9 tclk=4n ctrl_delay=2.3n

* slots
* Rising edge k is at 2 ns + k tclk, and slot s calibrates on edge 16 s + 15. The tracker on
* vcal steps once a slot against the calibration decision by halving steps: block a reads the
* trip point with inp on inn, blocks p and n with inp at +steady and -steady, and block b with
* inp on inn again, so that a slow drift of the trim can be taken out by interpolation. Each
* block first lets two slots pass with no step, for the bias lines to follow the new level.
.param s_a=4 s_p=18 s_n=29 s_b=40 s_end=51 n_a=12 n_l=9
.param step_a=4m step_l=0.5m
.param t_slot=64n t_first=2n
.param t_stop={t_first+s_end*t_slot}

vdd vdd 0 {vdd}
ib vdd ibias 10u

* clock with real edges
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* slot index, and the tracker's step for that slot
bslot slot 0 v = floor((time - {t_first})/{t_slot})
bstep step 0 v = (v(slot) > {s_a-0.5} && v(slot) < {s_a+n_a-0.5}) ? {step_a}*pow(0.5, v(slot) - {s_a})
+ : (v(slot) > {s_p+1.5} && v(slot) < {s_n-0.5}) ? {step_l}*pow(0.5, v(slot) - {s_p+2})
+ : (v(slot) > {s_n+1.5} && v(slot) < {s_b-0.5}) ? {step_l}*pow(0.5, v(slot) - {s_n+2})
+ : (v(slot) > {s_b+1.5} && v(slot) < {s_end-0.5}) ? {step_l}*pow(0.5, v(slot) - {s_b+2}) : 0

* inputs, 1 kOhm each
* inp moves half a clock after the first edge of its block, 15 clocks before a calibration.
bsign sign 0 v = (time > {t_first+s_p*t_slot+2n} && time < {t_first+s_n*t_slot+2n}) ? 1
+ : (time > {t_first+s_n*t_slot+2n} && time < {t_first+s_b*t_slot+2n}) ? -1 : 0
vinn inns 0 {vcm}
rinn inns inn 1k
binp inps 0 v = v(inns) + {steady}*v(sign)
rinp inps inp 1k
bcal vcals 0 v = v(inns) + v(trk)
rcal vcals vcal 1k

* tracker
* An ideal integrator, stepped during a window 2.5 ns after each calibration edge, when out
* holds that decision.
vwin win 0 pulse(0 1 {2n+15*tclk+2.5n} 20p 20p 0.5n {t_slot})
ctrk trk 0 1p
rtrk trk 0 1e12
btrk 0 trk i = v(step)*1p/0.52n*v(win)*(v(out) > {vdd/2} ? -1 : 1)

* controls as the controller gives them in the background
* Each level leaves its falling edge ctrl_delay late and reaches the switch at the next
* falling edge. S is on vcal for the evaluation before each calibration and the calibration.
vsel sel_cal 0 pulse(0 {vdd} {4n+12*tclk+ctrl_delay} 50p 50p {2*tclk-50p} {t_slot})
vpre preset 0 pwl(0 {vdd} {4n+tclk+ctrl_delay} {vdd} {4n+tclk+ctrl_delay+50p} 0)
vupf up_f 0 0
vparkf park_f 0 {vdd}
vshf share_f 0 0
vupc up_c 0 0
vparkc park_c 0 {vdd}
vshc share_c 0 0
vcharge charge 0 0

xdut vdd 0 inp inn vcal ibias clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out dec
+ roltrim_analog

* registers at the operating point
* A flip-flop holding with the clock stopped has more than one operating point, so each is
* held, while the operating point is found, in the state that the controls above load at the
* first falling edge. The hold then starts at vmid through the preset switch, as after a
* counted preset. The flip-flops' own feedback takes over at the start of the transient, so
* 1.6 V stands for a high level at every supply.
.ic v(xdut.xret.xfsel.m1)=0
.ic v(xdut.xret.msel)=1.6
.ic v(xdut.xret.ssel)=1.6
.ic v(xdut.xret.xfsel.s2)=0
.ic v(xdut.xret.xfpre.m1)=1.6
.ic v(xdut.xret.mpre)=0
.ic v(xdut.xret.spre)=0
.ic v(xdut.xret.xfpre.s2)=1.6
.ic v(xdut.xret.xfchg.m1)=0
.ic v(xdut.xret.mchg)=1.6
.ic v(xdut.xret.schg)=1.6
.ic v(xdut.xret.xfchg.s2)=0
.ic v(xdut.xret.xfupf.m1)=0
.ic v(xdut.xret.mupf)=1.6
.ic v(xdut.xret.supf)=1.6
.ic v(xdut.xret.xfupf.s2)=0
.ic v(xdut.xret.xfparkf.m1)=1.6
.ic v(xdut.xret.mparkf)=0
.ic v(xdut.xret.sparkf)=0
.ic v(xdut.xret.xfparkf.s2)=1.6
.ic v(xdut.xret.xfshf.m1)=0
.ic v(xdut.xret.mshf)=1.6
.ic v(xdut.xret.sshf)=1.6
.ic v(xdut.xret.xfshf.s2)=0
.ic v(xdut.xret.xfupc.m1)=0
.ic v(xdut.xret.mupc)=1.6
.ic v(xdut.xret.supc)=1.6
.ic v(xdut.xret.xfupc.s2)=0
.ic v(xdut.xret.xfparkc.m1)=1.6
.ic v(xdut.xret.mparkc)=0
.ic v(xdut.xret.sparkc)=0
.ic v(xdut.xret.xfparkc.s2)=1.6
.ic v(xdut.xret.xfshc.m1)=0
.ic v(xdut.xret.mshc)=1.6
.ic v(xdut.xret.sshc)=1.6
.ic v(xdut.xret.xfshc.s2)=0
.ic v(xdut.xret.xfdec.m1)=0
.ic v(xdut.xret.mdec)=1.6
.ic v(xdut.xret.sdec)=1.6
.ic v(xdut.xret.xfdec.s2)=0

.save v(clk) v(out) v(trk) v(slot) v(sign) v(inp) v(inn) v(step)
.options klu

* The step is held to 25 ps, as in the trim bench, because the latch regenerates in a few
* tens of picoseconds at fast and longer steps move its trip point.
.tran 25p {t_stop}

* block ends for the control block
.csparam t_a={t_first+(s_a+n_a)*t_slot}
.csparam t_p={t_first+s_n*t_slot}
.csparam t_n={t_first+s_b*t_slot}
.csparam t_b={t_first+s_end*t_slot-1n}
.csparam reach_a={2*step_a}
.csparam reach_l={2*step_l}
.csparam last_l={step_l*pow(0.5, s_n-s_p-3)}

.control
set num_threads=1
set xtrtol=7
run

* trip points at the end of each block
let trip_a = 1
let trip_p = 1
let trip_n = 1
let trip_b = 1
meas tran trip_a find v(trk) at=$&t_a
meas tran trip_p find v(trk) at=$&t_p
meas tran trip_n find v(trk) at=$&t_n
meas tran trip_b find v(trk) at=$&t_b
if abs(trip_a) > 0.99 or abs(trip_p) > 0.99 or abs(trip_n) > 0.99 or abs(trip_b) > 0.99
  echo "Error: a trip point was not measured"
  quit 1
end
if abs(trip_a) > reach_a - 2*last_l
  echo "Error: the trip point with inp on inn lies beyond the tracker's reach"
  quit 1
end
if abs(trip_p - trip_a) > reach_l - 2*last_l or abs(trip_n - trip_p) > reach_l - 2*last_l or abs(trip_b - trip_n) > reach_l - 2*last_l
  echo "Error: a trip point moved beyond the tracker's reach from the block before"
  quit 1
end

* shifts against the trip point with inp on inn, drift taken out by interpolation
let slope = (trip_b - trip_a)/(t_b - t_a)
let shift_pos_mv = 1e3*(trip_p - trip_a - slope*(t_p - t_a))
let shift_neg_mv = 1e3*(trip_n - trip_a - slope*(t_n - t_a))
let shift_mv = shift_pos_mv + (abs(shift_neg_mv) gt abs(shift_pos_mv))*(shift_neg_mv - shift_pos_mv)
let trip_mv = 1e3*trip_a
let drift_mv = 1e3*(trip_b - trip_a)
print shift_mv shift_pos_mv shift_neg_mv trip_mv drift_mv
quit
.endc
.end
