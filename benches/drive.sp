Roltrim drivers' retiming registers, switch timing and decision register at 250 MHz
.include ../circuits/roltrim_analog.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* 250 MHz clock, rising edges at 2 ns + 4k ns, falling edges 2 ns later
* The analog blocks' clock stops while the registers' setup and hold are bisected on their own.
.param clocked=1
vclk clk 0 pulse(0 {vdd*clocked} 2n 50p 50p 1.95n 4n)
vclkr clkr 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* controller levels
* Each level leaves the controller ctrl_delay after a falling edge of clk, edge k at 4 ns + 4k ns,
* and the registers take it at the next one. e<k> is the start of its 50 ps ramp. The registers
* have no reset and their state at the operating point is not defined, so every level is held
* through the first two falling edges. The pattern steps the fine capacitor up at edge 2 and
* down at 7, the coarse one up at 3 and down at 8, and moves S to vcal for two clocks twice.
* shift moves the whole pattern beyond the end of the run, for the decision case.
.param ctrl_delay=0.3n ctrl_late=3.8n shift=0
.param e1={4n+1*4n+ctrl_delay-25p+shift} e2={4n+2*4n+ctrl_delay-25p+shift}
.param e3={4n+3*4n+ctrl_delay-25p+shift} e4={4n+4*4n+ctrl_delay-25p+shift}
.param e5={4n+5*4n+ctrl_delay-25p+shift} e6={4n+6*4n+ctrl_delay-25p+shift}
.param e7={4n+7*4n+ctrl_delay-25p+shift} e8={4n+8*4n+ctrl_delay-25p+shift}
.param e9={4n+9*4n+ctrl_delay-25p+shift} e10={4n+10*4n+ctrl_delay-25p+shift}
.param e11={4n+11*4n+ctrl_delay-25p+shift}
vpre preset 0 pwl(0 {vdd} {e1} {vdd} {e1+50p} 0)
vcharge charge 0 0
vsel sel_cal 0 pwl(0 0 {e3} 0 {e3+50p} {vdd} {e5} {vdd} {e5+50p} 0 {e8} 0 {e8+50p} {vdd} {e10} {vdd}
+ {e10+50p} 0)
vupf up_f 0 pwl(0 0 {e2} 0 {e2+50p} {vdd} {e3} {vdd} {e3+50p} 0)
vparkf park_f 0 pwl(0 {vdd} {e2} {vdd} {e2+50p} 0 {e5} 0 {e5+50p} {vdd} {e7} {vdd} {e7+50p} 0 {e10} 0
+ {e10+50p} {vdd})
vshf share_f 0 pwl(0 0 {e4} 0 {e4+50p} {vdd} {e5} {vdd} {e5+50p} 0 {e9} 0 {e9+50p} {vdd} {e10} {vdd}
+ {e10+50p} 0)
vupc up_c 0 pwl(0 0 {e3} 0 {e3+50p} {vdd} {e4} {vdd} {e4+50p} 0)
vparkc park_c 0 pwl(0 {vdd} {e3} {vdd} {e3+50p} 0 {e6} 0 {e6+50p} {vdd} {e8} {vdd} {e8+50p} 0 {e11} 0
+ {e11+50p} {vdd})
vshc share_c 0 pwl(0 0 {e5} 0 {e5+50p} {vdd} {e6} {vdd} {e6+50p} 0 {e10} 0 {e10+50p} {vdd} {e11} {vdd}
+ {e11+50p} 0)

* input alternating by od about inn, moved at each falling clock edge
* Evaluations that start at even rising edges see +od. S stays on inp in the decision case.
vsquare square 0 pulse({od} {-od} 4n 50p 50p 3.95n 8n)
vcm cm 0 0.9
ep sp cm square 0 0.5
en sn cm square 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* analog blocks, wired as in the analog top with vss on ground and vcal on inn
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

* the late delay as a node, for the control block
vlate late 0 {ctrl_late}
rlate late 0 1meg

* controller pin on dec
cwdec dec 0 5f

