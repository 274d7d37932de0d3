model if_lo: IF transimpedance, offset and DAC step with the LO running, RF off
.include ../../spice/lm_top.spice
.include ../include/control_hold.sp
.include ../include/harness.sp

vrf rf_src 0 dc 0
rrf rf_src rf_in 50

* CONTROL PINS
* Kit buffers hold the pins as control_hold does, except that the code comes from the
* parameter code, so that the DAC step is read at the same LO drive as the offset.
.param code=16
.param bit4={vddd*(floor(code/16) - 2*floor(code/32))}
.param bit3={vddd*(floor(code/8) - 2*floor(code/16))}
.param bit2={vddd*(floor(code/4) - 2*floor(code/8))}
.param bit1={vddd*(floor(code/2) - 2*floor(code/4))}
.param bit0={vddd*(code - 2*floor(code/2))}
vcode4 code4_in 0 {bit4}
vcode3 code3_in 0 {bit3}
vcode2 code2_in 0 {bit2}
vcode1 code1_in 0 {bit1}
vcode0 code0_in 0 {bit0}
xb4 code4_in 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xb3 code3_in 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xb2 code2_in 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xb1 code1_in 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xb0 code0_in 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbhalf lo_start 0 0 vddd vddd half sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vddd vddd comp_clk sky130_fd_sc_hd__buf_2
xbpd 0 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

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
