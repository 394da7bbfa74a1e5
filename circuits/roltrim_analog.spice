* Roltrim analog top
.include roltrim_core.spice
.include roltrim_caps.spice
.include roltrim_bias.spice
.include roltrim_retime.spice
.include roltrim_drive.spice
.include roltrim_sr.spice

.subckt roltrim_analog vdd vss inp inn vcal ibias clk sel_cal preset charge up_f park_f
+ share_f up_c park_c share_c out dec
xcore vdd vss inp inn vcal ibias vbnc vcas vmid hold injf injc clkl sel selb pre preb upbf parkf
+ shf shfb upbc parkc shc shcb outa outb roltrim_core
xcaps vss hold injf injc vmid roltrim_caps
xbias vdd vss ibias vbnc vcas vmid roltrim_bias
xchg vdd vss ibias chg chgb vmid roltrim_charge
xret vdd vss clk sel_cal preset charge up_f park_f share_f up_c park_c share_c out rsel rpre rchg
+ rupf rparkf rshf rupc rparkc rshc dec roltrim_retime
xdrv vdd vss clk rsel rpre rchg rupf rparkf rshf rupc rparkc rshc clkl sel selb pre
+ preb chg chgb upbf parkf shf shfb upbc parkc shc shcb roltrim_drive
xsr vdd vss outa outb out roltrim_sr
.ends roltrim_analog
