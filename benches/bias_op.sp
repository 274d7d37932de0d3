LaunchMix lm_bias operating point and power-down current

* SUPPLIES AND CONTROL
* Enabled until 3 us, pd_in high until 6 us, then vddd removed with pd_in low.
vdda vdda 0 pwl(0 0 100n {vdd})
vssa vssa 0 0
vddd vddd 0 pwl(0 0 100n {vddd} 6u {vddd} 6.02u 0)
vpd pd_in 0 pwl(0 0 3u 0 3.02u {vddd} 6u {vddd} 6.02u 0)

x1 pd_in vb_cg vlo_cm ib_tia ib_dac pd pdb vdda vssa vddd lm_bias

* LOADS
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

* TIA and DAC bias diodes, with ammeters
vitia ib_tia dtia 0
xdtia dtia dtia vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
vidac ib_dac ddac 0
xddac ddac ddac vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1

.control
tran 2n 9u uic

let itia = i(vitia) * 1e6
let idac = i(vidac) * 1e6
let idd = -i(vdda) * 1e6

* ENABLED
meas tran vb_cg avg v(vb_cg) from=2.5u to=3u
meas tran vlo_cm avg v(vlo_cm) from=2.5u to=3u
meas tran ib_tia_ua avg itia from=2.5u to=3u
meas tran ib_dac_ua avg idac from=2.5u to=3u
meas tran idd_ua avg idd from=2.5u to=3u

* POWERED DOWN
meas tran idd_pd_ua avg idd from=5.5u to=6u
meas tran idd_novddd_ua avg idd from=8.5u to=9u
meas tran pd_novddd min v(pd) from=6.5u to=9u
.endc

.end
