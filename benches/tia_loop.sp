LaunchMix TIA loop gain with the PMOS mirror as source and the IF load

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
vss vssa 0 0
ibias vdda ib_tia 20u
vpd pd vssa 0
vpdb pdb vssa {vdd}

* LOOP INJECTION
* Rf, Cf and the inverting gate all sit on net sum inside lm_tia, so no port
* can be opened in series. The AC voltage goes in series with the reference
* input from ifp instead, and the loop gain is the return at sum over the error
* voltage between the non-inverting gate (behind the reference filter) and sum.
* Every DC path stays closed.
vinj ref ifp dc 0 ac 1
* The injection's return current through the parasitics of the reference filter and
* its bypass switch would reach ifn through the mirror and read as loop gain, so
* ifp is held at AC ground. With the bench sinks, ifp is outside the TIA's loop.
cifp ifp vssa 1n
vhold hold vssa 0

* SOURCE
* The bench sinks stand in for the quad.
xmir ifp ifn pdb vdda vssa lm_mirror
iqp ifp vssa 0.28m
iqn ifn vssa 0.28m

* DEVICE UNDER TEST
xtia ifn ref vref if_out ib_tia hold pd vdda vssa lm_tia
rload if_out vssa 10k
cload if_out vssa 5p

.control
op
ac dec 50 1k 3g

let loop = v(ifn) / (v(vref) - v(ifn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_loop_gain_db find loop_db at=1k
meas ac loop_gbw_hz when loop_db=0
meas ac loop_deg_at_gbw find loop_deg when loop_db=0

let loop_gbw_mhz = loop_gbw_hz / 1e6
let phase_margin_deg = 180 + loop_deg_at_gbw
print phase_margin_deg loop_gbw_mhz
.endc

.end
