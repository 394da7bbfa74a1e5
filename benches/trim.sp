Roltrim trim: power-up, untrimmed trip point, start-up search, background, residual
.include ../circuits/roltrim_analog.spice
.include ctrl_cosim.inc

.param vos=0.02
.param rinp=1000 rinn=1000 tie=0
.param warm=0 steady=0
.param vcm=0.9
.param tclk=4n

* timeline
* Everything starts at 0 V and the clock runs from the start. Edge k rises at t_base + k tclk,
* where t_base is 0, or the second reset of a warm run. rst_n rises a quarter clock before
* edge 16. n_preset must equal the controller's PRESET_CLOCKS, and the run stops with an
* error if the preset ends anywhere else.
.param n_preset=448 n_track=48 n_track_b=32

* pipeline
* Every control reaches its switch at the falling edge after the controller's (reg_lag), and a
* step launched at falling edge L shares until rising edge L+4, whose decision the controller
* takes at falling edge L+5 (step_clocks).
.param reg_lag=1 step_clocks=5 coarse_max=128 fine_max=48

* a steady input runs through 17 calibration slots
.param n_bg={steady != 0 ? 272 : 64}
.param k_rel=15.75 k_pre={15.5+n_preset} k_fine={k_pre-16} k_trk1={k_pre+reg_lag+2.5}
.param k_u={k_trk1+n_track} k_run={k_u+1.75}

* The longest start-up search takes every coarse and fine step. The background window, the
* hold and the second and third trackers follow ready, so the control block places them.
.param k_search={(coarse_max+fine_max)*step_clocks+16}

* warm start
* A warm run first trims against 100 mV on vcal, beyond the trim range, so the coarse search
* saturates and leaves the hold near the rail on the side of warm. Edge k_warm comes after
* every coarse step has reached its switches, and there rst_n falls for the second trim at vos.
* This doubles the run, but an initial condition on the hold would start the rest of the
* circuit from a state that no user reaches. The first trim needs vcal's own source (tie = 0).
.param warm_on={abs(warm) > 0.5 ? 1 : 0}
.param k_warm={16+n_preset+step_clocks*coarse_max+16}
.param t_base={warm_on*k_warm*tclk}
.param t_rel1={warm_on ? k_rel*tclk : 1e-9} t_cut={warm_on ? t_base : 2e-9}
.param v_first={warm_on*vdd} vos_first={warm_on ? 0.1*warm : vos}

.param t_rel={t_base+k_rel*tclk} t_pre={t_base+k_pre*tclk} t_fine={t_base+k_fine*tclk}
.param t_trk1={t_base+k_trk1*tclk} t_u={t_base+k_u*tclk} t_run={t_base+k_run*tclk}
.param t_stop={t_run+(k_search+n_bg+n_track+n_track_b+80)*tclk}

* supplies and bias
* The supply ramps in 10 ns, and the clock follows it.
vdd vdd 0 pwl(0 0 10n {vdd})
ib vdd ibias 10u

* clock with real edges
vclkr clkr 0 pulse(0 1 0 50p 50p {tclk/2-50p} {tclk})
bclk clk 0 v = v(vdd)*v(clkr)

* times set at ready
* Each starts beyond the end of the run, and the control block moves it once ready has risen.
vtbg t_bg_n 0 {t_stop}
vthold t_hold_n 0 {t_stop}
vttrk2 t_trk2_n 0 {t_stop}
vtr t_r_n 0 {t_stop}
vtone t_one_n 0 {t_stop}
vttrk3 t_trk3_n 0 {t_stop}
vtr3 t_r3_n 0 {t_stop}

* reset and run
* A warm run holds run high through its first trim. After the second tracker run is high once
* more for exactly one calibration slot, so that the loop takes the other level of its limit
* cycle for the third tracker.
vrst rst_n 0 pwl(0 0 {t_rel1} 0 {t_rel1+100p} {v_first} {t_cut} {v_first} {t_cut+100p} 0 {t_rel} 0
+ {t_rel+100p} {vdd})
vrun run_up 0 pwl(0 {v_first} {t_cut} {v_first} {t_cut+100p} 0 {t_run} 0 {t_run+100p} {vdd})
brun run 0 v = v(run_up)*(1 - max(min((time - v(t_hold_n))/100p, 1), 0)
+ + max(min((time - v(t_one_n))/100p, 1), 0) - max(min((time - v(t_one_n) - {7*tclk})/100p, 1), 0))

