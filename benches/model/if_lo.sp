model if_lo: IF transimpedance and offset with the LO running, RF off
.include ../../spice/lm_top.spice
.include ../include/control_hold.sp
.include ../include/harness.sp

vrf rf_src 0 dc 0
rrf rf_src rf_in 50
xctl code4 code3 code2 code1 code0 half comp_clk pd 0 lo_start vddd 0 control_hold

* LO START
* Held for 50 ns only, so the reference filter's bypass is off by 0.27 us at every
* corner and the last 200 ns read the TIA as it mixes.
.param lo_hold=50n

* IF TEST CURRENTS
* Differential quad current at 5 MHz, near what -40 dBm of RF makes, and at 40 MHz for
* the IF poles, each half drawn from ifp and half pushed into ifn
.param itest=25u fprobe=40meg
itest_p xtop.ifp 0 dc 0 sin(0 {itest/2} 5meg)
itest_n 0 xtop.ifn dc 0 sin(0 {itest/2} 5meg)
iprobe_p xtop.ifp 0 dc 0 sin(0 {itest/2} {fprobe})
iprobe_n 0 xtop.ifn dc 0 sin(0 {itest/2} {fprobe})

.control
save v(if_out) v(xtop.vref)
tran 20p 450n 0 20p
linearize v(if_out) v(xtop.vref)
wrdata if_lo.txt v(if_out) v(xtop.vref)
.endc
.end
