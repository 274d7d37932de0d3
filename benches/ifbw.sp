ifbw: IF bandwidth from five simultaneous tones
.include ../spice/lm_top.spice
.include include/control_hold.sp

* RF TONES
* IFs of 5, 20, 50, 75 and 110 MHz: no sum, difference, harmonic or third-order
* product of any two lands on another tone.
vrf1 rf_src 0 dc 0 sin(0 {arf} {flo+5e6})
vrf2 rf_a rf_src dc 0 sin(0 {arf} {flo+20e6})
vrf3 rf_b rf_a dc 0 sin(0 {arf} {flo+50e6})
vrf4 rf_c rf_b dc 0 sin(0 {arf} {flo+75e6})
vrf5 rf_d rf_c dc 0 sin(0 {arf} {flo+110e6})
rrf rf_d rf_in 50

.include include/harness.sp
xctl code4 code3 code2 code1 code0 half comp_clk pd 0 lo_start vddd 0 control_hold

.control
save v(if_out)
tran 20p 800n 0 20p
linearize v(if_out)
wrdata ifbw.txt v(if_out)
.endc
.end
