* stand-in for the core blocks of the noise bench
* The preamp is a transconductance into 10 kOhm poly-like loads with a pole capacitor. Only
* three kinds of source make noise: the loads' resistors, the drain of xpre.xinp and the
* drains of the latch pair xin1 and xin2. The MOSFETs are BSIM4 with channel noise off and
* flicker noise with af = ef = 0, which is white at kf/(coxe l^2) whatever the bias. Every
* other device that the bench names is a silent one with its terminals on ground. The models
* have no capacitance, so that the latch drains carry exactly c_x.
rib ibias 0 1k

.param coxe={3.9*8.85418e-12/4e-9} length=2u
.model quiet nmos level=54 version=4.5 toxe=4e-9 fnoimod=0 ntnoi=0 af=0 ef=0 kf=0
+ cgdo=0 cgso=0 cgbo=0 cf=0 cjswgs=0 cjswgd=0
+ vth0={vth_latch} k3=0 dvt0=0 dvt1=0 dvt0w=0 lpe0=0
.model loud_pair nmos level=54 version=4.5 toxe=4e-9 fnoimod=0 ntnoi=0 af=0 ef=0
+ cgdo=0 cgso=0 cgbo=0 cf=0 cjswgs=0 cjswgd=0
+ kf={s_pair*coxe*length*length}
.model loud_latch1 nmos level=54 version=4.5 toxe=4e-9 fnoimod=0 ntnoi=0 af=0 ef=0
+ cgdo=0 cgso=0 cgbo=0 cf=0 cjswgs=0 cjswgd=0
+ kf={s_latch1*coxe*length*length}
.model loud_latch2 nmos level=54 version=4.5 toxe=4e-9 fnoimod=0 ntnoi=0 af=0 ef=0
+ cgdo=0 cgso=0 cgbo=0 cf=0 cjswgs=0 cjswgd=0
+ kf={s_latch2*coxe*length*length}

* devices under the kit's inner names
.subckt nlvt_quiet d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b quiet w=1u l={length} ad=0 as=0 pd=0 ps=0
.ends
.subckt plvt_quiet d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b quiet w=1u l={length} ad=0 as=0 pd=0 ps=0
.ends
.subckt n_quiet d g s b
msky130_fd_pr__nfet_01v8 d g s b quiet w=1u l={length} ad=0 as=0 pd=0 ps=0
.ends
.subckt p_quiet d g s b
msky130_fd_pr__pfet_01v8 d g s b quiet w=1u l={length} ad=0 as=0 pd=0 ps=0
.ends
.subckt nlvt_pair d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b loud_pair w=1u l={length} ad=0 as=0 pd=0 ps=0
.ends
.subckt nlvt_latch1 d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b loud_latch1 w=1u l={length} ad=0 as=0 pd=0 ps=0
.ends
.subckt nlvt_latch2 d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b loud_latch2 w=1u l={length} ad=0 as=0 pd=0 ps=0
.ends
.subckt poly a b
x0 a b poly_body
.ends
.subckt poly_body a b
rbody a mid {r_body}
rhead mid b {r_head}
.ends

* poly resistor for the bench's thermal noise check
.subckt sky130_fd_pr__res_high_po_1p41 p m b l=1
rpoly p m {l*1k}
.ends

* preamp
.subckt standin_preamp inp inn op on
egp gp 0 inp 0 1
egn gn 0 inn 0 1
gop 0 op gp gn {gm_pre}
gon 0 on gn gp {gm_pre}
vload load 0 1.2
xrlp op load poly
xrln on load poly
cop op 0 {c_load}
con on 0 {c_load}
xinp op 0 0 0 nlvt_pair
xinn 0 0 0 0 nlvt_quiet
xcan 0 0 0 0 nlvt_quiet
xcap 0 0 0 0 nlvt_quiet
xcr 0 0 0 0 nlvt_quiet
xsin 0 0 0 0 nlvt_quiet
xscn 0 0 0 0 nlvt_quiet
xdin 0 0 0 0 nlvt_quiet
xdcn 0 0 0 0 nlvt_quiet
xsip 0 0 0 0 plvt_quiet
xscp 0 0 0 0 plvt_quiet
xdip 0 0 0 0 plvt_quiet
xdcp 0 0 0 0 plvt_quiet
xtc 0 0 0 0 n_quiet
xtb 0 0 0 0 n_quiet
.ends

* latch: pair current and transconductance at x and y
.subckt standin_latch op on
ix x 0 {i_drain}
iy y 0 {i_drain}
gx x 0 op on {gm_latch/2}
gy y 0 on op {gm_latch/2}
cx x 0 {c_x}
cy y 0 {c_x}
xin1 x 0 0 0 nlvt_latch1
xin2 y 0 0 0 nlvt_latch2
xtail 0 0 0 0 n_quiet
xn1 0 0 0 0 n_quiet
.ends

* trim transconductor, its degeneration shorted so that it stays silent
.subckt standin_trim vss
xrdeg 0 0 poly
xpa 0 0 0 0 nlvt_quiet
xpb 0 0 0 0 nlvt_quiet
xta 0 0 0 0 n_quiet
xtb 0 0 0 0 n_quiet
.ends

.subckt standin_memsw vss
xrdf 0 0 0 0 n_quiet
xrdc 0 0 0 0 n_quiet
xscn 0 0 0 0 n_quiet
xruf 0 0 0 0 p_quiet
xruc 0 0 0 0 p_quiet
xsfn 0 0 0 0 nlvt_quiet
xpsn 0 0 0 0 nlvt_quiet
xsfp 0 0 0 0 plvt_quiet
xscp 0 0 0 0 plvt_quiet
xpsp 0 0 0 0 plvt_quiet
.ends

.subckt standin_bias vmid
vmid vmid 0 1.0
xrc 0 0 0 0 n_quiet
xr0 0 0 0 0 n_quiet
xm1 0 0 0 0 n_quiet
xcg 0 0 0 0 n_quiet
xp0 0 0 0 0 p_quiet
xp1 0 0 0 0 p_quiet
xp2 0 0 0 0 p_quiet
xp3 0 0 0 0 p_quiet
xd1 0 0 0 0 nlvt_quiet
xd2 0 0 0 0 nlvt_quiet
.ends

xpre inp inn op on standin_preamp
xlat op on standin_latch
xtrim 0 standin_trim
xmem 0 standin_memsw
xbias vmid standin_bias
