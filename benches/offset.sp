offset: IF offset before and after the trim search, logic in the loop
.include include/offset_circuit.sp

.control
save v(if_out) v(xtop.vref) v(scan_out) v(vddd) v(code4) v(code3) v(code2) v(code1) v(code0)
* At most 29 ps a step (14 to an LO period), with trtol kept at 7 by the bench's
* .spiceinit: a write-back reads within 0.03 mV of a 10 ps fixed-step run. The largest
* step is not a divisor of 5 ns, which keeps the time points off the grid of the control
* edges: a time point within rounding of an edge stopped runs with 'timestep too small'.
* The output grid of 25 ps holds every offset window in whole steps.
tran 25p 1.3u 0 29p

meas tran vdd_logic avg v(vddd) from=1.2u to=1.3u
meas tran b4 find v(code4) at=1.29u
meas tran b3 find v(code3) at=1.29u
meas tran b2 find v(code2) at=1.29u
meas tran b1 find v(code1) at=1.29u
meas tran b0 find v(code0) at=1.29u
* scan bits mid-cycle after the capture edge at t_scan + 5 ns, MSB first
meas tran s4 find v(scan_out) at=917.5n
meas tran s3 find v(scan_out) at=942.5n
meas tran s2 find v(scan_out) at=967.5n
meas tran s1 find v(scan_out) at=992.5n
meas tran s0 find v(scan_out) at=1017.5n
let half_vdd = vdd_logic/2
let code_final = 16*(b4 gt half_vdd) + 8*(b3 gt half_vdd) + 4*(b2 gt half_vdd) + 2*(b1 gt half_vdd) + (b0 gt half_vdd)
let code_scanned = 16*(s4 gt half_vdd) + 8*(s3 gt half_vdd) + 4*(s2 gt half_vdd) + 2*(s1 gt half_vdd) + (s0 gt half_vdd)
print code_scanned code_final
let scan_errors = abs(code_scanned - code_final)
print scan_errors

linearize v(if_out) v(xtop.vref)
wrdata offset.txt v(if_out) v(xtop.vref)
.endc
.end
