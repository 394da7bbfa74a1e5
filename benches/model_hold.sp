Roltrim model: trim characteristic, hold leakage and zero-gap shares, hold held by a source
.include model_zero_gap.inc

* supplies and inputs
vdd vdd 0 {vdd}
ib vdd ibias 10u
vinp inps 0 0.9
rinp inps inp 1k
vinn inns 0 0.9
rinn inns inn 1k
rcal vcals vcal 1k
rmark mark 0 1meg

* balance servo
* vcal moves until op equals on, so the trim is read where the outputs balance, as in the
* range bench.
bcal vcals 0 v = 0.9 + v(servo)
* 1 GOhm across the integrator, because at slow the operating point did not converge with
* 1 TOhm. servo_on opens the loop for the hold current's sweep.
bservo servo 0 i = 80u*v(servo_on)*(v(xcore.op) - v(xcore.on))
cservo servo 0 1p
rservo servo 0 1e9
vservo servo_on 0 1

* latch in reset, S on vcal, charging branch off
vclk clk 0 0
vsel sel_cal 0 {vdd}
vcharge charge 0 0

xcore vdd 0 inp inn vcal ibias vbnc vcas vmid hold injf injc clkl sel selb pre preb upbf parkf
+ shf shfb upbc parkc shc shcb outa outb roltrim_core
xcaps 0 hold injf injc vmid roltrim_caps
xbias vdd 0 ibias vbnc vcas vmid roltrim_bias
xdrv vdd 0 clk sel_cal preset charge up_f park_f share_f up_c park_c share_c clkl sel selb pre
+ preb chg chgb upbf parkf shf shfb upbc parkc shc shcb roltrim_drive
xsr vdd 0 outa outb out roltrim_sr

.options reltol=1e-5 abstol=1e-15
.tran 10p {pattern_end} 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trim characteristic
op
let supply = v(vdd)
set supply = $&supply
* At slow one point of the sweep (1.24 V) came back with the hold at 0 V after 50 iterations,
* ngspice's default for a sweep point, so each point may take more.
option itl2=500
dc vhold 0 $supply 0.02
let hold = v(hold)
let trim = v(vcal) - v(inn)
let unbalance = v(xcore.op) - v(xcore.on)
let vmid = v(vmid)
wrdata model_sweep.txt hold trim unbalance vmid

* hold current
* The source takes the current that would charge a free hold, injection capacitors parked
* and every share and preset switch off. gmin at its default would add picoamperes to it,
* and with it that low the servo's loop did not converge at fs, so the loop is open here.
alter vservo dc = 0
option gmin=1e-15
dc vhold 0 $supply 0.02
let hold = v(hold)
let hold_current = i(vhold)
wrdata model_leakage.txt hold hold_current

* zero-gap shares
* The charges subtract the leakage that they see, so gmin goes back to its default.
option gmin=1e-12
alter vservo dc = 1
save v(mark) i(vhold) v(hold)
run
let mark = v(mark)
let hold_current = i(vhold)
let hold = v(hold)
wrdata model_zero_gap.txt mark hold_current hold
.endc
.end
