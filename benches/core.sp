Roltrim core latch decision at 1 mV overdrive
.include ../circuits/roltrim_analog.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* 250 MHz clock through the real clock buffer, first rising edge at 2 ns
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* input alternating by od about the trip point, moved at each falling clock edge
* The sources sit at the two ends of the allowed range, 2 kOhm on inp and 10 Ohm on inn,
* so the latch's kickback reaches the input pair unequally.
vtrip trip 0 0
vsquare square trip dc 0 ac 1 pulse({od} {-od} 4n 50p 50p 3.95n 8n)
vcm cm 0 0.9
ep sp cm square 0 0.5
en sn cm square 0 -0.5
rsp sp inp 2k
rsn sn inn 10

* S on inp, vcal tied to inn
vsel sel_cal 0 0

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
vcharge charge 0 0

xdut vdd 0 inp inn inn ibias clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out
+ dec roltrim_analog

* register state at the operating point
* A flip-flop's state at the operating point is not defined, so it is steered to the levels of
* the controls, which start the hold at vmid. gmin and source stepping drop nodesets, so the
* operating point is found by Newton's method from them alone.
.options gminsteps=0 srcsteps=0
.nodeset v(xdut.xret.msel)={vdd} v(xdut.xret.ssel)={vdd} v(xdut.xret.mpre)=0 v(xdut.xret.spre)=0
+ v(xdut.xret.mchg)={vdd} v(xdut.xret.schg)={vdd}
+ v(xdut.xret.mupf)={vdd} v(xdut.xret.supf)={vdd} v(xdut.xret.mparkf)=0 v(xdut.xret.sparkf)=0
+ v(xdut.xret.mshf)={vdd} v(xdut.xret.sshf)={vdd}
+ v(xdut.xret.mupc)={vdd} v(xdut.xret.supc)={vdd} v(xdut.xret.mparkc)=0 v(xdut.xret.sparkc)=0
+ v(xdut.xret.mshc)={vdd} v(xdut.xret.sshc)={vdd}

.control
set num_threads=1

* trip point of the preamp with the hold at vmid
op
let offset = v(xdut.xcore.op) - v(xdut.xcore.on)
let drive = v(square) - v(trip)
ac lin 1 1k 1k
set acplot = $curplot
let gain = mag(v(xdut.xcore.op) - v(xdut.xcore.on))
let shift = op1.drive - op1.offset/gain
let trip_mv = 1e3*shift
alter vtrip dc = $&shift

* twelve clocks; the latch decides the sign of od on clocks 4, 6, 8 and 10
tran 10p 48n 0 10p
let half = v(vdd)[0]/2
let input = v(square) - v(trip)
let split = v(xdut.outa) - v(xdut.outb)
let latch_ns = 0
let wrong = 0
let edge = 4
repeat 4
  let start = 1.9e-9 + 4e-9*edge
  let clock_time = -1
  meas tran clock_time when v(xdut.clkl)=half rise=1 td=$&start
  if clock_time < 0
    echo error: clkl edge $&edge not found
    quit 1
  end

  * the latch has decided when its outputs are half a supply apart, either way round
  let split_up = -1
  let split_down = -1
  meas tran split_up when split=half rise=1 td=$&clock_time
  meas tran split_down when split=-half fall=1 td=$&clock_time
  let window = clock_time + 2e-9
  let first = window
  if split_up > 0 and split_up < first
    let first = split_up
  end
  if split_down > 0 and split_down < first
    let first = split_down
  end
  if first >= window
    echo error: the latch did not decide after clkl edge $&edge
    quit 1
  end

  * the held output must take the sign of the input
  let late = clock_time + 3.5e-9
  let sign_in = 0
  let level = -1
  meas tran sign_in find input at=$&clock_time
  meas tran level find v(out) at=$&late
  if (sign_in >= 0 and level < half) or (sign_in <= 0 and level > half) or level < 0
    let wrong = wrong + 1
  end
  let delay = 1e9*(first - clock_time)
  if delay > latch_ns
    let latch_ns = delay
  end
  let edge = edge + 2
end

if wrong > 0
  echo error: $&wrong of 4 decisions went the wrong way
  quit 1
end
let trip_mv = {$acplot}.trip_mv
print trip_mv latch_ns
.endc
.end
