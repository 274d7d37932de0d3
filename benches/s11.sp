s11: input match with the quad static
.include ../spice/lm_top.spice
.include include/control_hold.sp

* RF PORT
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

* LO held at its DC level, so the quad is static
.include include/harness.sp
.param lo_on=0
xctl code4 code3 code2 code1 code0 half comp_clk pd 0 0 vddd 0 control_hold

.control
ac lin 21 2.35g 2.55g
let s11 = 2*v(rf_in) - 1
let s11_mag_db = db(s11)
let cin_ff = 1e15*imag(-i(vrf)/v(rf_in))/(2*pi*frequency)
let rin_ohm = real(v(rf_in)/(-i(vrf)))
meas ac s11_db max s11_mag_db
meas ac cin_2g35_ff find cin_ff at=2.35g
meas ac cin_2g45_ff find cin_ff at=2.45g
meas ac cin_2g55_ff find cin_ff at=2.55g
meas ac rin_2g45_ohm find rin_ohm at=2.45g

* CURVE FOR THE DATASHEET
ac lin 46 2.0g 2.9g
let s11_wide_db = db(2*v(rf_in) - 1)
wrdata s11.txt s11_wide_db

* WITHOUT THE WELL JUNCTIONS
* lm_core's p-well difference removed, as the extracted core would be without it
alterparam well_junction=0
reset
ac lin 21 2.35g 2.55g
let cin_bare_ff = 1e15*imag(-i(vrf)/v(rf_in))/(2*pi*frequency)
meas ac cin_2g35_nowell_ff find cin_bare_ff at=2.35g
meas ac cin_2g45_nowell_ff find cin_bare_ff at=2.45g
meas ac cin_2g55_nowell_ff find cin_bare_ff at=2.55g
.endc
.end