* inputs
* vcal sits vos above inn through its own 1 kOhm, or with tie = 1 is wired to the inn pin as in
* use, where vos has no effect. vosn is the calibration level that offsets are quoted against.
.param r_cal={tie > 0.5 ? 1e15 : 1000} r_tie={tie > 0.5 ? 1m : 1e15}
.param vos_cal={tie > 0.5 ? 0 : vos}
vinn inns 0 pwl(0 0 10n {vcm})
rinn inns inn {rinn}
vcal vcals inns pwl(0 {vos_first} {t_cut} {vos_first} {t_cut+100p} {vos})
rcal vcals vcal {r_cal}
rtie vcal inn {r_tie}
vvos vosn 0 {vos_cal}
binp inps 0 v = v(inns) + v(vosn) + v(sel1)*v(trk1) + v(sel2)*(v(trk2) + v(trk3)) + v(pat)
rinp inps inp {rinp}

* trip-point trackers
* Each is an ideal integrator stepped once a clock against the decision, by a step that
* starts near 8 mV and shrinks by 18% a clock. It reaches about 40 mV and ends with steps
* under 1 uV, and the control block prints the swing of its last 4 clocks as its resolution.
* The third starts from the second's trip point with 1 mV steps, for the other level of the
* limit cycle, one fine step away.
* Note that six trackers run one after another on one held trim at tt (vos = +20 mV) read
* from -18 to -37 uV, with this schedule or with 2 mV steps shrinking by 5% a clock over 150
* clocks, so the comparator itself repeats to about 20 uV there.
.param trk_step=9m trk_decay=0.2 tau_trk={tclk/trk_decay} i_trk={trk_step*1p/0.52n}
vsel1 sel1 0 pwl(0 1 {t_u} 1 {t_u+10p} 0)
bsel2 sel2 0 v = time > v(t_trk2_n) - {tclk} ? 1 : 0
vwin twin 0 pulse(0 1 2.5n 20p 20p 0.5n {tclk})
bgain1 gain1 0 v = (time > {t_trk1} && time < {t_u}) ? exp(-(time-{t_trk1})/{tau_trk}) : 0
bgain2 gain2 0 v = (time > v(t_trk2_n) && time < v(t_r_n)) ? exp(-(time-v(t_trk2_n))/{tau_trk}) : 0
ctrk1 trk1 0 1p
rtrk1 trk1 0 1e12
btrk1 0 trk1 i = {i_trk}*v(twin)*v(gain1)*(v(out) > {vdd/2} ? -1 : 1)
ctrk2 trk2 0 1p
rtrk2 trk2 0 1e12
btrk2 0 trk2 i = {i_trk}*v(twin)*v(gain2)*(v(out) > {vdd/2} ? -1 : 1)
bgain3 gain3 0 v = (time > v(t_trk3_n) && time < v(t_r3_n)) ? exp(-(time-v(t_trk3_n))/{tau_trk}) : 0
ctrk3 trk3 0 1p
rtrk3 trk3 0 1e12
btrk3 0 trk3 i = {i_trk*1m/trk_step}*v(twin)*v(gain3)*(v(out) > {vdd/2} ? -1 : 1)

* background inputs
* +-1 mV about the calibration level, changed at falling edges, or a steady level. The sign
* alternates every clock and the whole pattern flips every 16 clocks, so the decisions after
* successive slots take both signs.
.param pat_on={steady != 0 ? 0 : 1}
bpat pat 0 v = (time > v(t_bg_n) - {tclk} && time < v(t_hold_n))
+ ? {pat_on}*1m*sgn(cos(pi*(time - {t_base})/{tclk}))*sgn(cos(pi*floor((time - {t_base} + {tclk/2})/{16*tclk})))
+ + {steady} : 0
bwatch watch 0 v = (time > v(t_bg_n) && time < v(t_hold_n)) ? 1 : 0

* circuit and controller
xdut vdd 0 inp inn vcal ibias clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out dec
+ roltrim_analog
xctl clk rst_n run dec sel_cal cal ready preset charge up_f park_f share_f up_c park_c share_c vdd 0
+ roltrim_ctrl_model

