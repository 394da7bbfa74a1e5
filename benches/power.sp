Roltrim power at 250 MHz in the background, controller on transistors
.include ../circuits/roltrim_analog.spice
.include ../build/rtl/power/roltrim_ctrl_cells.spice

.param vcm=0.9
.param tclk=4n

* timeline
* The controller here is the copy that make syn builds with a preset of 8 clocks (charging for
* 4) in place of the RTL's 448, because the count only delays the background that is measured.
* The search starts from the preset with vcal on inn, so it reaches ready in about a hundred
* clocks. Power is averaged over one background period of 16 clocks, a slot after ready.
.param t_on=0.6u k_rel=4 k_end=144
.param t_rel={t_on+(k_rel+0.5)*tclk} t_end={t_on+k_end*tclk}

* supplies: analog with ibias, and the controller's own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ib vdd ibias 10u

* clock with real edges
vclk clk 0 pulse(0 {vdd} {t_on} 50p 50p {tclk/2-50p} {tclk})

* reset and run
vrst rst_n 0 pwl(0 0 {t_rel} 0 {t_rel+100p} {vdd})
vrun run 0 {vdd}

* the clock period as a node, for the control block below
vperiod period 0 {tclk}
rperiod period 0 1meg

* inputs through 1 kOhm: inp alternates 1 mV about inn at the falling edges
vinn inns 0 {vcm}
rinn inns inn 1k
rcal inns vcal 1k
vinp inps 0 pulse({vcm-1m} {vcm+1m} {t_on+tclk/2} 20p 20p {tclk-20p} {2*tclk})
rinp inps inp 1k

* circuit and controller
* The controller takes the decision from the drivers' decision register.
xdut vdd 0 inp inn vcal ibias clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out dec
+ roltrim_analog
xctl clk rst_n run dec sel_cal cal ready preset charge up_f park_f share_f up_c park_c share_c vddc 0
+ roltrim_ctrl_cells

* controller pins' wire loads
cwo out 0 5f
cwd dec 0 5f
cwr ready 0 5f
cwc cal 0 5f

.tran 50p {t_end} 0 0.5n

.control
set num_threads=1
run
let vsupply = v(vdd)[0]
let half = vsupply/2
let tclk = v(period)[0]
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1
if ready_at < 0
  echo error: ready did not rise
  quit 1
end
let window_from = ready_at + 16*tclk
let window_to = window_from + 16*tclk
if window_to > tran1.time[length(tran1.time)-1]
  echo error: ready came too late for a 16-clock window
  quit 1
end
meas tran analog_ua avg i(vdd) from=$&window_from to=$&window_to
meas tran ctrl_ua avg i(vddc) from=$&window_from to=$&window_to
let analog_mw = -analog_ua*vsupply*1e3
let ctrl_mw = -ctrl_ua*vsupply*1e3

* Each supply must deliver power. A sum with one term lost or of the wrong sign
* could still lie between the row's bounds.
if analog_mw <= 0 or ctrl_mw <= 0
  echo error: a supply delivers no power
  quit 1
end
let power_mw = analog_mw + ctrl_mw
let ctrl_share_pct = 100*ctrl_mw/power_mw
let ready_ns = ready_at*1e9
print ready_ns analog_mw ctrl_mw power_mw ctrl_share_pct
let vin = v(inps)-v(inns)
let watch = (time gt window_from) * (time lt window_to)
wrdata power.dat v(clk) v(out) v(cal) vin watch
quit
.endc

.end
