Roltrim decision time at 1 mV overdrive
.include ../circuits/roltrim_analog.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* 250 MHz clock, first rising edge at 2 ns
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* input alternating by od about the trip point
* The input moves at each falling clock edge, so the even clocks see trip + od
* and the odd ones trip - od. vtrip is set from the operating point below.
vtrip trip 0 0
vsquare square trip dc 0 ac 1 pulse({od} {-od} 4n 50p 50p 3.95n 8n)

* large overdrive
* With big at 1 the same square is 50 times larger, for the earliest out delay.
vbig big 0 0
bdrive drive 0 v = v(trip) + (1 + 49*v(big))*(v(square) - v(trip))

vcm cm 0 0.9
ep sp cm drive 0 0.5
en sn cm drive 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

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

* preset charging branch off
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

* twelve clocks, decisions of the sign of od on clocks 4, 6, 8 and 10,
* first at od and then at 50 times od. The figures are kept in the ac plot,
* because each tran opens a plot of its own.
set keep = $acplot
let decision_ns = 0
let out_delay_early_ns = 1e3
let out_delay_late_ns = 0
let wrong = 0
foreach scale 1 50
  if $scale > 1
    alter vbig dc = 1
  end
  tran 10p 48n 0 10p
  let half = v(vdd)[0]/2
  let input = v(square) - v(trip)
  let edge = 4
  repeat 4
    let start = 1.9e-9 + 4e-9*edge
    let clock_time = -1
    meas tran clock_time when v(clk)=half rise=1 td=$&start
    if clock_time < 0
      echo error: clock $&edge not found
      quit 1
    end

    * out must take the sign of the input and hold it until the next rising edge
    let late = clock_time + 3.5e-9
    let sign_in = 0
    let level = -1
    meas tran sign_in find input at=$&clock_time
    meas tran level find v(out) at=$&late
    if (sign_in >= 0 and level < half) or (sign_in <= 0 and level > half) or level < 0
      let {$keep}.wrong = {$keep}.wrong + 1
    else
      let out_time = -1
      meas tran out_time when v(out)=half cross=1 td=$&clock_time
      if out_time < 0
        echo error: out did not switch after clock $&edge
        quit 1
      end
      let delay = 1e9*(out_time - clock_time)
      let worst = {$keep}.decision_ns
      let early = {$keep}.out_delay_early_ns
      let latest = {$keep}.out_delay_late_ns
      if $scale = 1 and delay > worst
        let {$keep}.decision_ns = delay
      end
      if delay < early
        let {$keep}.out_delay_early_ns = delay
      end
      if delay > latest
        let {$keep}.out_delay_late_ns = delay
      end
    end
    let edge = edge + 2
  end
end

setplot $keep
if wrong > 0
  echo error: $&wrong of 8 decisions went the wrong way
  quit 1
end
print trip_mv decision_ns out_delay_early_ns out_delay_late_ns
.endc
.end