* pause points for the control block
bfine fine 0 v = time > {t_fine} ? 1 : 0
bready ready_seen 0 v = time > {t_run} ? v(ready)/{vdd} : 0

* timeline values for the control block
.csparam period={tclk}
.csparam t_base={t_base}
.csparam t_rel={t_rel}
.csparam t_pre={t_pre}
* preset reaches its pin ctrl_delay after the edge that ends the count
.csparam preset_pin={t_pre+ctrl_delay}
.csparam t_u={t_u}
.csparam t_run={t_run}
.csparam n_bg={n_bg}
.csparam n_track={n_track}
.csparam n_track_b={n_track_b}
.csparam step_clocks={step_clocks}
.csparam reach={trk_step*exp(-trk_decay)/(1-exp(-trk_decay))}
.csparam trk_step_v={trk_step}
.csparam warm_on={warm_on}
.csparam tie={tie}

.save v(vdd) v(clk) v(out) v(cal) v(ready) v(preset) v(charge) v(inps) v(inns) v(vosn) v(watch)
+ v(trk1) v(trk2) v(trk3) v(xdut.vmid) v(xdut.hold) v(fine) v(ready_seen) v(share_f)
.options klu

* The step is held to 25 ps where decisions count, because the latch regenerates with a time
* constant of a few tens of picoseconds at fast. With steps of 35 ps or more the solver moved
* the latch's trip point by up to 0.6 mV input-referred in a short bench, and it moved
* differently for a steady input than for an alternating one, so the loop trimmed to the wrong
* point for the pattern. No decision counts in the preset, nor in a warm run's first trim,
* whose search saturates against 100 mV, so the control block lets the solver choose its own
* steps until t_fine, 16 clocks before the preset opens.
.tran 25p {t_stop} uic

.control
set num_threads=1
* XSPICE would otherwise force trtol to 1 and triple the run time
set xtrtol=7

* power-up and preset
* Without a tmax on the .tran line, tstep bounds the step unless nostepsizelimit is set when
* the run starts or resumes. The supply ramp keeps the bound: with free steps across it the
* solver stopped on a time step too small at fast, where the registers' first falling edge
* meets the end of the ramp.
stop when time > 40n
run
delete all
if time[length(time)-1] < 40n
  echo "Error: the run stopped during power-up"
  quit 1
end
set nostepsizelimit
stop when v(fine) > 0.5
resume
unset nostepsizelimit
delete all
if v(fine)[length(v(fine))-1] < 0.5
  echo "Error: the run stopped before the preset opened"
  quit 1
end

* untrimmed trip point and start-up search
* The run pauses once ready is past three quarters of vdd, so that its crossing of vdd/2 lies
* inside the data that the measure reads.
stop when v(ready_seen) > 0.75
resume
delete all
let half = v(vdd)[length(v(vdd))-1]/2
if v(ready_seen)[length(v(ready_seen))-1] < 0.75
  echo "Error: ready did not rise within the longest start-up search"
  quit 1
end
let ready_after_run = -1
meas tran ready_after_run when v(ready)=$&half rise=1 td=$&t_run
if ready_after_run < t_run
  echo "Error: the rise of ready was not measured"
  quit 1
end

* background window, hold, second tracker, one slot, third tracker
* The window opens on the first edge at least 16 clocks after ready that comes 9 clocks after
* a calibration decision (edges 15 modulo 16), so every run has its slots at the same places.
* run rises again 4 clocks before the first calibration evaluation at least 6 clocks after
* the second tracker, so that S and the step follow as in the background, and the third
* tracker starts 2 clocks after that step's share has ended.
let k_bg = 16*ceil(((ready_after_run - t_base)/period + 8)/16) + 8
let t_bg = t_base + k_bg*period
let t_hold = t_bg + (n_bg + 0.5)*period
let t_trk2 = t_hold + 5.5*period
let t_r = t_trk2 + (n_track - 1)*period
let k_slot = 16*ceil(((t_r - t_base)/period + 7)/16) - 1
let t_one = t_base + (k_slot - 4)*period
let t_trk3 = t_base + (k_slot + step_clocks + 1)*period
let t_r3 = t_trk3 + (n_track_b - 1)*period
let t_end = t_r3 + 10n
alter vtbg dc = $&t_bg
alter vthold dc = $&t_hold
alter vttrk2 dc = $&t_trk2
alter vtr dc = $&t_r
alter vtone dc = $&t_one
alter vttrk3 dc = $&t_trk3
alter vtr3 dc = $&t_r3
stop when time > $&t_end
resume
delete all
if time[length(time)-1] < t_r3
  echo "Error: the run ended before the third tracker"
  quit 1
