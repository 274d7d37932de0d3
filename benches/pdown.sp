pdown: analog supply current powered down
.include ../spice/lm_top.spice
.include include/control_hold.sp

* RF off and LO stopped while powered down
vrf rf_src 0 dc 0
rrf rf_src rf_in 50
.include include/harness.sp
.param lo_on=0
vpd pd_level 0 {vddd}
xctl code4 code3 code2 code1 code0 half comp_clk pd pd_level 0 vddd 0 control_hold

.control
save i(vdda)

* pd high with vddd present
tran 1n 1u
meas tran idd_pd avg i(vdda) from=800n to=1u
let idd_pd_ua = -idd_pd*1e6
print idd_pd_ua
set pd_state_ua = $&idd_pd_ua

* vddd absent: pd must read as power-down
alter vddd dc=0
alter vpd dc=0
tran 1n 1u
meas tran idd_novddd avg i(vdda) from=800n to=1u
let idd_novddd_ua = -idd_novddd*1e6
print idd_novddd_ua

* the worse of the two states
let idd_ua = max($pd_state_ua, idd_novddd_ua)
print idd_ua
.endc
.end
