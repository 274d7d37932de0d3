dac_step: trim DAC step inside the whole circuit with the LO running
.include ../spice/lm_top.spice
.include include/harness.sp

* RF OFF
vrf rf_src 0 dc 0
rrf rf_src rf_in 50

* CODES
* Kit buffers drive the code pins as the trim logic does. half stays high, as during a
* search, so the reference filter's bypass conducts and vref follows ifp within each
* 150 ns step. Codes 16, 17, 8 and 24 from 0, 400, 550 and 700 ns.
.param t1=400n t2=550n t3=700n
vb4 b4 0 pwl(0 {vddd} {t2} {vddd} {t2+1n} 0 {t3} 0 {t3+1n} {vddd})
vb3 b3 0 pwl(0 0 {t2} 0 {t2+1n} {vddd})
vb0 b0 0 pwl(0 0 {t1} 0 {t1+1n} {vddd} {t2} {vddd} {t2+1n} 0)
xc4 b4 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xc3 b3 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xc2 0 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xc1 0 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xc0 b0 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xhalf vddd 0 0 vddd vddd half sky130_fd_sc_hd__buf_2
xclk 0 0 0 vddd vddd comp_clk sky130_fd_sc_hd__buf_2
xpd 0 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

.control
save v(if_out) v(xtop.vref)
tran 20p 850n 0 20p

* if_out minus vref over the last 50 ns of each code
let offset = v(if_out) - v(xtop.vref)
meas tran at16 avg offset from=350n to=400n
meas tran at17 avg offset from=500n to=550n
meas tran at8 avg offset from=650n to=700n
meas tran at24 avg offset from=800n to=850n
let dac_step_16_17_mv = (at16 - at17)*1e3
let dac_step_8_24_mv = (at8 - at24)*1e3/16
let dac_step_design_mv = 5
print dac_step_16_17_mv dac_step_8_24_mv dac_step_design_mv
.endc
.end
