model macro: offset and DAC step, LO gate drive, IF transimpedance and output swing
.include ../../spice/lm_top.spice
.include ../include/harness.sp

* RF off and terminated, LO stopped
vrf rf_src 0 dc 0
rrf rf_src rf_in 50
.param lo_on=0

* CONTROL PINS
* Through kit buffers, as in the macro. The control section sets each input level.
vcode4 code4_in 0 {vddd}
vcode3 code3_in 0 0
vcode2 code2_in 0 0
vcode1 code1_in 0 0
vcode0 code0_in 0 0
vhalf half_in 0 0
xb4 code4_in 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xb3 code3_in 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xb2 code2_in 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xb1 code1_in 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xb0 code0_in 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbhalf half_in 0 0 vddd vddd half sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vddd vddd comp_clk sky130_fd_sc_hd__buf_2
xbpd 0 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* QUAD HELD SWITCHED
* The gates are tied through 1 ohm to vlo_cm +- gate_hold/2 once the LO is measured, so
* the DAC and the transimpedance see the quad in the state it spends most of the LO
* period in, rather than at its crossing, where all four switches conduct.
.param gate_hold=0.8
vhold_p hold_p xtop.vlo_cm dc {gate_hold/2}
vhold_n hold_n xtop.vlo_cm dc {-gate_hold/2}
rhold_p hold_p xtop.lo_p_g 1e12
rhold_n hold_n xtop.lo_n_g 1e12

* IF TEST CURRENTS
* The quad's differential current, half drawn from ifp and half pushed into ifn, for
* the transimpedance. iswing alone sweeps the output through its range, down and then
* up, slowly enough for the TIA to follow.
itest_p xtop.ifp 0 dc 0 ac 0
itest_n 0 xtop.ifn dc 0 ac 0
iswing xtop.ifn 0 dc 0 pwl(0 0 100n 0 1.1u -1.6m 3.1u 1m)

.control
save v(vddd) v(if_out) v(xtop.vref) v(xtop.ifp) v(xtop.ifn) v(xtop.vlo_cm) v(xtop.lo_p_g) v(xtop.lo_n_g) v(lo_p) v(lo_n)

* LO STOPPED, QUAD AT ITS CROSSING
op
let vref_v = v(xtop.vref)
let ifp_v = v(xtop.ifp)
let ifn_v = v(xtop.ifn)
let vlo_cm_v = v(xtop.vlo_cm)
let if_cross16 = v(if_out) - v(xtop.vref)
print vref_v ifp_v ifn_v vlo_cm_v if_cross16

* LO GATE DRIVE
* 1 V open-circuit at the balun's input, the quad at its crossing
alter @vlo[acmag] = 1
ac lin 1 2.445g 2.445g
let lo_pin_gain = mag(v(lo_p) - v(lo_n))
let lo_gate_gain_v = mag(v(xtop.lo_p_g) - v(xtop.lo_n_g))
print lo_pin_gain lo_gate_gain_v
alter @vlo[acmag] = 0

* DAC STEP
alter rhold_p r = 1
alter rhold_n r = 1
op
let if_code16 = v(if_out) - v(xtop.vref)
print if_code16
let vddd_v = v(vddd)
set high = "$&vddd_v"
alter vhalf dc = $high
op
let if_code16_half = v(if_out) - v(xtop.vref)
print if_code16_half
alter vhalf dc = 0
alter vcode0 dc = $high
op
let if_code17 = v(if_out) - v(xtop.vref)
print if_code17
alter vcode4 dc = 0
alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
op
let if_code15 = v(if_out) - v(xtop.vref)
print if_code15
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
op
let if_code0 = v(if_out) - v(xtop.vref)
print if_code0
alter vcode4 dc = $high
alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
alter vcode0 dc = $high
op
let if_code31 = v(if_out) - v(xtop.vref)
print if_code31
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0

* TRANSIMPEDANCE
alter @itest_p[acmag] = 0.5
alter @itest_n[acmag] = 0.5
ac dec 20 1meg 1g
wrdata tz.txt mag(v(if_out))

* OUTPUT SWING
* A transient ramp: a DC sweep needed gmin stepping at most points and took 70 s at tt.
tran 2n 3.1u 0 2n
linearize v(if_out)
wrdata swing.txt v(if_out)
.endc
.end
