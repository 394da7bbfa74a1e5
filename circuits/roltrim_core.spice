* Roltrim comparator core
.include roltrim_preamp.spice
.include roltrim_latch.spice
.include roltrim_trimgm.spice
.include roltrim_memsw.spice

.subckt roltrim_core vdd vss inp inn vcal vbn vbnc vcas vmid hold injf injc clkl sel selb
+ pre preb upbf parkf shf shfb upbc parkc shc shcb outa outb
xpre vdd vss inp inn vcal sel selb vbn vbnc vcas op on roltrim_preamp
xlat vdd vss op on clkl outa outb roltrim_latch
xtrim vss hold vmid vbn op on roltrim_trimgm
xmem vdd vss hold vmid injf injc upbf parkf shf shfb upbc parkc shc shcb pre preb roltrim_memsw

.ends roltrim_core
