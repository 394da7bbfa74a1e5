* stand-in for the analog top and the controller in the power bench
* ready rises at t_ready. Each supply draws a static current and one in proportion to the
* clock, which averages to half of it over whole clocks. Over the 16 clocks from the 16th
* after ready the analog supply also draws a ramp that averages to zero only over all 16,
* and outside them it draws extra.
rib ibias 0 1k
vready ready 0 pwl(0 0 {t_ready} 0 {t_ready+100p} {vdd})
vout out 0 0
vcalout cal 0 0
.param window_from={t_ready+50p+16*tclk}
ba vdd 0 i = {analog} + {analog_clock}*v(clk)/{vdd}
+ + ({extra} + ({ramp}*(time - window_from - 8*tclk)/(8*tclk) - {extra})*v(inside))
bc vddc 0 i = {ctrl} + {ctrl_clock}*v(clk)/{vdd}
binside inside 0 v = u(time - window_from + tclk/2) - u(time - window_from - 16.5*tclk)
