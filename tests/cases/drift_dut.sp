* stand-in for the drift bench's analog blocks
.subckt drift_stand_in_core inp inn trip gain
bop op 0 v = 0.9 + 0.5*v(gain)*(v(inp) - v(inn) - v(trip))
bon on 0 v = 0.9 - 0.5*v(gain)*(v(inp) - v(inn) - v(trip))
.ends drift_stand_in_core

.subckt drift_stand_in inp inn
vvmid vmid 0 0.9

* hold, drained by leak from 100 ns
* rhold gives the operating point a path to the hold, and at 1 TOhm it bends the leak's
* ramp by less than 1e-4 over the 50 us hold.
vrest rest vmid {hold_offset}
rhold hold rest 1e12
chold hold 0 {hold_cap}
ileak hold 0 pwl(0 0 100n 0 101n {leak})

* trip point and gain, stepped halfway through the hold
vtrip trip 0 pwl(0 {trip_before} 25u {trip_before} 25.001u {trip_after})
vgain gain 0 pwl(0 {gain_before} 25u {gain_before} 25.001u {gain_after})
xcore inp inn trip gain drift_stand_in_core
.ends drift_stand_in

xdut inp inn drift_stand_in
rib ibias 0 1k
vdec dec 0 0
