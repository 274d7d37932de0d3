iip3: two-tone third-order intercept
.include ../spice/lm_top.spice
.include include/control_hold.sp

* TWO TONES
* -30 dBm each at 25 and 35 MHz IF; third-order products at 15 and 45 MHz
.param atone={sqrt(8*50*1e-3*10**(-30/10))}
vrf1 rf_src 0 dc 0 sin(0 {atone} {flo+25e6})
vrf2 rf_a rf_src dc 0 sin(0 {atone} {flo+35e6})
rrf rf_a rf_in 50

.include include/harness.sp
xctl code4 code3 code2 code1 code0 half comp_clk pd 0 lo_start vddd 0 control_hold

.control
save v(if_out)
tran 20p 800n 0 20p
linearize v(if_out)
wrdata iip3.txt v(if_out)
.endc
.end
