tails: quad tail currents and core margins at the operating point, LO stopped
.include ../spice/lm_top.spice
.include include/control_hold.sp

* RF off, terminated
vrf rf_src 0 dc 0
rrf rf_src rf_in 50

.include include/harness.sp
.param lo_on=0
xctl code4 code3 code2 code1 code0 half comp_clk pd 0 0 vddd 0 control_hold

.control
op

* TAIL CURRENTS
let tail_p = @m.xtop.xcore.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xtop.xcore.xquad.xma2.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_n = @m.xtop.xcore.xquad.xmb1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xtop.xcore.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_p_ua = tail_p*1e6
let tail_n_ua = tail_n*1e6
let tail_ratio = tail_p/tail_n
print tail_p_ua tail_n_ua tail_ratio

* MARGINS
let m3_margin_v = v(xtop.xcore.in) - v(xtop.xcore.g1) - @m.xtop.xcore.xrf.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m4_margin_v = v(xtop.xcore.ip) - v(xtop.xcore.n2) - @m.xtop.xcore.xrf.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let quad_vds_v = min(v(xtop.ifp) - v(xtop.xcore.ip), v(xtop.ifn) - v(xtop.xcore.in))
let mirror_vsd_v = v(vdda) - v(xtop.ifn)
let idd_ma = -i(vdda)*1e3
print m3_margin_v m4_margin_v quad_vds_v mirror_vsd_v idd_ma

* NOMINAL
* The same operating point with the mismatch switched off, so each side of a seed is
* compared with the circuit it was drawn from.
alterparam mc_mm_switch=0
reset
op
let nominal = (@m.xtop.xcore.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xtop.xcore.xquad.xma2.msky130_fd_pr__nfet_01v8_lvt[id]
+ + @m.xtop.xcore.xquad.xmb1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xtop.xcore.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt[id])/2
let tail_nominal_ua = nominal*1e6
let tail_p_share = op1.tail_p/nominal
let tail_n_share = op1.tail_n/nominal
print tail_nominal_ua tail_p_share tail_n_share
.endc
.end
