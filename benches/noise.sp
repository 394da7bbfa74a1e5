Roltrim input-referred noise estimate
.include ../circuits/roltrim_preamp.spice
.include ../circuits/roltrim_latch.spice
.include ../circuits/roltrim_trimgm.spice
.include ../circuits/roltrim_memsw.spice
.include ../circuits/roltrim_caps.spice
.include ../circuits/roltrim_bias.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* differential input through 1 kOhm each side
* The source resistors are noiseless here, and their share is printed apart.
vcm cm 0 0.9
vin d 0 0 ac 1
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0

* S on inp, vcal tied to inn
vsel sel 0 0
vselb selb 0 {vdd}

* memory idle, injection capacitors parked
vpre pre 0 0
vpreb preb 0 {vdd}
vupf upbf 0 {vdd}
vparkf parkf 0 {vdd}
vshf shf 0 0
vshfb shfb 0 {vdd}
vupc upbc 0 {vdd}
vparkc parkc 0 {vdd}
vshc shc 0 0
vshcb shcb 0 {vdd}

* The hold floats in use. A noiseless 10 MOhm sets its DC level to vmid
* and leaves it open to noise above about 1.3 kHz.
rhold hold vmid 10meg noisy=0

* latch at the start of integration
* The clock is high and the outputs and pair drains are held at their
* precharge level, so the input pair runs at its integration bias. The drains
* are reached by their flattened names, and the run stops below if the pair
* draws no current through vx. hx and hy turn the drain currents into
* voltages for the latch noise.
vclk clkl 0 {vdd}
vouta outa 0 {vdd}
voutb outb 0 {vdd}
vx xlat.x 0 {vdd}
vy xlat.y 0 {vdd}
hx ix 0 vx 1
hy iy 0 vy 1

* a lone load resistor to check the poly model's thermal noise
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po_1p41 l=18.2
icheck 0 rcheck 10u
btemp kelvin 0 v = temper + 273.15

* core blocks, wired as in the comparator core
* The sign-off run replaces the core by its extracted layout, while this
* estimate stays on the schematic, so the blocks are placed here one by one
* with the core's wire loads.
xpre vdd 0 inp inn inn sel selb ibias vbnc vcas op on roltrim_preamp
xlat vdd 0 op on clkl outa outb roltrim_latch
xtrim 0 hold vmid ibias op on roltrim_trimgm
xmem vdd 0 hold vmid injf injc upbf parkf shf shfb upbc parkc shc shcb pre preb roltrim_memsw
cwop op 0 5f
cwon on 0 5f
cwh hold 0 5f
cwa outa 0 3f
cwb outb 0 3f
cwk clkl 0 5f

xcaps 0 hold injf injc vmid roltrim_caps
xbias vdd 0 ibias vbnc vcas vmid roltrim_bias

.control
set num_threads=1

* operating point
op
set opplot = $curplot
let drain_ua = 1e6*abs(i(vx))
let threshold = @m.xlat.xn1.msky130_fd_pr__nfet_01v8[vth]
let rcheck_ohm = v(rcheck)/10u
if drain_ua < 10
  echo error: the latch pair carries no current so its drains are not held
  quit 1
end

* gain, poles and latch transconductance
* pole_hz includes the source resistors and S on the preamp gates, and
* output_pole_hz is that of the preamp outputs alone.
ac dec 20 1k 100g
set acplot = $curplot
let vout = mag(v(op,on))
let iout = mag(v(ix,iy))
let gain = vout[0]
let latch_gm = iout[0]/gain
let corner = gain/sqrt(2)
meas ac pole_hz when vout=corner
let stage = vout/mag(v(xpre.gp,xpre.gn))
let stage_corner = stage[0]/sqrt(2)
meas ac output_pole_hz when stage=stage_corner

* capacitance on the pair drains
alter vin ac = 0
alter vx ac = 1
ac lin 1 1g 1g
set cxplot = $curplot
let cx = abs(imag(i(vx)))/(2*pi*1e9)
alter vx ac = 0
alter vin ac = 1

* The latch integrates its pair current on cx until x has fallen by the
* threshold of the cross-coupled nmos. Taking only this first phase keeps the
* window short, so the latch term errs high.
let tint = cx*{$opplot}.threshold/({$opplot}.drain_ua*1e-6)

* preamp output noise
noise v(op,on) vin dec 20 1k 100g 1
set quietplot = $curplot
let total = onoise_total^2

* contributions by group
* A device name that is not found is an ngspice error, which voids the run.
let pair = 0
foreach dev xinp xinn
  let pair = pair + onoise_total.m.xpre.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end

let loads = 0
foreach dev xrlp.x0.rbody xrlp.x0.rhead xrln.x0.rbody xrln.x0.rhead
  let loads = loads + onoise_total_r.xpre.{$dev}^2
end

* The cascode's noise reaches the outputs above their pole through the capacitance on the pair
* drains, so it is counted apart from the pair. xcr sets its gate.
let cascode = 0
foreach dev xcan xcap xcr
  let cascode = cascode + onoise_total.m.xpre.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end

