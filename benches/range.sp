Roltrim trim range and fine step
.include ../circuits/roltrim_analog.spice
.include range_pattern.inc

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
* The trim is read where op equals on, because at the ends of the range a fixed input leaves
* one output so low that the stage compresses. An integrator moves vcal until the outputs
* balance, crossing over near 115 MHz at a preamp gain of 9. It holds while calstep is high,
* so that the calstep window measures the preamp gain at the balance point.
bcal vcals 0 v = 0.9 + v(servo) + v(calstep)
bservo servo 0 i = (v(calstep) < 0.1m ? 80u : 0)*(v(xcore.op) - v(xcore.on))
cservo servo 0 1p
rservo servo 0 1e12

* latch held in reset, S on vcal
vclk clk 0 0
vsel sel_cal 0 {vdd}

* preset charging branch off
vcharge charge 0 0

* analog blocks, wired as in the analog top with vss on ground
* The blocks are placed here rather than through roltrim_analog, because probes of the
* extracted core's inner nets are mapped only for a core at the top level.
xcore vdd 0 inp inn vcal ibias vbnc vcas vmid hold injf injc clkl sel selb pre preb upbf parkf
+ shf shfb upbc parkc shc shcb outa outb roltrim_core
xcaps 0 hold injf injc vmid roltrim_caps
xbias vdd 0 ibias vbnc vcas vmid roltrim_bias
xchg vdd 0 ibias chg chgb vmid roltrim_charge
xdrv vdd 0 clk sel_cal preset charge up_f park_f share_f up_c park_c share_c clkl sel selb pre
+ preb chg chgb upbf parkf shf shfb upbc parkc shc shcb roltrim_drive
xsr vdd 0 outa outb out roltrim_sr

* capacitance probes, open in the transient
iprobef 0 injf dc 0 ac 0
iprobeh 0 hold dc 0 ac 0

* A fine step moves op - on by only about 0.4 mV, so the tolerance is tighter than usual.
.options reltol=1e-4
.tran 0.1n {pattern_end} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* node capacitances at the operating point, fine capacitor switches all off
op
alter iprobef ac=1
ac lin 1 1g 1g
let capacitance = imag(1/v(injf))/(2*pi*frequency)*1e15
set cinj = $&capacitance
alter iprobef ac=0
alter iprobeh ac=1
ac lin 1 1g 1g
let capacitance = imag(1/v(hold))/(2*pi*frequency)*1e12
set chold = $&capacitance
alter iprobeh ac=0
let cinj_fine_ff = $cinj
let chold_pf = $chold
let a_fine = cinj_fine_ff*1e-3/(cinj_fine_ff*1e-3 + chold_pf)
print cinj_fine_ff chold_pf a_fine
wrdata range_caps.txt cinj_fine_ff chold_pf a_fine

save v(mark) v(vdd) v(vcal) v(inn) v(hold) v(xcore.op) v(xcore.on)
+ v(xcore.xtrim.ta) v(xcore.xtrim.tb) v(xcore.xpre.tail) v(xcore.xpre.dn)
+ v(xcore.xpre.dp)
run
let mark = v(mark)
let vdd = v(vdd)
let vcal = v(vcal)
let inn = v(inn)
let hold = v(hold)
let op = v(xcore.op)
let on = v(xcore.on)
let tail_a = v(xcore.xtrim.ta)
let tail_b = v(xcore.xtrim.tb)
let preamp_tail = v(xcore.xpre.tail)
let dn = v(xcore.xpre.dn)
let dp = v(xcore.xpre.dp)
wrdata range.txt mark vdd vcal inn hold op on tail_a tail_b preamp_tail dn dp
.endc
.end
