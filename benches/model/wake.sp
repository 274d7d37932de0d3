model wake: bias and IF level from enable, LO stopped, RF off
.include ../../spice/lm_top.spice
.include ../include/control_hold.sp
.include ../include/harness.sp

vrf rf_src 0 dc 0
rrf rf_src rf_in 50
.param lo_on=0

* ENABLE
* pd falls at 100 ns through the pd buffer
vpd pd_level 0 pwl(0 {vddd} 100n {vddd} 100.1n 0)
xctl code4 code3 code2 code1 code0 half comp_clk pd pd_level 0 vddd 0 control_hold

.control
save v(pd) v(if_out) v(xtop.vref) v(xtop.vb_cg)
tran 1n 1.6u
linearize v(pd) v(if_out) v(xtop.vref) v(xtop.vb_cg)
wrdata wake.txt v(pd) v(if_out) v(xtop.vref) v(xtop.vb_cg)
.endc
.end