* registers' setup and hold
* Two more copies of the registers, each input with its own data pulse. A pulse starts lead
* before the register's capturing edge (falling edge 2, or rising edge 2 for the decision
* register) and ends lead before the next one, so a lead near a clock tests setup and one near
* 4 ns less the hold tests hold. xsu bisects the setup and xho the hold of every register at
* once. Their outputs drive only the cell's wire loads, which is all that their masters see.
.param su_sel=2n su_pre=2n su_chg=2n su_upf=2n su_parkf=2n su_shf=2n su_upc=2n su_parkc=2n
+ su_shc=2n su_dec=2n
.param ho_sel=2n ho_pre=2n ho_chg=2n ho_upf=2n ho_parkf=2n ho_shf=2n ho_upc=2n ho_parkc=2n
+ ho_shc=2n ho_dec=2n
vsu_sel dsu_sel 0 pwl(0 0 {12.025n-su_sel-25p} 0 {12.025n-su_sel+25p} {vdd} {16.025n-su_sel-25p} {vdd}
+ {16.025n-su_sel+25p} 0)
vsu_pre dsu_pre 0 pwl(0 0 {12.025n-su_pre-25p} 0 {12.025n-su_pre+25p} {vdd} {16.025n-su_pre-25p} {vdd}
+ {16.025n-su_pre+25p} 0)
vsu_chg dsu_chg 0 pwl(0 0 {12.025n-su_chg-25p} 0 {12.025n-su_chg+25p} {vdd} {16.025n-su_chg-25p} {vdd}
+ {16.025n-su_chg+25p} 0)
vsu_upf dsu_upf 0 pwl(0 0 {12.025n-su_upf-25p} 0 {12.025n-su_upf+25p} {vdd} {16.025n-su_upf-25p} {vdd}
+ {16.025n-su_upf+25p} 0)
vsu_parkf dsu_parkf 0 pwl(0 0 {12.025n-su_parkf-25p} 0 {12.025n-su_parkf+25p} {vdd} {16.025n-su_parkf-25p} {vdd}
+ {16.025n-su_parkf+25p} 0)
vsu_shf dsu_shf 0 pwl(0 0 {12.025n-su_shf-25p} 0 {12.025n-su_shf+25p} {vdd} {16.025n-su_shf-25p} {vdd}
+ {16.025n-su_shf+25p} 0)
vsu_upc dsu_upc 0 pwl(0 0 {12.025n-su_upc-25p} 0 {12.025n-su_upc+25p} {vdd} {16.025n-su_upc-25p} {vdd}
+ {16.025n-su_upc+25p} 0)
vsu_parkc dsu_parkc 0 pwl(0 0 {12.025n-su_parkc-25p} 0 {12.025n-su_parkc+25p} {vdd} {16.025n-su_parkc-25p} {vdd}
+ {16.025n-su_parkc+25p} 0)
vsu_shc dsu_shc 0 pwl(0 0 {12.025n-su_shc-25p} 0 {12.025n-su_shc+25p} {vdd} {16.025n-su_shc-25p} {vdd}
+ {16.025n-su_shc+25p} 0)
vsu_dec dsu_dec 0 pwl(0 0 {10.025n-su_dec-25p} 0 {10.025n-su_dec+25p} {vdd} {14.025n-su_dec-25p} {vdd}
+ {14.025n-su_dec+25p} 0)
vho_sel dho_sel 0 pwl(0 0 {12.025n-ho_sel-25p} 0 {12.025n-ho_sel+25p} {vdd} {16.025n-ho_sel-25p} {vdd}
+ {16.025n-ho_sel+25p} 0)
vho_pre dho_pre 0 pwl(0 0 {12.025n-ho_pre-25p} 0 {12.025n-ho_pre+25p} {vdd} {16.025n-ho_pre-25p} {vdd}
+ {16.025n-ho_pre+25p} 0)
vho_chg dho_chg 0 pwl(0 0 {12.025n-ho_chg-25p} 0 {12.025n-ho_chg+25p} {vdd} {16.025n-ho_chg-25p} {vdd}
+ {16.025n-ho_chg+25p} 0)
vho_upf dho_upf 0 pwl(0 0 {12.025n-ho_upf-25p} 0 {12.025n-ho_upf+25p} {vdd} {16.025n-ho_upf-25p} {vdd}
+ {16.025n-ho_upf+25p} 0)
vho_parkf dho_parkf 0 pwl(0 0 {12.025n-ho_parkf-25p} 0 {12.025n-ho_parkf+25p} {vdd} {16.025n-ho_parkf-25p} {vdd}
+ {16.025n-ho_parkf+25p} 0)
vho_shf dho_shf 0 pwl(0 0 {12.025n-ho_shf-25p} 0 {12.025n-ho_shf+25p} {vdd} {16.025n-ho_shf-25p} {vdd}
+ {16.025n-ho_shf+25p} 0)
vho_upc dho_upc 0 pwl(0 0 {12.025n-ho_upc-25p} 0 {12.025n-ho_upc+25p} {vdd} {16.025n-ho_upc-25p} {vdd}
+ {16.025n-ho_upc+25p} 0)
vho_parkc dho_parkc 0 pwl(0 0 {12.025n-ho_parkc-25p} 0 {12.025n-ho_parkc+25p} {vdd} {16.025n-ho_parkc-25p} {vdd}
+ {16.025n-ho_parkc+25p} 0)
vho_shc dho_shc 0 pwl(0 0 {12.025n-ho_shc-25p} 0 {12.025n-ho_shc+25p} {vdd} {16.025n-ho_shc-25p} {vdd}
+ {16.025n-ho_shc+25p} 0)
vho_dec dho_dec 0 pwl(0 0 {10.025n-ho_dec-25p} 0 {10.025n-ho_dec+25p} {vdd} {14.025n-ho_dec-25p} {vdd}
+ {14.025n-ho_dec+25p} 0)
xsu vdd 0 clkr dsu_sel dsu_pre dsu_chg dsu_upf dsu_parkf dsu_shf dsu_upc dsu_parkc dsu_shc
+ dsu_dec su_rsel su_rpre su_rchg su_rupf su_rparkf su_rshf su_rupc su_rparkc su_rshc su_dec
+ roltrim_retime
xho vdd 0 clkr dho_sel dho_pre dho_chg dho_upf dho_parkf dho_shf dho_upc dho_parkc dho_shc
+ dho_dec ho_rsel ho_rpre ho_rchg ho_rupf ho_rparkf ho_rshf ho_rupc ho_rparkc ho_rshc ho_dec
+ roltrim_retime

