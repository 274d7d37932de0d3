LaunchMix lm_bias start-up after enable and after a supply ramp

.subckt bias_loads vb_cg vlo_cm ib_tia ib_dac vssa
* M3 and M4 gates of the input stage
xcg1 vssa vb_cg vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=90 nf=18
xcg2 vssa vb_cg vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=90 nf=18

* quad gates through the LO input resistors
xrl1 vlo_cm g1 vssa sky130_fd_pr__res_high_po_0p35 L=19
xrl2 vlo_cm g2 vssa sky130_fd_pr__res_high_po_0p35 L=19
xrl3 vlo_cm g3 vssa sky130_fd_pr__res_high_po_0p35 L=19
xrl4 vlo_cm g4 vssa sky130_fd_pr__res_high_po_0p35 L=19
xq1 vssa g1 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8
xq2 vssa g2 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8
xq3 vssa g3 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8
xq4 vssa g4 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8

* TIA and DAC bias diodes
xdtia ib_tia ib_tia vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xddac ib_dac ib_dac vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends

vssa vssa 0 0

* ENABLE
* Both copies start discharged (uic). This one is held in pd while the
* supplies come up and is enabled at 3 us.
vdda1 vdda1 0 pwl(0 0 100n {vdd})
vddd1 vddd1 0 pwl(0 0 100n {vddd})
vpd1 pd_in1 0 pwl(0 0 100n {vddd} 3u {vddd} 3.001u 0)
x1 pd_in1 vb_cg1 vlo_cm1 ib_tia1 ib_dac1 pd1 pdb1 vdda1 vssa vddd1 lm_bias
rsense1 ib_tia1 tia1 1k
xl1 vb_cg1 vlo_cm1 tia1 ib_dac1 vssa bias_loads

* SUPPLY RAMP
vdda2 vdda2 0 pwl(0 0 100n {vdd})
vddd2 vddd2 0 pwl(0 0 100n {vddd})
vpd2 pd_in2 0 0
x2 pd_in2 vb_cg2 vlo_cm2 ib_tia2 ib_dac2 pd2 pdb2 vdda2 vssa vddd2 lm_bias
rsense2 ib_tia2 tia2 1k
xl2 vb_cg2 vlo_cm2 tia2 ib_dac2 vssa bias_loads

.control
tran 1n 8u 0 1n uic

* SETTLING OF IB_TIA
* The current is read across a 1 kohm sense resistor. The branch current of
* a zero-volt source rings by about 1 % from step to step under trapezoidal
* integration, which would make the last 1 % crossing meaningless.
let i_enable = (v(ib_tia1) - v(tia1)) / 1e3
let i_ramp = (v(ib_tia2) - v(tia2)) / 1e3
meas tran final_enable avg i_enable from=7u to=8u
meas tran final_ramp avg i_ramp from=7u to=8u
let error_enable = abs(i_enable / final_enable - 1)
let error_ramp = abs(i_ramp / final_ramp - 1)
meas tran t_enable when error_enable=0.01 cross=last
meas tran t_ramp when error_ramp=0.01 cross=last

* times from the pd_in edge midpoint and from the start of the ramp
let settle_enable_us = (t_enable - 3.0005e-6) * 1e6
let settle_ramp_us = t_ramp * 1e6
let settle_us = settle_enable_us
if settle_ramp_us > settle_enable_us
  let settle_us = settle_ramp_us
end
echo "settle_enable_us = $&settle_enable_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_us = $&settle_us"
.endc

.end
