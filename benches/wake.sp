wake: gain settling from enable
.include ../spice/lm_top.spice
.include include/control_hold.sp

* RF at 20 MHz IF, so one IF period (50 ns) resolves the envelope
vrf rf_src 0 dc 0 sin(0 {arf} {flo+20e6})
rrf rf_src rf_in 50

* ENABLE
* pd falls at 200 ns with a 100 ps edge, through the pd buffer
* The run ends more than 0.5 us after the TIA's reference filter bypass has closed at
* every corner (0.66 us after enable at ss_cold), so the final gain is the gain after it.
.include include/harness.sp
vpd pd_level 0 pwl(0 {vddd} 200n {vddd} 200.1n 0)
xctl code4 code3 code2 code1 code0 half comp_clk pd pd_level 0 vddd 0 control_hold

.control
save v(if_out)
tran 20p 1.4u 0 20p
linearize v(if_out)
wrdata wake.txt v(if_out)
.endc
.end
