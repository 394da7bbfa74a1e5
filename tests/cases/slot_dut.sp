* stand-in for the analog blocks: S moves 0.6 ns after the falling edge at 16 ns once
* sel_cal is high, the gates settle exponentially from then, and a residual appears after
* 21 ns, both in proportion to the step between inp and inn. The preamp output carries a
* further error.
.param s_time=16.625n
rib ibias 0 1k
bsel sel 0 v = v(sel_cal) > 0.5*{vdd} ? {vdd}*u(time - s_time) : 0
bgp xcore.xpre.gp 0 v = v(inp) - (v(inp) - v(inn))*u(time - s_time)*(1 - exp(-(time - s_time)/{tau})) + (v(inp) - v(inn))/0.05*{residual}*u(time - 21n)
bgn xcore.xpre.gn 0 v = v(inn)
bop xcore.op 0 v = 0.9 + 4*(v(xcore.xpre.gp) - v(xcore.xpre.gn)) + 3e-4 + 4*(v(inp) - v(inn))/0.05*{extra}*u(time - 21n)
bon xcore.on 0 v = 0.9 - 4*(v(xcore.xpre.gp) - v(xcore.xpre.gn)) - 4*(v(inp) - v(inn))/0.05*{extra}*u(time - 21n)
