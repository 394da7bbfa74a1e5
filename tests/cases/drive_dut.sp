* stand-in for the drivers and the core: switch nets on fixed edges, clkl clkl_delay after clk,
* and slave nodes of the register copies that switch tcq after their edges when a register's
* data pulse keeps its setup and hold, and otherwise late or one clock early. One edge of parkc
* moves by skew times the change of the controls' delay. out and dec come from the test.
rib ibias 0 1k
vstand_clkl clkl 0 pulse(0 {vdd} {2n+clkl_delay} 50p 50p 1.95n 4n)
vstand_sel sel 0 pwl(0 0 20.4n 0 20.45n {vdd} 28.4n {vdd} 28.45n 0 40.4n 0 40.45n {vdd} 48.4n {vdd} 48.45n 0)
vstand_selb selb 0 pwl(0 {vdd} 20.4n {vdd} 20.45n 0 28.4n 0 28.45n {vdd} 40.4n {vdd} 40.45n 0 48.4n 0
+ 48.45n {vdd})
vstand_parkf parkf 0 pwl(0 {vdd} 16.3n {vdd} 16.35n 0 28.3n 0 28.35n {vdd} 36.3n {vdd} 36.35n 0 48.3n 0
+ 48.35n {vdd})
vstand_parkc parkc 0 pwl(0 {vdd} 20.3n {vdd} 20.35n 0 {32.3n+skew*(ctrl_delay-0.3n)} 0
+ {32.35n+skew*(ctrl_delay-0.3n)} {vdd} 40.3n {vdd} 40.35n 0 52.3n 0 52.35n {vdd})
vstand_upbf upbf 0 pwl(0 {vdd} 18.2n {vdd} 18.25n 0 {20n+up_end} 0 {20.05n+up_end} {vdd})
vstand_upbc upbc 0 pwl(0 {vdd} 22.2n {vdd} 22.25n 0 {24n+up_end} 0 {24.05n+up_end} {vdd})
vstand_shf shf 0 pwl(0 0 {24n+open} 0 {24.05n+open} {vdd} {26n+off_f} {vdd} {26.05n+off_f} 0 {44n+open} 0
+ {44.05n+open} {vdd} {46n+off_f} {vdd} {46.05n+off_f} 0)
vstand_shfb shfb 0 pwl(0 {vdd} {24n+open} {vdd} {24.05n+open} 0 {26n+off_fb} 0 {26.05n+off_fb} {vdd}
+ {44n+open} {vdd} {44.05n+open} 0 {46n+off_fb} 0 {46.05n+off_fb} {vdd})
vstand_shc shc 0 pwl(0 0 {28n+open} 0 {28.05n+open} {vdd} {30n+off_c} {vdd} {30.05n+off_c} 0 {48n+open} 0
+ {48.05n+open} {vdd} {50n+off_c} {vdd} {50.05n+off_c} 0)
vstand_shcb shcb 0 pwl(0 {vdd} {28n+open} {vdd} {28.05n+open} 0 {30n+off_cb} 0 {30.05n+off_cb} {vdd}
+ {48n+open} {vdd} {48.05n+open} 0 {50n+off_cb} 0 {50.05n+off_cb} {vdd})
vstand_pre pre 0 pwl(0 {vdd} 12.3n {vdd} 12.35n 0)
vstand_preb preb 0 pwl(0 0 12.3n 0 12.35n {vdd})

