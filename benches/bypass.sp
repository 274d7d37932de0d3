bypass: release of the OTA's vref filter bypass after enable and after a search

* SUPPLIES
vdd vdda 0 {vdd}
vss vssa 0 0
vdig vddd 0 {vddd}

* ENABLE
* pd falls at 200 ns. The release is timed from enable and from the end of the search
* hold alone, so the RF path and the logic are left out and the run stays short.
vpd pd_in vssa pwl(0 {vddd} 200n {vddd} 200.1n 0)
xbias pd_in vb_cg vlo_cm ib_tia ib_dac pda pdb vdda vssa vddd lm_bias
rdac ib_dac vssa 20k

* SOURCE
* The bench sinks stand in for the quad.
xmir ifp ifn pdb vdda vssa lm_mirror
iqp ifp vssa 0.28m
iqn ifn vssa 0.28m

* SEARCH HOLD
* Through a kit buffer, as from the trim logic. hold_level stays low in the first run.
* In the second it is high from 0.4 to 0.8 us after enable, as half is during a search.
.param hold_on=0
vhold hold_in vssa pwl(0 0 600n 0 600.1n {hold_on*vddd} 1000n {hold_on*vddd} 1000.1n 0)
xhold hold_in vssa vssa vddd vddd hold sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xtia ifn ifp vref if_out ib_tia hold pda vdda vssa lm_tia
rload if_out vssa 10k
cload if_out vssa 5p

.control
save v(xtia.bypass_gate) v(vref) v(ifp) v(vdda)
tran 1n 2u 0 2n
meas tran vdda_level avg v(vdda) from=0 to=2u

* The release starts where the gate begins to rise, at a tenth of vdda, and the switch is
* off once the gate is at nine tenths, above the reference by more than a threshold.
let gate_start = vdda_level/10
let gate_off = 0.9*vdda_level
meas tran t_open when v(xtia.bypass_gate)=$&gate_start rise=1
meas tran t_closed when v(xtia.bypass_gate)=$&gate_off rise=1
let release_us = (t_open - 200n)*1e6
let closed_us = (t_closed - 200n)*1e6
print release_us closed_us
let kick = v(vref) - v(ifp)
meas tran kick_v max kick from=$&t_open to=2u
let kick_mv = kick_v*1e3
print kick_mv
set gate_off_v = "$&gate_off"

* AFTER A SEARCH
alterparam hold_on=1
reset
tran 1n 2u 0 2n
meas tran t_hold_closed when v(xtia.bypass_gate)=$gate_off_v rise=1 td=1u
let hold_closed_ns = (t_hold_closed - 1000n)*1e9
print hold_closed_ns
.endc
.end
