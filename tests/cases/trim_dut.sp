* Stand-in for the trim bench's circuit and controller: a continuous comparator whose trip
* point (inp - inn - vos) is untrimmed until ready rises, level_a after it, and level_b once
* run rises again after the hold, when the fine capacitor's share pin pulses.
.subckt standin_dut vdd
rvmid1 vdd vmid 1k
rvmid2 vmid 0 1k
rhold vmid hold 1
.ends standin_dut
xdut vdd standin_dut
rbias ibias 0 50k

vready ready 0 pwl(0 0 {ready_at} 0 {ready_at+100p} {vdd})
vpreset preset 0 pwl(0 {vdd} {preset_fall} {vdd} {preset_fall+100p} 0)
vcharge charge 0 pwl(0 {vdd} {t_rel+100n} {vdd} {t_rel+100.1n} 0)
vcalflag cal 0 0

cacc acc 0 1p
racc acc 0 1e9
bacc 0 acc i = (v(run) > {vdd/2} && time > v(t_hold_n) + 1n) ? 1m : 0
* the share of the fine step that the loop takes in the slot, unless share_on is 0
bshare share_f 0 v = (v(acc) > 0.5 && v(acc) < 3) ? {share_on*vdd} : 0
btrip trip 0 v = time < {ready_at} ? {untrimmed} : {level_a} + ({level_b} - {level_a})*min(v(acc), 1)
bout out 0 v = (v(inp) - v(inn) - v(vosn) - v(trip)) > 0 ? {vdd} : 0
