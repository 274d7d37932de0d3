model front: RF stage and quad into held IF nodes, quad static
.include ../../spice/lm_core.spice
.include ../include/sources.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_in 0 0
xbias pd_in vb_cg vlo_cm ib_tia ib_dac pd pdb vdda 0 vddd lm_bias
xcore rf_in lo_p_g lo_n_g ifp ifn vb_cg pd pdb vdda 0 lm_core

* RF, 50 ohm
* vrf carries the AC stimulus, twice the matched input's amplitude. brf carries the
* transient: a 2.45 GHz tone whose level steps every 30 ns as set by the envelope.
vrf rf_src rf_mid dc 0 ac 2
brf rf_mid 0 v = v(envelope)*sin(2*pi*frf*time)
rrf rf_src rf_in 50
.param step_len=30n
.param p1=-40 p2=-30 p3=-26 p4=-23 p5=-20 p6=-18 p7=-16 p8=-14 p9=-12 p10=-10
.param a1={sqrt(8*50*1e-3*10**(p1/10))} a2={sqrt(8*50*1e-3*10**(p2/10))}
.param a3={sqrt(8*50*1e-3*10**(p3/10))} a4={sqrt(8*50*1e-3*10**(p4/10))}
.param a5={sqrt(8*50*1e-3*10**(p5/10))} a6={sqrt(8*50*1e-3*10**(p6/10))}
.param a7={sqrt(8*50*1e-3*10**(p7/10))} a8={sqrt(8*50*1e-3*10**(p8/10))}
.param a9={sqrt(8*50*1e-3*10**(p9/10))} a10={sqrt(8*50*1e-3*10**(p10/10))}
venvelope envelope 0 pwl(0 {a1} {step_len} {a1} {step_len+1n} {a2} {2*step_len} {a2} {2*step_len+1n} {a3}
+ {3*step_len} {a3} {3*step_len+1n} {a4} {4*step_len} {a4} {4*step_len+1n} {a5}
+ {5*step_len} {a5} {5*step_len+1n} {a6} {6*step_len} {a6} {6*step_len+1n} {a7}
+ {7*step_len} {a7} {7*step_len+1n} {a8} {8*step_len} {a8} {8*step_len+1n} {a9}
+ {9*step_len} {a9} {9*step_len+1n} {a10})

* HELD NODES
* Gates and IF nodes are set from the operating point in the control section: the
* gates around vlo_cm, ifp and ifn at the mirror diode's level, where the mirror and
* the TIA hold them. rifp lets the diode find that level first.
vgate_p lo_p_g 0 dc 1.5
vgate_n lo_n_g 0 dc 1.5
vifp ifp_hold 0 dc 1.3
rifp ifp_hold ifp 1e12
vifn ifn 0 dc 1.3

.control
save i(vifp) i(vifn) v(vlo_cm) v(ifp)
op
let cm_v = v(vlo_cm)
set cm = "$&cm_v"
alter vgate_p dc = $cm
alter vgate_n dc = $cm
op
let ref_v = v(ifp)
set ref = "$&ref_v"
alter vifn dc = $ref
op
let ref_v = v(ifp)
set ref = "$&ref_v"
alter vifp dc = $ref
alter vifn dc = $ref
alter rifp r = 1

* COMMUTATION
* Differential current into the held IF nodes at 2.45 GHz against the static gate voltage
foreach vd -1.0 -0.8 -0.6 -0.5 -0.4 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1.0
  let gate_p = $cm + $vd/2
  let gate_n = $cm - $vd/2
  alter vgate_p dc = gate_p
  alter vgate_n dc = gate_n
  ac lin 1 2.45g 2.45g
  let diff_re = real(i(vifp) - i(vifn))
  let diff_im = imag(i(vifp) - i(vifn))
  echo "commutation $vd $&diff_re $&diff_im"
end

* TRANSCONDUCTANCE AGAINST FREQUENCY
* The quad switched, as at the last sweep point
ac lin 10 0.25g 2.5g
let gm_diff = mag(i(vifp) - i(vifn))
wrdata gm.txt gm_diff

* STATIC COMPRESSION
tran 10p 300n 0 10p
linearize i(vifp) i(vifn)
let idiff = i(vifp) - i(vifn)
wrdata front.txt idiff
.endc
.end
