* MACRO HARNESS
* Supplies, the LO through the balun, lm_top and its IF load. Each bench adds the RF
* source and the drive of the control pins.
.include lo_balun.sp
.include sources.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* LO, 50 ohm through the balun
vlo lo_src 0 dc 0 sin(0 {lo_on*sqrt(8*50*1e-3*10**(plo_dbm/10))} {flo} {lo_delay})
rlo lo_src lo_in 50
xbalun lo_in lo_p lo_n lo_balun q={lo_q}

* MACRO
xtop rf_in lo_p lo_n if_out code4 code3 code2 code1 code0 half comp_clk comp_out pd vdda 0 vddd lm_top

* IF LOAD
rload if_out 0 10k
cload if_out 0 5p