.options klu
.save v(vdd) v(clk) v(clkr) v(clkl) v(sel) v(selb) v(parkf) v(parkc) v(upbf) v(upbc) v(shf) v(shfb) v(shc)
+ v(shcb) v(pre) v(preb) v(out) v(dec) v(square) v(late) v(su_dec)
+ v(xsu.ssel) v(xsu.spre) v(xsu.schg) v(xsu.supf) v(xsu.sparkf) v(xsu.sshf) v(xsu.supc)
+ v(xsu.sparkc) v(xsu.sshc) v(xsu.sdec) v(xho.ssel) v(xho.spre) v(xho.schg) v(xho.supf)
+ v(xho.sparkf) v(xho.sshf) v(xho.supc) v(xho.sparkc) v(xho.sshc) v(xho.sdec)

.control
set num_threads=1
set keep = $curplot
let half = 0.9

* crossings of each switch net that the pattern gives, in this order:
* sel selb parkf parkc upbf upbc shf shfb shc shcb pre preb
let counts = vector(12)
let counts[0] = 4
let counts[1] = 4
let counts[2] = 4
let counts[3] = 4
let counts[4] = 2
let counts[5] = 2
let counts[6] = 4
let counts[7] = 4
let counts[8] = 4
let counts[9] = 4
let counts[10] = 1
let counts[11] = 1
let edges = vector(38)
let reference = vector(38)
let late_delay = 0
let edge_shift_ps = 0
let share_gap_ps = 1e6
let reset_share_gap_ps = 1e6
let dec_capture_errors = 0
let dec_hold_ps = 1e6
let push_limit = 2e-12
let nominal_fall = vector(10)
let nominal_rise = vector(10)
let clock_to_slave_ps = vector(10)
let lead_setup = vector(10)
let lead_hold = vector(10)
let setup_pass = vector(10)
let setup_fail = vector(10)
let hold_pass = vector(10)
let hold_fail = vector(10)
let lead_setup = 0*lead_setup + 2e-9
let lead_hold = 0*lead_hold + 2e-9
let setup_pass = 0*setup_pass + 2e-9
let setup_fail = 0*setup_fail - 0.3e-9
let hold_pass = 0*hold_pass + 2e-9
let hold_fail = 0*hold_fail + 4.4e-9
let dec_clock_to_output_ps = 0

