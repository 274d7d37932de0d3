* CONTROL PINS HELD BY KIT CELLS
* The vddd-domain control pins of lm_top driven as the trim logic leaves them between
* searches: code 10000 (reset value) and comp_clk low. pd follows pd_level and half
* follows half_level. The buffer inputs are tied to the rails or to those levels, so
* every pin sees a real cell output.
.subckt control_hold code4 code3 code2 code1 code0 half comp_clk pd pd_level half_level vddd vssa
xc4 vddd vssa vssa vddd vddd code4 sky130_fd_sc_hd__buf_2
xc3 vssa vssa vssa vddd vddd code3 sky130_fd_sc_hd__buf_2
xc2 vssa vssa vssa vddd vddd code2 sky130_fd_sc_hd__buf_2
xc1 vssa vssa vssa vddd vddd code1 sky130_fd_sc_hd__buf_2
xc0 vssa vssa vssa vddd vddd code0 sky130_fd_sc_hd__buf_2
xhalf half_level vssa vssa vddd vddd half sky130_fd_sc_hd__buf_2
xclk vssa vssa vssa vddd vddd comp_clk sky130_fd_sc_hd__buf_2
xpd pd_level vssa vssa vddd vddd pd sky130_fd_sc_hd__buf_2
.ends control_hold

* LO START
* A bench that starts enabled takes its operating point with the LO stopped, and ifp
* drops by about 17 mV once the LO runs. half_level from lo_start holds the OTA's
* reference filter bypass on for the first lo_hold (150 ns), as the timer does after enable in
* the field, so the filtered reference starts at the mixing level of ifp instead of
* settling through the measurement. Its DC value keeps the bypass off in operating
* point, AC and noise analyses.
.param lo_hold=150n
vlo_start lo_start 0 dc 0 pwl(0 {vddd} {lo_hold} {vddd} {lo_hold+0.1n} 0)
