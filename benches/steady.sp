Roltrim calibration trip point with a steady input, loop held
.include ../circuits/roltrim_analog.spice

* levels held on inp between slots, each sign in turn
.param level_1=0.05 level_2=0.1
.param vcm=0.9 tclk=4n ctrl_delay=2.3n

* slots
* Rising edge k is at 2 ns + k tclk, and slot s calibrates on edge 16 s + 15. The tracker on
* vcal steps once a slot against the calibration decision by halving steps. Block 0 reads the
* trip point with inp on inn, and blocks 1 to 4 with inp at +level_1, -level_1, +level_2 and
* -level_2. Each block first lets two slots pass with no step, for the bias lines to follow
* the new level.
.param n_first=11 n_level=8 n_block={n_level+2}
.param s_0=2 s_1={s_0+n_first} s_2={s_1+n_block} s_3={s_2+n_block} s_4={s_3+n_block}
.param s_end={s_4+n_block}
.param step_first=2m step_level=0.4m
.param t_slot=64n t_first=2n
.param t_stop={t_first+s_end*t_slot}

vdd vdd 0 {vdd}
ib vdd ibias 10u

* clock with real edges
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* slot index, and the tracker's step for that slot
bslot slot 0 v = floor((time - {t_first})/{t_slot})
bstep step 0 v = (v(slot) > {s_0-0.5} && v(slot) < {s_1-0.5}) ? {step_first}*pow(0.5, v(slot) - {s_0})
+ : (v(slot) > {s_1+1.5} && v(slot) < {s_1+n_block-0.5}) ? {step_level}*pow(0.5, v(slot) - {s_1+2})
+ : (v(slot) > {s_2+1.5} && v(slot) < {s_2+n_block-0.5}) ? {step_level}*pow(0.5, v(slot) - {s_2+2})
+ : (v(slot) > {s_3+1.5} && v(slot) < {s_3+n_block-0.5}) ? {step_level}*pow(0.5, v(slot) - {s_3+2})
+ : (v(slot) > {s_4+1.5} && v(slot) < {s_4+n_block-0.5}) ? {step_level}*pow(0.5, v(slot) - {s_4+2})
+ : 0

* inputs, 1 kOhm each
* inp moves half a clock after the first edge of each block, 15 clocks before a calibration.
.param t_1={t_first+s_1*t_slot+2n} t_2={t_first+s_2*t_slot+2n} t_3={t_first+s_3*t_slot+2n}
.param t_4={t_first+s_4*t_slot+2n}
vlevel level 0 pwl(0 0 {t_1} 0 {t_1+100p} {level_1} {t_2} {level_1} {t_2+100p} {-level_1}
+ {t_3} {-level_1} {t_3+100p} {level_2} {t_4} {level_2} {t_4+100p} {-level_2})
vinn inns 0 {vcm}
rinn inns inn 1k
binp inps 0 v = v(inns) + v(level)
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

.save v(clk) v(out) v(trk) v(slot) v(level) v(inp) v(inn) v(step)
.options klu

* The step is held to 25 ps, as in the trim bench, because the latch regenerates in a few
* tens of picoseconds at fast and longer steps move its trip point.
.tran 25p {t_stop}

* block ends for the control block
.csparam t_first={t_first}
.csparam t_slot={t_slot}
.csparam tclk={tclk}
.csparam s_end={s_end}
.csparam t_0={t_first+s_1*t_slot}
.csparam t_1={t_first+s_2*t_slot}
.csparam t_2={t_first+s_3*t_slot}
.csparam t_3={t_first+s_4*t_slot}
.csparam t_4={t_first+s_end*t_slot-1n}
.csparam reach_first={2*step_first}
.csparam reach_level={2*step_level}
.csparam last_level={step_level*pow(0.5, n_level-1)}

.control
set num_threads=1
set xtrtol=7

* The step is held to 25 ps only from the falling edge before S moves to vcal until the
* calibration decision has been read, and the solver chooses its own steps for the rest of
* each slot, where the input is far from the trip point and no decision is read.
* The loop's counter must not share its name with the node slot, whose vector the plot holds.
let count = 0
let limited_from = t_first + 12*tclk
set nostepsizelimit
stop when time > $&limited_from
run
delete all
while count < s_end
  let limited_to = t_first + count*t_slot + 15*tclk + 3.5n
  unset nostepsizelimit
  stop when time > $&limited_to
  resume
  delete all
  set nostepsizelimit
  let count = count + 1
  let limited_from = t_first + count*t_slot + 12*tclk
  if count < s_end
    stop when time > $&limited_from
    resume
    delete all
  end
end
resume
if time[length(time)-1] < t_4
  echo "Error: the run ended before the last block"
  quit 1
end

* trip points at the end of each block
let trip_0 = 1
let trip_1 = 1
let trip_2 = 1
let trip_3 = 1
let trip_4 = 1
meas tran trip_0 find v(trk) at=$&t_0
meas tran trip_1 find v(trk) at=$&t_1
meas tran trip_2 find v(trk) at=$&t_2
meas tran trip_3 find v(trk) at=$&t_3
meas tran trip_4 find v(trk) at=$&t_4
if abs(trip_0) > 0.99 or abs(trip_1) > 0.99 or abs(trip_2) > 0.99 or abs(trip_3) > 0.99 or abs(trip_4) > 0.99
  echo "Error: a trip point was not measured"
  quit 1
end
if abs(trip_0) > reach_first - 2*last_level
  echo "Error: the trip point with inp on inn lies beyond the tracker's reach"
  quit 1
end
let moves = vector(4)
let moves[0] = abs(trip_1 - trip_0)
let moves[1] = abs(trip_2 - trip_1)
let moves[2] = abs(trip_3 - trip_2)
let moves[3] = abs(trip_4 - trip_3)
if maximum(moves) > reach_level - 2*last_level
  echo "Error: a trip point moved beyond the tracker's reach from the block before"
  quit 1
end

* shifts against the trip point with inp on inn, and the largest in magnitude
let shift_pos_1_mv = 1e3*(trip_1 - trip_0)
let shift_neg_1_mv = 1e3*(trip_2 - trip_0)
let shift_pos_2_mv = 1e3*(trip_3 - trip_0)
let shift_neg_2_mv = 1e3*(trip_4 - trip_0)
let shift_mv = shift_pos_1_mv
let shift_mv = shift_mv + (abs(shift_neg_1_mv) gt abs(shift_mv))*(shift_neg_1_mv - shift_mv)
let shift_mv = shift_mv + (abs(shift_pos_2_mv) gt abs(shift_mv))*(shift_pos_2_mv - shift_mv)
let shift_mv = shift_mv + (abs(shift_neg_2_mv) gt abs(shift_mv))*(shift_neg_2_mv - shift_mv)
let trip_mv = 1e3*trip_0
print shift_mv shift_pos_1_mv shift_neg_1_mv shift_pos_2_mv shift_neg_2_mv trip_mv
quit
.endc
.end