* the pattern with the controls 0.3 ns and ctrl_late after their edges
let run = 0
while run < 2
  let delay = 0.3e-9
  if run = 1
    let delay = {$keep}.late_delay
  end
  alterparam ctrl_delay = $&delay
  reset
  tran 10p 53n 0 25p
  let half = v(vdd)[0]/2
  if run = 0
    let {$keep}.late_delay = v(late)[0]
  end

  * every crossing of every switch net after the first two falling edges, and none more
  let slot = 0
  let net = 0
  foreach name sel selb parkf parkc upbf upbc shf shfb shc shcb pre preb
    let wanted = {$keep}.counts[net]
    let number = 1
    while number <= wanted
      let edge = -1
      meas tran edge when v($name)=half cross=$&number td=10n
      if edge < 0
        echo error: $name crossed vdd/2 fewer than $&wanted times at ctrl_delay = $&delay
        quit 1
      end
      let {$keep}.edges[slot] = edge
      let slot = slot + 1
      let number = number + 1
    end
    let extra = -1
    meas tran extra when v($name)=half cross=$&number td=10n
    if extra > 0
      echo error: $name crossed vdd/2 more than $&wanted times at ctrl_delay = $&delay
      quit 1
    end
    let net = net + 1
  end
  if run = 0
    let {$keep}.reference = {$keep}.edges
  end
  let shifted = 1e12*vecmax(abs({$keep}.edges - {$keep}.reference))
  let worst = {$keep}.edge_shift_ps
  if shifted > worst
    let {$keep}.edge_shift_ps = shifted
  end

  * share against the next clkl edge, and against the up reset before it
  * Shares start at falling edges 5 and 10 (fine) and 6 and 11 (coarse) and end at the rising
  * edge after each. The first fine and coarse shares follow the up resets of edges 4 and 5.
  let share = 0
  while share < 4
    if share = 0
      set on = shf
      set bar = shfb
      set up = upbf
      let start = 24.025e-9
    end
    if share = 1
      set on = shc
      set bar = shcb
      set up = upbc
      let start = 28.025e-9
    end
    if share = 2
      set on = shf
      set bar = shfb
      let start = 44.025e-9
    end
    if share = 3
      set on = shc
      set bar = shcb
      let start = 48.025e-9
    end
    let from = start - 1e-9
    let on_rise = -1
    let bar_fall = -1
    meas tran on_rise when v($on)=half rise=1 td=$&from
    meas tran bar_fall when v($bar)=half fall=1 td=$&from
    if on_rise < 0 or bar_fall < 0
      echo error: share $&share did not start at ctrl_delay = $&delay
      quit 1
    end
    let opened = min(on_rise, bar_fall)
    let on_fall = -1
    let bar_rise = -1
    let clock_rise = -1
    meas tran on_fall when v($on)=half fall=1 td=$&opened
    meas tran bar_rise when v($bar)=half rise=1 td=$&opened
    meas tran clock_rise when v(clkl)=half rise=1 td=$&opened
    if on_fall < 0 or bar_rise < 0 or clock_rise < 0
      echo error: share $&share did not end at ctrl_delay = $&delay
      quit 1
    end
    let gap = 1e12*(clock_rise - max(on_fall, bar_rise))
    let worst = {$keep}.share_gap_ps
    if gap < worst
      let {$keep}.share_gap_ps = gap
    end
    if share < 2
      let reset_end = -1
      let from = start - 4.5e-9
      meas tran reset_end when v($up)=half rise=1 td=$&from
      if reset_end < 0
        echo error: the up reset before share $&share was not found
        quit 1
      end
      let gap = 1e12*(opened - reset_end)
      let worst = {$keep}.reset_share_gap_ps
      if gap < worst
        let {$keep}.reset_share_gap_ps = gap
      end
    end
    let share = share + 1
  end
  let run = run + 1
