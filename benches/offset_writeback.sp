offset_writeback: a stored trim code written back at wake-up, offset after enable
.include include/offset_circuit.sp

* WAKE-UP
* Reset, then the stored code is written through the scan port while pd is high and the
* LO is stopped. pd falls at 250 ns with the LO starting; no search is started. The
* offset is read 0.78 to 0.88 us after enable, once the OTA's reference filter bypass
* has closed at every corner, as the search reads it after its own release at done.
.param t_scan=50n scan_load_level=1 t_enable=250n lo_delay=250n t_start=100u

.control
save v(if_out) v(xtop.vref) v(vddd) v(code4) v(code3) v(code2) v(code1) v(code0)
* at most 29 ps a step on a 25 ps output grid, as in the search and for the same reasons
tran 25p 1.13u 0 29p

meas tran vdd_logic avg v(vddd) from=1.03u to=1.13u
meas tran b4 find v(code4) at=1.12u
meas tran b3 find v(code3) at=1.12u
meas tran b2 find v(code2) at=1.12u
meas tran b1 find v(code1) at=1.12u
meas tran b0 find v(code0) at=1.12u
let half_vdd = vdd_logic/2
let code_written = 16*(b4 gt half_vdd) + 8*(b3 gt half_vdd) + 4*(b2 gt half_vdd) + 2*(b1 gt half_vdd) + (b0 gt half_vdd)
print code_written

linearize v(if_out) v(xtop.vref)
wrdata offset.txt v(if_out) v(xtop.vref)
.endc
.end
