conv: conversion gain at 5 MHz IF, supply current and core headroom
.include ../spice/lm_top.spice
.include include/control_hold.sp

* RF, 50 ohm
vrf rf_src 0 dc 0 sin(0 {arf} {frf})
rrf rf_src rf_in 50

.include include/harness.sp
xctl code4 code3 code2 code1 code0 half comp_clk pd 0 lo_start vddd 0 control_hold

.control
* Node voltages only: the extracted core's devices are renumbered, so tail currents
* and saturation margins are read from the schematic by the tails bench.
save v(if_out) i(vdda) v(vdda) v(xtop.xcore.g1) v(xtop.ifp) v(xtop.ifn) v(xtop.xcore.ip) v(xtop.xcore.in)
+ v(xtop.xcore.n2) v(xtop.lo_p_g) v(xtop.lo_n_g)
tran 20p 800n 0 20p

* supply current and operating margins over the last IF period
meas tran idd_avg avg i(vdda) from=600n to=800n
let idd_ma = -idd_avg*1e3
let m3_vds = v(xtop.xcore.in) - v(xtop.xcore.g1)
let quad_vds_p = v(xtop.ifp) - v(xtop.xcore.ip)
let quad_vds_n = v(xtop.ifn) - v(xtop.xcore.in)
let m4_vds = v(xtop.xcore.ip) - v(xtop.xcore.n2)
meas tran m3_vds_min min m3_vds from=600n to=800n
meas tran m4_vds_min min m4_vds from=600n to=800n
meas tran quad_p_cross find quad_vds_p when v(xtop.lo_p_g)=v(xtop.lo_n_g) cross=last
meas tran quad_n_cross find quad_vds_n when v(xtop.lo_p_g)=v(xtop.lo_n_g) cross=last
meas tran ifn_avg avg v(xtop.ifn) from=600n to=800n
meas tran if_dc_v avg v(if_out) from=600n to=800n
let lo_diff = v(xtop.lo_p_g) - v(xtop.lo_n_g)
meas tran lo_pp pp lo_diff from=600n to=800n
let lo_gate_peak_v = lo_pp/4
let quad_vds_cross_v = min(quad_p_cross, quad_n_cross)
meas tran vdda_avg avg v(vdda) from=600n to=800n
let mirror_vsd_v = vdda_avg - ifn_avg
print lo_gate_peak_v if_dc_v idd_ma m3_vds_min m4_vds_min quad_vds_cross_v mirror_vsd_v

linearize v(if_out)
wrdata conv.txt v(if_out)
.endc
.end