end

* decision case
* The pattern is moved beyond the run, so the preset holds the hold at vmid, S stays on inp
* and both capacitors stay parked. dec after rising edge k + 1 is the decision of evaluation k,
* which the controller takes at falling edge k + 1. out's earliest change after each capturing
* edge is taken where it leaves its rail by a tenth of the supply.
alterparam ctrl_delay = 0.3e-9
alterparam shift = 1e-6
reset
tran 10p 49n 0 25p
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let sign = v(square)[0]
let evaluation = 2
while evaluation <= 10
  let expected = sign gt 0
  if evaluation - 2*floor(evaluation/2) > 0
    let expected = sign lt 0
  end
  let capture = 2.025e-9 + 4e-9*(evaluation + 1)
  let sample = capture + 2e-9
  let from = capture - 0.3e-9
  let level = -1
  meas tran level find v(dec) at=$&sample
  if level < -0.5
    echo error: dec was not read after evaluation $&evaluation
    quit 1
  end
  if (expected = 1 and level < high) or (expected = 0 and level > low)
    let errors = {$keep}.dec_capture_errors + 1
    let {$keep}.dec_capture_errors = errors
  end
  let clock_rise = -1
  let change = -1
  meas tran clock_rise when v(clk)=half rise=1 td=$&from
  if expected = 1
    meas tran change when v(out)=high fall=1 td=$&clock_rise
  else
    meas tran change when v(out)=low rise=1 td=$&clock_rise
  end
  if clock_rise < 0 or change < 0
    echo error: out did not change after the rising edge that took evaluation $&evaluation
    quit 1
  end
  let held = 1e12*(change - clock_rise)
  let worst = {$keep}.dec_hold_ps
  if held < worst
    let {$keep}.dec_hold_ps = held
  end
  let evaluation = evaluation + 1
end

