* Roltrim memory capacitors

.subckt roltrim_caps vss hold injf injc vmid

* hold, 12 pF stacked
* Top plate first: the shared metal 4 is vss, and hold is on metal 3 and metal 5.
xch3 vss hold sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
xch4 hold vss sky130_fd_pr__cap_mim_m3_2 w=54.6 l=54.6

* fine injection, about 4 fF
xcf injf vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25

* coarse injection, 32 times fine
* 128 steps of 16 times fine reach only about 20 mV at slow, where K falls to 0.08
xcc injc vss sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* vmid filter
* large, because S switching kicks vmid through the trim pair and the diode stack is slow
xcm vmid vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* wire loads
cwh hold vss 10f
cwf injf vss 1f
cwc injc vss 2f

.ends roltrim_caps
