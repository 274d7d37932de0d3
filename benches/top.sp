top: production trim with the logic in the loop, scan-out, then mixing
.include ../spice/lm_top.spice
.include include/harness.sp
.include include/trim_sequence.sp

* RF
* Off through the search and the scan-out, on at 1.05 us; the last 200 ns are measured.
vrf rf_src 0 dc 0 sin(0 {arf} {frf} 1.05u)
rrf rf_src rf_in 50

.control
save v(if_out) v(scan_en) v(scan_out) v(done) v(vddd) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(comp_clk) v(xtop.vref) v(xtop.xcomp.innf)
tran 20p 1.5u 0 20p

* trimmed code before and after the scan, and the scanned bits, MSB first
meas tran vdd_logic avg v(vddd) from=1.4u to=1.5u
meas tran a4 find v(code4) at=890n
meas tran a3 find v(code3) at=890n
meas tran a2 find v(code2) at=890n
meas tran a1 find v(code1) at=890n
meas tran a0 find v(code0) at=890n
meas tran b4 find v(code4) at=1.49u
meas tran b3 find v(code3) at=1.49u
meas tran b2 find v(code2) at=1.49u
meas tran b1 find v(code1) at=1.49u
meas tran b0 find v(code0) at=1.49u
* scan bits mid-cycle after the capture edge at t_scan + 5 ns, MSB first
meas tran s4 find v(scan_out) at=917.5n
meas tran s3 find v(scan_out) at=942.5n
meas tran s2 find v(scan_out) at=967.5n
meas tran s1 find v(scan_out) at=992.5n
meas tran s0 find v(scan_out) at=1017.5n
meas tran t_done when v(done)=0.9 rise=1
let half_vdd = vdd_logic/2
let code_search = 16*(a4 gt half_vdd) + 8*(a3 gt half_vdd) + 4*(a2 gt half_vdd) + 2*(a1 gt half_vdd) + (a0 gt half_vdd)
let code_final = 16*(b4 gt half_vdd) + 8*(b3 gt half_vdd) + 4*(b2 gt half_vdd) + 2*(b1 gt half_vdd) + (b0 gt half_vdd)
let code_scanned = 16*(s4 gt half_vdd) + 8*(s3 gt half_vdd) + 4*(s2 gt half_vdd) + 2*(s1 gt half_vdd) + (s0 gt half_vdd)
let done_ns = t_done*1e9
print code_search code_scanned code_final done_ns
let scan_errors = abs(code_scanned - code_final) + abs(code_final - code_search)
print scan_errors

* OTA reference against the comparator's at the MSB strobe
meas tran t_strobe when v(comp_clk)=$&half_vdd rise=1
meas tran vref_ota find v(xtop.vref) at=$&t_strobe
meas tran vref_comparator find v(xtop.xcomp.innf) at=$&t_strobe
let vref_match_mv = (vref_ota - vref_comparator)*1e3
let strobe_ns = t_strobe*1e9
print strobe_ns vref_match_mv

linearize v(if_out)
wrdata top.txt v(if_out)
.endc
.end