* registers' setup and hold, bisected on every register at once
* A register passes when its slave switches exactly twice after the clock edge before its first
* test edge, each time within push_limit of its time with leads of 2 ns. Step 0 takes those
* times, and each later step halves every register's interval.
setplot $keep
alterparam clocked = 0
let step = 0
while step < 9
  let index = 0
  foreach register sel pre chg upf parkf shf upc parkc shc dec
    if step > 0
      let {$keep}.lead_setup[index] = ({$keep}.setup_pass[index] + {$keep}.setup_fail[index])/2
      let {$keep}.lead_hold[index] = ({$keep}.hold_pass[index] + {$keep}.hold_fail[index])/2
    end
    let value = {$keep}.lead_setup[index]
    alterparam su_$register = $&value
    let value = {$keep}.lead_hold[index]
    alterparam ho_$register = $&value
    let index = index + 1
  end
  reset
  tran 10p 18n 0 25p
  let half = v(vdd)[0]/2
  let push = {$keep}.push_limit
  let falling = -1
  let rising = -1
  meas tran falling when v(clkr)=half fall=1 td=11.9n
  meas tran rising when v(clkr)=half rise=1 td=9.9n
  let index = 0
  foreach register sel pre chg upf parkf shf upc parkc shc dec
    let from = 7.525e-9
    let edge_time = falling
    if index = 9
      let from = 5.525e-9
      let edge_time = rising
    end
    let setup_first = -1
    let setup_second = -1
    let setup_third = -1
    let hold_first = -1
    let hold_second = -1
    let hold_third = -1
    meas tran setup_first when v(xsu.s$register)=half cross=1 td=$&from
    meas tran setup_second when v(xsu.s$register)=half cross=2 td=$&from
    meas tran setup_third when v(xsu.s$register)=half cross=3 td=$&from
    meas tran hold_first when v(xho.s$register)=half cross=1 td=$&from
    meas tran hold_second when v(xho.s$register)=half cross=2 td=$&from
    meas tran hold_third when v(xho.s$register)=half cross=3 td=$&from
    let was_fall = {$keep}.nominal_fall[index]
    let was_rise = {$keep}.nominal_rise[index]
    if step = 0
      let was_fall = setup_first
      let was_rise = setup_second
    end
    let setup_good = (setup_first gt 0) and (setup_second gt 0) and (setup_third lt 0)
    let setup_good = setup_good and (abs(setup_first - was_fall) le push)
    let setup_good = setup_good and (abs(setup_second - was_rise) le push)
    let hold_good = (hold_first gt 0) and (hold_second gt 0) and (hold_third lt 0)
    let hold_good = hold_good and (abs(hold_first - was_fall) le push)
    let hold_good = hold_good and (abs(hold_second - was_rise) le push)
    if step = 0
      if setup_good = 0 or hold_good = 0
        echo error: register $register did not take data pulses with leads of 2 ns
        quit 1
      end
      let {$keep}.nominal_fall[index] = setup_first
      let {$keep}.nominal_rise[index] = setup_second
      let {$keep}.clock_to_slave_ps[index] = 1e12*(setup_first - edge_time)
    else
      let lead = {$keep}.lead_setup[index]
      if setup_good = 1
        let {$keep}.setup_pass[index] = lead
      else
        let {$keep}.setup_fail[index] = lead
      end
      let lead = {$keep}.lead_hold[index]
      if hold_good = 1
        let {$keep}.hold_pass[index] = lead
      else
        let {$keep}.hold_fail[index] = lead
      end
    end
    let index = index + 1
  end
  if step = 0
    let output_rise = -1
    meas tran output_rise when v(su_dec)=half rise=1 td=$&rising
    if output_rise < 0
      echo error: dec of the setup copy did not rise
      quit 1
    end
    let {$keep}.dec_clock_to_output_ps = 1e12*(output_rise - rising)
  end
  let step = step + 1
end

* figures
* A register's setup is its least passing lead, and its hold is 4 ns less its largest.
setplot $keep
let setup_ps = 1e12*setup_pass
let hold_ps = 1e12*(4e-9 - hold_pass)
let index = 0
foreach register sel pre chg upf parkf shf upc parkc shc dec
  let setup_value = setup_ps[index]
  let hold_value = hold_ps[index]
  let clock_value = clock_to_slave_ps[index]
  echo register $register: setup $&setup_value ps, hold $&hold_value ps, clock to slave $&clock_value ps
  let index = index + 1
end
let ctrl_setup_ps = vecmax(setup_ps[0,8])
let ctrl_hold_ps = vecmax(hold_ps[0,8])
let dec_setup_ps = setup_ps[9]
let dec_hold_requirement_ps = hold_ps[9]
let setup_margin_ps = 1e12*(4e-9 - late_delay) - ctrl_setup_ps
let hold_margin_ps = 300 - ctrl_hold_ps
let dec_hold_margin_ps = dec_hold_ps - dec_hold_requirement_ps
print share_gap_ps edge_shift_ps reset_share_gap_ps ctrl_setup_ps ctrl_hold_ps setup_margin_ps
+ hold_margin_ps dec_capture_errors dec_hold_ps dec_setup_ps dec_hold_requirement_ps
+ dec_hold_margin_ps dec_clock_to_output_ps
.endc
.end
