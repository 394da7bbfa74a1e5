* Roltrim StrongARM latch

.subckt roltrim_latch vdd vss op on clkl outa outb

* clocked tail
xtail s clkl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* lvt for overdrive at the preamp's output common mode. 20 um each takes the latch's own noise
* from 0.77 to 0.55 mV rms at fast, which wins back what the preamp cascode adds.
xin1 x op s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin2 y on s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cross-coupled pair
xn1 outa outb x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 outb outa y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while clk is low
xr1 outa clkl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 outb clkl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 x clkl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 y clkl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends roltrim_latch
