bypass: release of the OTA's vref filter bypass after enable

* SUPPLIES
vdd vdda 0 {vdd}
vss vssa 0 0
vdig vddd 0 {vddd}

* ENABLE
* pd falls at 200 ns. The release is timed from enable alone, so the RF path and the
* logic are left out and the run stays short.
vpd pd_in vssa pwl(0 {vddd} 200n {vddd} 200.1n 0)
xbias pd_in vb_cg vlo_cm vref ib_tia ib_dac pda pdb vdda vssa vddd lm_bias
rdac ib_dac vssa 20k

* SOURCE
* The bench sinks stand in for the quad.
xmir ifp ifn pdb vdda vssa lm_mirror
iqp ifp vssa 0.28m
iqn ifn vssa 0.28m

* DEVICE UNDER TEST
xtia ifn vref if_out ib_tia pda vdda vssa lm_tia
rload if_out vssa 10k
cload if_out vssa 5p

.control
save v(xtia.bypass_gate) v(xtia.vref_filtered) v(vref) v(vdda)
tran 1n 3.6u 0 2n
meas tran vdda_level avg v(vdda) from=0 to=3.6u
* The release is taken where the gate starts to rise, at a tenth of vdda, ahead of the point
* where the switch turns off at every corner.
let gate_start = vdda_level/10
meas tran t_open when v(xtia.bypass_gate)=$&gate_start rise=1
let release_us = (t_open - 200n)*1e6
print release_us
let kick = v(xtia.vref_filtered) - v(vref)
meas tran kick_v max kick from=$&t_open to=3.6u
let kick_mv = kick_v*1e3
print kick_mv
.endc
.end
