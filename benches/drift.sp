Roltrim hold drift with the loop and clock stopped
.include ../circuits/roltrim_analog.spice
.include drift_pattern.inc

* vos for a run by hand, which the drift row overrides
.param vos=0

* supplies and inputs
vdd vdd 0 {vdd}
ib vdd ibias 10u
vinp inps inpstep 0.9
rinp inps inp 1k
vinn inns 0 0.9
rinn inns inn 1k
vcal vcals 0 {0.9 + vos}
rcal vcals vcal 1k
rmark mark 0 1meg

* trim toward vos
* Coarse steps go up while the registered decision says that vcal is above the trip point
* (down for a negative vos, none for zero), so the hold settles within a coarse step of a
* trip point at vos. dec holds from one rising edge to the next, so a step's up and share
* levels see the same decision.
bupc up_c 0 v = v(up_c_pulse)*({vos} > 0 ? v(dec)/{vdd} : 0)
bsharec share_c 0 v = v(share_c_pulse)*({vos} > 0 ? v(dec)/{vdd} : ({vos} < 0 ? 1 - v(dec)/{vdd} : 0))

* preset charging branch off
vcharge charge 0 0

xdut vdd 0 inp inn vcal ibias clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out dec
+ roltrim_analog

* registers at the operating point
* A flip-flop holding with the clock stopped has more than one operating point, so each is
* held, while the operating point is found, in the state that the pattern's first levels load
* at the first falling edge. The hold then starts at vmid through the preset switch. The
* flip-flops' own feedback takes over at the start of the transient, so 1.6 V stands for a high
* level at every supply.
.ic v(xdut.xret.xfsel.m1)=1.6
.ic v(xdut.xret.msel)=0
.ic v(xdut.xret.ssel)=0
.ic v(xdut.xret.xfsel.s2)=1.6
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

* hold capacitance probe, open in the transient
iprobeh 0 xdut.hold dc 0 ac 0

* The default gmin of 1 pS on every junction would add picoamperes of false leakage
* to the hold, and the default abstol of 1 pA would let a smaller leakage go unseen.
.options reltol=1e-4 gmin=1e-15 abstol=1e-15
.tran 0.1n {pattern_end} 0 50n

.control
set num_threads=1
op
alter iprobeh ac=1
ac lin 1 1g 1g
let capacitance = 0
let capacitance = imag(1/v(xdut.hold))/(2*pi*frequency)
if real(capacitance) < 0.1e-12
  echo "Error: the hold capacitance was not read"
  quit 1
end
set chold = $&capacitance
alter iprobeh ac=0

save v(mark) v(xdut.xcore.op) v(xdut.xcore.on) v(inp) v(inn) v(xdut.hold) v(xdut.vmid)
run

* windows from the marker
let after_gain_stop = -1
meas tran before_start when v(mark)=0.5 rise=1
meas tran before_stop when v(mark)=0.5 fall=1
meas tran before_gain_start when v(mark)=0.5 rise=2
meas tran before_gain_stop when v(mark)=0.5 fall=2
meas tran after_start when v(mark)=0.5 rise=3
meas tran after_stop when v(mark)=0.5 fall=3
meas tran after_gain_start when v(mark)=0.5 rise=4
meas tran after_gain_stop when v(mark)=0.5 fall=4
if after_gain_stop < 0
  echo "Error: the marker did not give four windows"
  quit 1
end

let dop = v(xdut.xcore.op) - v(xdut.xcore.on)
let din = v(inp) - v(inn)
let offset = v(xdut.hold) - v(xdut.vmid)

* A meas result keeps seven digits, so the hold is read as a shift from its first value.
meas tran hold_reference find v(xdut.hold) at=$&before_start
let hold_shift = v(xdut.hold) - $&hold_reference
meas tran dop_before avg dop from=$&before_start to=$&before_stop
meas tran din_before avg din from=$&before_start to=$&before_stop
meas tran dop_before_gain avg dop from=$&before_gain_start to=$&before_gain_stop
meas tran din_before_gain avg din from=$&before_gain_start to=$&before_gain_stop
meas tran hold_before avg hold_shift from=$&before_start to=$&before_stop
meas tran offset_before avg offset from=$&before_start to=$&before_stop
meas tran dop_after avg dop from=$&after_start to=$&after_stop
meas tran din_after avg din from=$&after_start to=$&after_stop
meas tran dop_after_gain avg dop from=$&after_gain_start to=$&after_gain_stop
meas tran din_after_gain avg din from=$&after_gain_start to=$&after_gain_stop
meas tran hold_after avg hold_shift from=$&after_start to=$&after_stop

* trip point, input-referred, before and after the hold
if abs(din_before_gain - din_before) < 0.5e-3 or abs(din_after_gain - din_after) < 0.5e-3
  echo "Error: the gain step did not reach the input"
  quit 1
end
let gain_before = (dop_before_gain - dop_before)/(din_before_gain - din_before)
let gain_after = (dop_after_gain - dop_after)/(din_after_gain - din_after)
if gain_before < 2 or gain_after < 2
  echo "Error: op - on did not follow the gain step"
  quit 1
end
let trip_before_mv = (din_before - dop_before/gain_before)*1e3
let trip_after_mv = (din_after - dop_after/gain_after)*1e3
let drift_mv = trip_after_mv - trip_before_mv
let hold_offset_mv = offset_before*1e3
let hold_change_mv = (hold_after - hold_before)*1e3
let hold_leak_pa = $chold*(hold_after - hold_before)/(after_start - before_start)*1e12
print trip_before_mv drift_mv hold_offset_mv hold_change_mv hold_leak_pa gain_before
.endc
.end
