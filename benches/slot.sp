Roltrim background calibration slot settling
.include ../circuits/roltrim_analog.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* 250 MHz clock, rising edges at 2 ns + 4k ns, falling edges 2 ns later
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* inp 50 mV above inn, vcal tied to inn as in use
vinp sp 0 dc 0.95 ac 1
vinn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k

* S to vcal at the falling edge 1.5 clocks before the calibration edge
* The calibration evaluation starts on the rising edge at 22 ns. sel_cal leaves the controller
* one clock ahead, ctrl_delay after the falling edge at 12 ns, the latest control of the routed
* controller at slow as in the trim bench's co-simulation, and the drivers' register moves S at
* the falling edge at 16 ns.
.param ctrl_delay=2.3n
vsel sel_cal 0 pwl(0 0 {12n+ctrl_delay} 0 {12.05n+ctrl_delay} {vdd})

* memory idle
* The preset starts the hold at vmid and opens at the falling edge at 12 ns, so that the
* registers hold every control through the first two falling edges.
vpre preset 0 pwl(0 {vdd} 8.3n {vdd} 8.35n 0)
vupf up_f 0 0
vparkf park_f 0 {vdd}
vshf share_f 0 0
vupc up_c 0 0
vparkc park_c 0 {vdd}
vshc share_c 0 0

* preset charging branch off
vcharge charge 0 0

* analog blocks, wired as in the analog top with vss on ground and vcal on inn
* The blocks are placed here rather than through roltrim_analog, because probes of the
* extracted core's inner nets are mapped only for a core at the top level.
xcore vdd 0 inp inn inn ibias vbnc vcas vmid hold injf injc clkl sel selb pre preb upbf parkf
+ shf shfb upbc parkc shc shcb outa outb roltrim_core
xcaps 0 hold injf injc vmid roltrim_caps
xbias vdd 0 ibias vbnc vcas vmid roltrim_bias
xchg vdd 0 ibias chg chgb vmid roltrim_charge
xret vdd 0 clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out rsel rpre rchg
+ rupf rparkf rshf rupc rparkc rshc dec roltrim_retime
xdrv vdd 0 clk rsel rpre rchg rupf rparkf rshf rupc rparkc rshc clkl sel selb pre
+ preb chg chgb upbf parkf shf shfb upbc parkc shc shcb roltrim_drive
xsr vdd 0 outa outb out roltrim_sr

* register state at the operating point
* A flip-flop's state at the operating point is not defined, so it is steered to the levels of
* the controls, which start the hold at vmid with S on inp. gmin and source stepping drop
* nodesets, so the operating point is found by Newton's method from them alone.
.options gminsteps=0 srcsteps=0
.nodeset v(xret.msel)={vdd} v(xret.ssel)={vdd} v(xret.mpre)=0 v(xret.spre)=0 v(xret.mchg)={vdd}
+ v(xret.schg)={vdd} v(xret.mupf)={vdd} v(xret.supf)={vdd} v(xret.mparkf)=0 v(xret.sparkf)=0
+ v(xret.mshf)={vdd} v(xret.sshf)={vdd} v(xret.mupc)={vdd} v(xret.supc)={vdd} v(xret.mparkc)=0
+ v(xret.sparkc)=0 v(xret.mshc)={vdd} v(xret.sshc)={vdd}

* reltol is tightened because the error sought is microvolts between two
* nodes near 0.9 V.
.option reltol=1e-4

.control
set num_threads=1

* preamp gain with balanced inputs
alter vinp dc = 0.9
ac lin 1 1k 1k
set acplot = $curplot
let gain = mag(v(xcore.op) - v(xcore.on))

* reference run with balanced inputs
* The preamp output is read against a run with the same clock, preset and S
* history, so only the 50 mV step differs.
tran 10p 22.2n 0 10p
set referenceplot = $curplot
let half = v(vdd)[0]/2
let outputs = v(xcore.op) - v(xcore.on)
let calibration_time = -1
let outputs_then = 1
meas tran calibration_time when v(clk)=half rise=1 td=21.9n
meas tran outputs_then find outputs at=$&calibration_time
if calibration_time < 0 or outputs_then > 0.9
  echo error: the reference run was not measured
  quit 1
end

* run with inp 50 mV above inn until S moves
alter vinp dc = 0.95
tran 10p 22.2n 0 10p
let half = v(vdd)[0]/2
let gates = v(xcore.xpre.gp) - v(xcore.xpre.gn)
let outputs = v(xcore.op) - v(xcore.on)

let select_time = -1
let calibration_time = -1
meas tran select_time when v(sel)=half rise=1
meas tran calibration_time when v(clk)=half rise=1 td=21.9n
if select_time < 0 or calibration_time < 0
  echo error: an edge was not found
  quit 1
end

* gate difference and preamp output at the calibration edge
let gates_then = 1
let outputs_then = 1
meas tran gates_then find gates at=$&calibration_time
meas tran outputs_then find outputs at=$&calibration_time
if gates_then > 0.9 or outputs_then > 0.9
  echo error: a level at the calibration edge was not measured
  quit 1
end

* gate time constant from the 10% and 1% points of the 50 mV step
let step = -1
let edge_time = -1
meas tran edge_time when v(clk)=half fall=1 td=15.9n
meas tran step find gates at=$&edge_time
let tenth = step/10
let hundredth = step/100
let tenth_time = -1
let hundredth_time = -1
meas tran tenth_time when gates=tenth fall=1 td=$&select_time
meas tran hundredth_time when gates=hundredth fall=1 td=$&select_time
if edge_time < 0 or step < 0.04 or tenth_time < 0 or hundredth_time < 0
  echo error: the gate settling was not measured
  quit 1
end

let gain = {$acplot}.gain
let slot_error_mv = 1e3*gates_then
let preamp_mv = 1e3*(outputs_then - {$referenceplot}.outputs_then)/gain
let tau_ns = 1e9*(hundredth_time - tenth_time)/2.302585
print slot_error_mv preamp_mv tau_ns gain
.endc
.end
