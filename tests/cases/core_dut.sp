* stand-in for roltrim_analog in the core bench: linear preamp with a 0.2 mV output offset,
* and clkl the clock 0.1 ns late through a matched line; the test adds outa, outb and out
rib ibias 0 1k
bop xdut.xcore.op 0 v = 0.9 + 4*(v(inp) - v(inn)) + 2e-4
bon xdut.xcore.on 0 v = 0.9 - 4*(v(inp) - v(inn))
tclkl clk 0 xdut.clkl 0 z0=50 td=0.1n
rclkl xdut.clkl 0 50
