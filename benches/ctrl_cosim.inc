* roltrim_ctrl_model: the controller rtl/roltrim_ctrl.sv co-simulated by
* ngspice's d_cosim with Icarus Verilog (ivlng). Build the image first:
* make rtl (writes build/rtl/roltrim_ctrl.vvp). The deck must define .param vdd.
* The sign-off tool replaces $ROOT below by the project root; by hand, from the
* repository root:  sed "s|\$ROOT|$PWD|" benches/ctrl_cosim.inc > /tmp/ctrl_cosim.inc
*
* Port order: ivlng takes the top module's ports in declaration order and
* maps the device's first (input) vector onto its input ports and the second
* (output) vector onto its output ports, each in that order; input and output
* ports are counted separately, so only the order within each list matters
* (a vector port would take consecutive bits, most significant first).
* make rtl checks that roltrim_ctrl declares clk rst_n run dec, then
* sel_cal cal ready preset charge up_f park_f share_f up_c park_c share_c.
*
* Levels are taken between each pin and vss. The input threshold is vdd/2
* with in_low = in_high, so no input, clk above all, ever passes through an
* unknown state (an x on clk would count as an extra edge in Verilog).
*
* Output delays
* ctrl_delay is the delay from a clock edge to the pins that feed the drivers (sel_cal, preset,
* charge and the step controls). The drivers register them again at the next falling edge, so
* no switch edge depends on it as long as the registers' setup is met. Its default is the
* latest of them in the routed controller at slow (share_c, 2.32 ns).
* cal and ready feed only the user's logic and leave after status_delay. The errors count reads
* cal half a nanosecond after the falling edge, so status_delay must stay below that, and
* their real timing is left to the flow's requirement for the user's logic.
* dec comes from the drivers' decision register, which holds the last decision from one rising
* edge to the next.
.param ctrl_delay=2.3n status_delay=300p
.subckt roltrim_ctrl_model clk rst_n run dec sel_cal cal ready preset charge up_f park_f share_f up_c park_c share_c
+ vdd vss
Actrl_in [%vd(clk vss) %vd(rst_n vss) %vd(run vss) %vd(dec vss)] [d_clk d_rst_n d_run d_dec] roltrim_ctrl_adc
Actrl [d_clk d_rst_n d_run d_dec]
+ [e_sel_cal d_cal d_ready e_preset e_charge e_up_f e_park_f e_share_f e_up_c e_park_c e_share_c]
+ roltrim_ctrl_vlog
Adelay_sel_cal e_sel_cal d_sel_cal roltrim_ctrl_late
Adelay_preset e_preset d_preset roltrim_ctrl_late
Adelay_charge e_charge d_charge roltrim_ctrl_late
Adelay_up_f e_up_f d_up_f roltrim_ctrl_late
Adelay_park_f e_park_f d_park_f roltrim_ctrl_late
Adelay_share_f e_share_f d_share_f roltrim_ctrl_late
Adelay_up_c e_up_c d_up_c roltrim_ctrl_late
Adelay_park_c e_park_c d_park_c roltrim_ctrl_late
Adelay_share_c e_share_c d_share_c roltrim_ctrl_late
Actrl_out [d_sel_cal d_cal d_ready d_preset d_charge d_up_f d_park_f d_share_f d_up_c d_park_c d_share_c]
+ [%vd(sel_cal vss) %vd(cal vss) %vd(ready vss) %vd(preset vss) %vd(charge vss) %vd(up_f vss) %vd(park_f vss)
+ %vd(share_f vss) %vd(up_c vss) %vd(park_c vss) %vd(share_c vss)] roltrim_ctrl_dac
.model roltrim_ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model roltrim_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
.model roltrim_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/roltrim_ctrl.vvp"]
+ delay={status_delay}
* d_buffer takes no delay below 1 ps, which is added when the two delays are equal.
.model roltrim_ctrl_late d_buffer rise_delay={max(ctrl_delay-status_delay, 1p)}
+ fall_delay={max(ctrl_delay-status_delay, 1p)}
.ends roltrim_ctrl_model
