offset_writeback: a stored trim code written back at wake-up, offset after enable
.include include/offset_circuit.sp

* WAKE-UP
* Reset, then the stored code is written through the scan port while pd is high and the
* LO is stopped. pd falls at 250 ns with the LO starting; no search is started. The
* offset is read 0.53 to 0.63 us after enable. At -40 C and 1.62 V, the slowest end, this
* window read within 0.07 mV of one 0.1 us later on six seeds at tt, and at 27 C within
* 0.02 mV.
.param t_scan=50n scan_load_level=1 t_enable=250n lo_delay=250n t_start=100u

.control
save v(if_out) v(xtop.vref) v(vddd) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 40p 0.88u 0 40p

meas tran vdd_logic avg v(vddd) from=0.78u to=0.88u
meas tran b4 find v(code4) at=0.87u
meas tran b3 find v(code3) at=0.87u
meas tran b2 find v(code2) at=0.87u
meas tran b1 find v(code1) at=0.87u
meas tran b0 find v(code0) at=0.87u
let half_vdd = vdd_logic/2
let code_written = 16*(b4 gt half_vdd) + 8*(b3 gt half_vdd) + 4*(b2 gt half_vdd) + 2*(b1 gt half_vdd) + (b0 gt half_vdd)
print code_written

linearize v(if_out) v(xtop.vref)
wrdata offset.txt v(if_out) v(xtop.vref)
.endc
.end
