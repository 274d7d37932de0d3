core_s11: input return loss of the drawn core with the quad held static
.include ../spice/lm_core.spice
.include ../build/xschem/lm_bias.spice
.include ../build/xschem/lm_loin.spice
.include ../build/xschem/lm_tia.spice
.include include/sources.sp
.include include/lo_balun.sp

* The core alone is the device under test. Its bias, LO gate level and IF virtual
* ground come from the schematics of lm_bias, lm_loin and lm_tia, which this
* configuration does not list as cells.

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* RF PORT
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

* LO AT REST THROUGH THE BALUN
vlo lo_src 0 dc 0
rlo lo_src lo_in 50
xbalun lo_in lo_p lo_n lo_balun q={lo_q}

* BLOCKS
xpd 0 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
xhold 0 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
xbias pd vb_cg vlo_cm ib_tia ib_dac pda pdb vdda 0 vddd lm_bias
xloin lo_p lo_n lo_p_g lo_n_g vlo_cm vdda 0 lm_loin
xcore rf_in lo_p_g lo_n_g ifp ifn vb_cg pda pdb vdda 0 lm_core
xtia ifn ifp vref if_out ib_tia hold pda vdda 0 lm_tia

* IF LOAD
rload if_out 0 10k
cload if_out 0 5p

.control
ac lin 21 2.35g 2.55g
let s11 = 2*v(rf_in) - 1
let s11_mag_db = db(s11)
let cin_ff = 1e15*imag(-i(vrf)/v(rf_in))/(2*pi*frequency)
meas ac s11_db max s11_mag_db
meas ac cin_2g45_ff find cin_ff at=2.45g
meas ac cin_2g55_ff find cin_ff at=2.55g
.endc
.end