.param su_sel_at={12.025n+tcq+(su_sel >= setup_sel ? 0 : 50p)}
.param ho_sel_at={12.025n+tcq-(4n-ho_sel >= hold_sel ? 0 : 4n)}
vstand_sussel xsu.ssel 0 pwl(0 {vdd} {su_sel_at-10p} {vdd} {su_sel_at+10p} 0 {su_sel_at+4n-10p} 0
+ {su_sel_at+4n+10p} {vdd})
vstand_hossel xho.ssel 0 pwl(0 {vdd} {ho_sel_at-10p} {vdd} {ho_sel_at+10p} 0 {ho_sel_at+4n-10p} 0
+ {ho_sel_at+4n+10p} {vdd})
.param su_pre_at={12.025n+tcq+(su_pre >= setup_pre ? 0 : 50p)}
.param ho_pre_at={12.025n+tcq-(4n-ho_pre >= hold_pre ? 0 : 4n)}
vstand_suspre xsu.spre 0 pwl(0 {vdd} {su_pre_at-10p} {vdd} {su_pre_at+10p} 0 {su_pre_at+4n-10p} 0
+ {su_pre_at+4n+10p} {vdd})
vstand_hospre xho.spre 0 pwl(0 {vdd} {ho_pre_at-10p} {vdd} {ho_pre_at+10p} 0 {ho_pre_at+4n-10p} 0
+ {ho_pre_at+4n+10p} {vdd})
.param su_chg_at={12.025n+tcq+(su_chg >= setup_chg ? 0 : 50p)}
.param ho_chg_at={12.025n+tcq-(4n-ho_chg >= hold_chg ? 0 : 4n)}
vstand_suschg xsu.schg 0 pwl(0 {vdd} {su_chg_at-10p} {vdd} {su_chg_at+10p} 0 {su_chg_at+4n-10p} 0
+ {su_chg_at+4n+10p} {vdd})
vstand_hoschg xho.schg 0 pwl(0 {vdd} {ho_chg_at-10p} {vdd} {ho_chg_at+10p} 0 {ho_chg_at+4n-10p} 0
+ {ho_chg_at+4n+10p} {vdd})
.param su_upf_at={12.025n+tcq+(su_upf >= setup_upf ? 0 : 50p)}
.param ho_upf_at={12.025n+tcq-(4n-ho_upf >= hold_upf ? 0 : 4n)}
vstand_susupf xsu.supf 0 pwl(0 {vdd} {su_upf_at-10p} {vdd} {su_upf_at+10p} 0 {su_upf_at+4n-10p} 0
+ {su_upf_at+4n+10p} {vdd})
vstand_hosupf xho.supf 0 pwl(0 {vdd} {ho_upf_at-10p} {vdd} {ho_upf_at+10p} 0 {ho_upf_at+4n-10p} 0
+ {ho_upf_at+4n+10p} {vdd})
.param su_parkf_at={12.025n+tcq+(su_parkf >= setup_parkf ? 0 : 50p)}
.param ho_parkf_at={12.025n+tcq-(4n-ho_parkf >= hold_parkf ? 0 : 4n)}
vstand_susparkf xsu.sparkf 0 pwl(0 {vdd} {su_parkf_at-10p} {vdd} {su_parkf_at+10p} 0 {su_parkf_at+4n-10p} 0
+ {su_parkf_at+4n+10p} {vdd})
vstand_hosparkf xho.sparkf 0 pwl(0 {vdd} {ho_parkf_at-10p} {vdd} {ho_parkf_at+10p} 0 {ho_parkf_at+4n-10p} 0
+ {ho_parkf_at+4n+10p} {vdd})
.param su_shf_at={12.025n+tcq+(su_shf >= setup_shf ? 0 : 50p)}
.param ho_shf_at={12.025n+tcq-(4n-ho_shf >= hold_shf ? 0 : 4n)}
vstand_susshf xsu.sshf 0 pwl(0 {vdd} {su_shf_at-10p} {vdd} {su_shf_at+10p} 0 {su_shf_at+4n-10p} 0
+ {su_shf_at+4n+10p} {vdd})
vstand_hosshf xho.sshf 0 pwl(0 {vdd} {ho_shf_at-10p} {vdd} {ho_shf_at+10p} 0 {ho_shf_at+4n-10p} 0
+ {ho_shf_at+4n+10p} {vdd})
.param su_upc_at={12.025n+tcq+(su_upc >= setup_upc ? 0 : 50p)}
.param ho_upc_at={12.025n+tcq-(4n-ho_upc >= hold_upc ? 0 : 4n)}
vstand_susupc xsu.supc 0 pwl(0 {vdd} {su_upc_at-10p} {vdd} {su_upc_at+10p} 0 {su_upc_at+4n-10p} 0
+ {su_upc_at+4n+10p} {vdd})
vstand_hosupc xho.supc 0 pwl(0 {vdd} {ho_upc_at-10p} {vdd} {ho_upc_at+10p} 0 {ho_upc_at+4n-10p} 0
+ {ho_upc_at+4n+10p} {vdd})
.param su_parkc_at={12.025n+tcq+(su_parkc >= setup_parkc ? 0 : 50p)}
.param ho_parkc_at={12.025n+tcq-(4n-ho_parkc >= hold_parkc ? 0 : 4n)}
vstand_susparkc xsu.sparkc 0 pwl(0 {vdd} {su_parkc_at-10p} {vdd} {su_parkc_at+10p} 0 {su_parkc_at+4n-10p} 0
+ {su_parkc_at+4n+10p} {vdd})
vstand_hosparkc xho.sparkc 0 pwl(0 {vdd} {ho_parkc_at-10p} {vdd} {ho_parkc_at+10p} 0 {ho_parkc_at+4n-10p} 0
+ {ho_parkc_at+4n+10p} {vdd})
.param su_shc_at={12.025n+tcq+(su_shc >= setup_shc ? 0 : 50p)}
.param ho_shc_at={12.025n+tcq-(4n-ho_shc >= hold_shc ? 0 : 4n)}
vstand_susshc xsu.sshc 0 pwl(0 {vdd} {su_shc_at-10p} {vdd} {su_shc_at+10p} 0 {su_shc_at+4n-10p} 0
+ {su_shc_at+4n+10p} {vdd})
vstand_hosshc xho.sshc 0 pwl(0 {vdd} {ho_shc_at-10p} {vdd} {ho_shc_at+10p} 0 {ho_shc_at+4n-10p} 0
+ {ho_shc_at+4n+10p} {vdd})
.param su_dec_at={10.025n+tcq+(su_dec >= setup_dec ? 0 : 50p)}
.param ho_dec_at={10.025n+tcq-(4n-ho_dec >= hold_dec ? 0 : 4n)}
vstand_susdec xsu.sdec 0 pwl(0 {vdd} {su_dec_at-10p} {vdd} {su_dec_at+10p} 0 {su_dec_at+4n-10p} 0
+ {su_dec_at+4n+10p} {vdd})
vstand_hosdec xho.sdec 0 pwl(0 {vdd} {ho_dec_at-10p} {vdd} {ho_dec_at+10p} 0 {ho_dec_at+4n-10p} 0
+ {ho_dec_at+4n+10p} {vdd})
vstand_sudec su_dec 0 pwl(0 0 {10.025n+tcq+50p-10p} 0 {10.025n+tcq+50p+10p} {vdd})