end

* trip points
* The residual is read at both levels of the background's limit cycle, before and after the
* one slot, and the larger in magnitude is the figure.
meas tran untrimmed_v find v(trk1) at=$&t_u
meas tran residual_a_v find v(trk2) at=$&t_r
meas tran level_step_v find v(trk3) at=$&t_r3
let untrimmed_mv = 1000*untrimmed_v
let residual_a_mv = 1000*residual_a_v
let residual_b_mv = 1000*(residual_a_v + level_step_v)
let level_step_mv = 1000*level_step_v
let residual_mv = residual_a_mv + (abs(residual_b_mv) gt abs(residual_a_mv))*(residual_b_mv - residual_a_mv)
let settle_from = t_u - 4*period
meas tran trk1_max max v(trk1) from=$&settle_from to=$&t_u
meas tran trk1_min min v(trk1) from=$&settle_from to=$&t_u
let settle_from = t_r - 4*period
meas tran trk2_max max v(trk2) from=$&settle_from to=$&t_r
meas tran trk2_min min v(trk2) from=$&settle_from to=$&t_r
let settle_from = t_r3 - 4*period
meas tran trk3_max max v(trk3) from=$&settle_from to=$&t_r3
meas tran trk3_min min v(trk3) from=$&settle_from to=$&t_r3
let untrimmed_resolution_uv = 1e6*(trk1_max - trk1_min)
let residual_resolution_uv = 1e6*max(trk2_max - trk2_min, trk3_max - trk3_min)
if abs(untrimmed_v) > 0.9*reach or abs(residual_a_v) > 0.9*reach
  echo "Error: a trip point lies beyond the tracker's reach"
  quit 1
end
if abs(level_step_v) > 0.9e-3*reach/trk_step_v
  echo "Error: the limit cycle's other level lies beyond the third tracker's reach"
  quit 1
end
* A fine step near the rail it heads for is only a few microvolts, as small as the trackers
* repeat to, so the step in the slot is shown by its share at the controller's pin.
let one_share = -1
meas tran one_share when v(share_f)=$&half rise=1 td=$&t_one
if one_share < t_one or one_share > t_trk3
  echo "Error: the loop took no step in the slot between the second and third trackers"
  quit 1
end
if untrimmed_resolution_uv > 10 or residual_resolution_uv > 10
  echo "Error: a tracker had not settled to 10 uV"
  quit 1
end
print untrimmed_mv residual_mv residual_a_mv residual_b_mv level_step_mv
print untrimmed_resolution_uv residual_resolution_uv

let vin = v(inps)-v(inns)-v(vosn)
wrdata trim.dat v(clk) v(out) v(cal) vin v(watch)

* timeline checks
meas tran charge_at when v(charge)=$&half fall=1 td=$&t_rel
meas tran preset_at when v(preset)=$&half fall=1 td=$&t_rel
meas tran vmid_pre find v(xdut.vmid) at=$&t_pre
meas tran vmid_end find v(xdut.vmid) at=$&t_r
let vmid_settle_mv = 1000*(vmid_end - vmid_pre)
let ready_ns = (ready_after_run - t_rel)*1e9
let search_ns = (ready_after_run - t_run)*1e9
let charge_clocks = (charge_at - t_rel)/period + 0.25
let preset_clocks = (preset_at - t_rel)/period + 0.25
let wait_clocks = k_bg - (ready_after_run - t_base)/period
print vmid_settle_mv ready_ns search_ns charge_clocks preset_clocks wait_clocks
if abs(preset_at - preset_pin) > period/2
  echo "Error: the preset ended away from the n_preset clocks that the deck assumes"
  quit 1
end
if warm_on > 0.5
  if tie > 0.5
    echo "Error: a warm run trims first through vcal's own source, so it needs tie = 0"
    quit 1
  end
  meas tran warm_hold_v find v(xdut.hold) at=$&t_base
end

* in batch mode the deck's own analysis would run a second time after this block
quit
.endc
.end
