LaunchMix TIA transimpedance, supply current and power-down current

* SUPPLIES AND BIAS
* Sources carry a DC value for op and ac, and a transient that powers the
* block down at 100 ns. Bias and quad currents stop with it, as lm_bias and the
* quad do.
vdd vdda 0 {vdd}
vss vssa 0 0
vtia vdda vdda_tia 0
ibias vdda ib_tia dc 20u pwl(0 20u 100n 20u 101n 0)
vpd pd vssa dc 0 pwl(0 0 100n 0 101n {vdd})
vpdb pdb vssa dc {vdd} pwl(0 {vdd} 100n {vdd} 101n 0)

vhold hold vssa 0

* SOURCE
* The AC test current rides on the ifn sink.
xmir ifp ifn pdb vdda vssa lm_mirror
iqp ifp vssa dc 0.28m pwl(0 0.28m 100n 0.28m 101n 0)
iqn ifn vssa dc 0.28m ac 1 pwl(0 0.28m 100n 0.28m 101n 0)

* DEVICE UNDER TEST
* Only lm_tia is fed through vtia.
xtia ifn ifp vref if_out ib_tia hold pd vdda_tia vssa lm_tia
rload if_out vssa 10k
cload if_out vssa 5p

.control
op
let idd_ma = i(vtia) * 1e3
print idd_ma

ac dec 50 1k 3g
let tz = mag(v(if_out))
meas ac tz_dc_ohm find tz at=1k
let tz_corner = tz_dc_ohm / sqrt(2)
meas ac tz_bw_hz when tz=tz_corner fall=1
let tz_bw_mhz = tz_bw_hz / 1e6
print tz_bw_mhz

* POWER-DOWN
tran 2n 4u
meas tran idd_pd avg i(vtia) from=3.5u to=4u
let idd_pd_ua = idd_pd * 1e6
print idd_pd_ua
.endc

.end