let trim = onoise_total_r.xtrim.xrdeg.x0.rbody^2 + onoise_total_r.xtrim.xrdeg.x0.rhead^2
foreach dev xpa.msky130_fd_pr__nfet_01v8_lvt xpb.msky130_fd_pr__nfet_01v8_lvt xta.msky130_fd_pr__nfet_01v8 xtb.msky130_fd_pr__nfet_01v8
  let trim = trim + onoise_total.m.xtrim.{$dev}^2
end

let switches = 0
foreach dev xsin xscn xdin xdcn
  let switches = switches + onoise_total.m.xpre.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach dev xsip xscp xdip xdcp
  let switches = switches + onoise_total.m.xpre.{$dev}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach dev xrdf xrdc xscn
  let switches = switches + onoise_total.m.xmem.{$dev}.msky130_fd_pr__nfet_01v8^2
end
foreach dev xruf xruc
  let switches = switches + onoise_total.m.xmem.{$dev}.msky130_fd_pr__pfet_01v8^2
end
foreach dev xsfn xpsn
  let switches = switches + onoise_total.m.xmem.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach dev xsfp xscp xpsp
  let switches = switches + onoise_total.m.xmem.{$dev}.msky130_fd_pr__pfet_01v8_lvt^2
end

let bias = onoise_total.m.xpre.xtc.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xpre.xtb.msky130_fd_pr__nfet_01v8^2
foreach dev xrc xr0 xm1 xcg
  let bias = bias + onoise_total.m.xbias.{$dev}.msky130_fd_pr__nfet_01v8^2
end
foreach dev xp0 xp1 xp2 xp3
  let bias = bias + onoise_total.m.xbias.{$dev}.msky130_fd_pr__pfet_01v8^2
end
foreach dev xd1 xd2
  let bias = bias + onoise_total.m.xbias.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end

* the rest, mostly the latch's own noise coupled back onto op and on
let other = total - pair - loads - cascode - trim - switches - bias

* source resistors noisy
alter rsp noisy = 1
alter rsn noisy = 1
noise v(op,on) vin dec 20 1k 100g 1
set sourceplot = $curplot
let source = onoise_total^2 - {$quietplot}.total
alter rsp noisy = 0
alter rsn noisy = 0

* poly resistor noise against 4kTR
noise v(rcheck) vin dec 1 1meg 10meg 1
setplot previous
set polyplot = $curplot
let poly_noise_ratio = onoise_spectrum[0]/sqrt(4*1.380649e-23*{$opplot}.kelvin*{$opplot}.rcheck_ohm)
if poly_noise_ratio < 0.95 or poly_noise_ratio > 1.05
  echo error: the poly resistor model does not give its thermal noise
  quit 1
end

* latch pair current noise
* Referred to the latch input by its transconductance and weighted by the
* integration window, |sinc(pi f tint)|^2.
noise v(ix,iy) vin dec 20 1k 100g 1
setplot previous
let current = 0
foreach dev xin1.msky130_fd_pr__nfet_01v8_lvt xin2.msky130_fd_pr__nfet_01v8_lvt xtail.msky130_fd_pr__nfet_01v8
  let current = current + onoise.m.xlat.{$dev}^2
end
let arg = pi*frequency*{$cxplot}.tint
let window = (sin(arg)/arg)^2
let latch_in = integ(current*window/{$acplot}.latch_gm^2)

* figures, input-referred in uV
let gain = {$acplot}.gain
let pole_mhz = {$acplot}.pole_hz/1e6
let output_pole_mhz = {$acplot}.output_pole_hz/1e6
let preamp_uv = 1e6*sqrt({$quietplot}.total)/gain
let pair_uv = 1e6*sqrt({$quietplot}.pair)/gain
let loads_uv = 1e6*sqrt({$quietplot}.loads)/gain
let cascode_uv = 1e6*sqrt({$quietplot}.cascode)/gain
let trim_uv = 1e6*sqrt({$quietplot}.trim)/gain
let switches_uv = 1e6*sqrt({$quietplot}.switches)/gain
let bias_uv = 1e6*sqrt({$quietplot}.bias)/gain
let other_uv = 1e6*sqrt(abs({$quietplot}.other))/gain
let latch_in_uv = 1e6*sqrt(latch_in[length(latch_in)-1])
let latch_uv = latch_in_uv/gain
let noise_uv = sqrt(preamp_uv^2 + latch_uv^2)
let source_uv = 1e6*sqrt({$sourceplot}.source)/gain
let drain_ua = {$opplot}.drain_ua
let latch_gm_ms = 1e3*{$acplot}.latch_gm
let cx_ff = 1e15*{$cxplot}.cx
let tint_ps = 1e12*{$cxplot}.tint
let poly_noise_ratio = {$polyplot}.poly_noise_ratio

echo noise_uv is an estimate from .noise since devices are silent in transient
echo the latch term is its pair current noise averaged over tint
print gain pole_mhz output_pole_mhz noise_uv preamp_uv pair_uv loads_uv cascode_uv trim_uv switches_uv bias_uv
print latch_uv latch_in_uv other_uv source_uv
print drain_ua latch_gm_ms cx_ff tint_ps poly_noise_ratio
.endc
.end
