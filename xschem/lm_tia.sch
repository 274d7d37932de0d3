v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=sum}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=ref}
C {opin.sym} -400 -160 0 0 {name=p8 lab=vref}
C {opin.sym} -400 -260 0 0 {name=p3 lab=if_out}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ib_tia}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=hold}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vssa}
T {BIAS} -84 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MB
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=ib_tia}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib_tia}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vssa}
T {bias diode for the 20 uA from ib_tia} 70 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNB
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=pb}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=ib_tia}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vssa}
T {40 uA into MPB} 70 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB
W=16
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdda}
T {reference diode of MO, same density} 70 -20 0 0 0.2 0.2 {}
T {INPUT STAGE} 616 -560 0 0 0.3 0.3 {}
T {M1 and M2 sit in their own p-well inside deep n-well} 616 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=M1
W=40
L=0.3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 680 -400 0 0 {name=l14 lab=sum}
C {lab_pin.sym} 720 -370 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 720 -400 0 1 {name=l16 lab=tail}
T {LVT pair, 100 uA each, gm/Id 18} 770 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=M2
W=40
L=0.3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 680 -200 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 720 -170 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 720 -200 0 1 {name=l20 lab=tail}
T {body on tail, so no body effect at the 1.0 V ss_cold common mode} 770 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MT
W=40
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=ib_tia}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=vssa}
T {tail 200 uA, Vds 0.32 V at ss_cold against Vdsat 0.14 V} 770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M3
W=56
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 170 0 1 {name=l25 lab=vdd1}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 720 230 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 720 200 0 1 {name=l28 lab=vdda}
T {LVT diode loads, Vsg 0.42 to 0.77 V} 770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M4
W=56
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 370 0 1 {name=l29 lab=vdd1}
C {lab_pin.sym} 680 400 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 720 430 0 1 {name=l31 lab=n2}
C {lab_pin.sym} 720 400 0 1 {name=l32 lab=vdda}
T {keeps the pair drains above vref - Vth at ff_hot} 770 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M5
W=56
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 1 {name=l33 lab=vdd1}
C {lab_pin.sym} 1380 -400 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 1420 -370 0 1 {name=l35 lab=o1}
C {lab_pin.sym} 1420 -400 0 1 {name=l36 lab=vdda}
T {1:1 to o1, L 0.5 for first-stage gain} 1470 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M8
W=56
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -230 0 1 {name=l37 lab=vdd1}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 1420 -170 0 1 {name=l39 lab=n9}
C {lab_pin.sym} 1420 -200 0 1 {name=l40 lab=vdda}
T {1:1 to the NMOS mirror} 1470 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M9
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=n9}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=n9}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=vssa}
T {NMOS mirror turns the M2 side onto o1} 1470 -20 0 0 0.2 0.2 {}
T {twice the width at twice the current, so n9 sits at the gate level of M6 as o1 does and the mirror adds no systematic offset} 1470 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M10
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l45 lab=o1}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=n9}
C {lab_pin.sym} 1420 230 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1420 200 0 1 {name=l48 lab=vssa}
T {o1 sits at the Vgs of M6, about 0.66 V} 1470 180 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 2016 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -400 0 0 {name=M6
W=60
L=0.25
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 -430 0 1 {name=l49 lab=if_out}
C {lab_pin.sym} 2080 -400 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 2120 -370 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 2120 -400 0 1 {name=l52 lab=vssa}
T {LVT output device, 0.52 mA, gm 7.3 mS} 2170 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MO
W=300
L=0.35
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -230 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 2080 -200 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 2120 -170 0 1 {name=l55 lab=if_out}
C {lab_pin.sym} 2120 -200 0 1 {name=l56 lab=vdda}
T {std-Vt source, 0.65 mA, Vsd 0.26 V at ff_hot against Vdsat 0.17 V} 2170 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 0 0 0 {name=RZ
L=2.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l57 lab=o1}
C {lab_pin.sym} 2100 30 0 1 {name=l58 lab=nc}
C {lab_pin.sym} 2080 0 0 0 {name=l59 lab=vssa}
T {1.55 kohm, LHP zero near the output pole} 2170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l60 lab=nc}
C {lab_pin.sym} 2100 230 0 1 {name=l61 lab=if_out}
T {1 pF, loop gain crossing 200 to 350 MHz} 2170 180 0 0 0.2 0.2 {}
T {FEEDBACK} 2716 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -400 0 0 {name=RF
L=3.14
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 -430 0 1 {name=l62 lab=if_out}
C {lab_pin.sym} 2800 -370 0 1 {name=l63 lab=sum}
C {lab_pin.sym} 2780 -400 0 0 {name=l64 lab=vssa}
T {1.0 kohm} 2870 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -200 0 0 {name=CF model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 1 {name=l65 lab=if_out}
C {lab_pin.sym} 2800 -170 0 1 {name=l66 lab=sum}
T {1.47 pF, Rf Cf pole 108 MHz tt and 88 MHz ss_cold} 2870 -220 0 0 0.2 0.2 {}
T {POWER-DOWN} 3416 -560 0 0 0.3 0.3 {}
T {Every LVT PMOS sits behind MSW, because an off LVT PMOS leaks microamps at ff_hot.} 3416 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -400 0 0 {name=MIP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 -430 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 3480 -400 0 0 {name=l68 lab=pd}
C {lab_pin.sym} 3520 -370 0 1 {name=l69 lab=pdb}
C {lab_pin.sym} 3520 -400 0 1 {name=l70 lab=vdda}
T {local pdb} 3570 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -200 0 0 {name=MIN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 -230 0 1 {name=l71 lab=pdb}
C {lab_pin.sym} 3480 -200 0 0 {name=l72 lab=pd}
C {lab_pin.sym} 3520 -170 0 1 {name=l73 lab=vssa}
C {lab_pin.sym} 3520 -200 0 1 {name=l74 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MKB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 -30 0 1 {name=l75 lab=ib_tia}
C {lab_pin.sym} 3480 0 0 0 {name=l76 lab=pd}
C {lab_pin.sym} 3520 30 0 1 {name=l77 lab=vssa}
C {lab_pin.sym} 3520 0 0 1 {name=l78 lab=vssa}
T {clamps the bias, mirrors and o1 to vssa} 3570 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MK9
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 170 0 1 {name=l79 lab=n9}
C {lab_pin.sym} 3480 200 0 0 {name=l80 lab=pd}
C {lab_pin.sym} 3520 230 0 1 {name=l81 lab=vssa}
C {lab_pin.sym} 3520 200 0 1 {name=l82 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -400 0 0 {name=MK1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 -430 0 1 {name=l83 lab=n1}
C {lab_pin.sym} 4180 -400 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 4220 -370 0 1 {name=l85 lab=vssa}
C {lab_pin.sym} 4220 -400 0 1 {name=l86 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -200 0 0 {name=MK2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 -230 0 1 {name=l87 lab=n2}
C {lab_pin.sym} 4180 -200 0 0 {name=l88 lab=pd}
C {lab_pin.sym} 4220 -170 0 1 {name=l89 lab=vssa}
C {lab_pin.sym} 4220 -200 0 1 {name=l90 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MKP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 -30 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 4180 0 0 0 {name=l92 lab=pdb}
C {lab_pin.sym} 4220 30 0 1 {name=l93 lab=pb}
C {lab_pin.sym} 4220 0 0 1 {name=l94 lab=vdda}
T {holds MO off} 4270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MKO
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 170 0 1 {name=l95 lab=o1}
C {lab_pin.sym} 4180 200 0 0 {name=l96 lab=pd}
C {lab_pin.sym} 4220 230 0 1 {name=l97 lab=vssa}
C {lab_pin.sym} 4220 200 0 1 {name=l98 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4200 400 0 0 {name=MSW
W=60
L=0.35
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 370 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 4180 400 0 0 {name=l100 lab=pd}
C {lab_pin.sym} 4220 430 0 1 {name=l101 lab=vdd1}
C {lab_pin.sym} 4220 400 0 1 {name=l102 lab=vdda}
T {std-Vt head switch for the LVT loads, 45 to 57 mV drop} 4270 380 0 0 0.2 0.2 {}
T {REFERENCE FILTER} 4916 -620 0 0 0.3 0.3 {}
T {The reference is ifp, the mirror diode, so the OTA holds ifn at the level of ifp at every corner and code, and only mismatch is left to trim.} 4916 -580 0 0 0.2 0.2 {}
T {ifp reaches M2 through its own RC, because the OTA gives its reference the noise gain of the high-impedance mirror output, and because with ifn following ifp at the IF the gain rises by 3 to 5 dB.} 4916 -560 0 0 0.2 0.2 {}
T {MBYP shorts RFL from enable until the timer trips MDETP and MDETN, so the filter starts at ifp, and again while hold is high, so the reference follows each DAC step of the search.} 4916 -540 0 0 0.2 0.2 {}
T {The timer opens the bypass 0.28 us (ff_hot) to 0.52 us (ss_cold) after enable, well inside the wake-up budget, because the gain changes as it opens. It opens late enough that ifp has nearly settled from the LO start when MBYP turns off.} 4916 -520 0 0 0.2 0.2 {}
T {MBYP kicks vref as it opens, so the offset is read after it has closed, 0.78 us after enable with no search and 0.35 us after done.} 4916 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 -400 0 0 {name=RFL
L=84
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 5000 -430 0 1 {name=l104 lab=ref}
C {lab_pin.sym} 5000 -370 0 1 {name=l105 lab=vref}
C {lab_pin.sym} 4980 -400 0 0 {name=l106 lab=vssa}
T {83 kohm, 0.5 MHz corner with CFL1 and CFL2} 5070 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -200 0 0 {name=CFL1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -230 0 1 {name=l107 lab=vref}
C {lab_pin.sym} 5000 -170 0 1 {name=l108 lab=vdda}
T {1.8 pF each, returned to vdda as ifp is} 5070 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 0 0 0 {name=CFL2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 1 {name=l109 lab=vref}
C {lab_pin.sym} 5000 30 0 1 {name=l110 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 200 0 0 {name=MBYP
W=16
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5020 170 0 1 {name=l111 lab=ref}
C {lab_pin.sym} 4980 200 0 0 {name=l112 lab=bypass_gate}
C {lab_pin.sym} 5020 230 0 1 {name=l113 lab=vref}
C {lab_pin.sym} 5020 200 0 1 {name=l114 lab=ref}
T {bypass, well on ifp, so no body effect at the 0.97 V ss_cold level. W 16 charges the filter from vssa onto ifp before the timer ends, also at -40 C and 1.62 V on sf} 5070 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -400 0 0 {name=MTIM
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5720 -430 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 5680 -400 0 0 {name=l116 lab=pd}
C {lab_pin.sym} 5720 -370 0 1 {name=l117 lab=timer_top}
C {lab_pin.sym} 5720 -400 0 1 {name=l118 lab=vdda}
T {head switch, so RTIM draws nothing in power-down} 5770 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5500 -300 0 0 {name=RTIM
L=161
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 5500 -330 0 1 {name=l150 lab=timer_top}
C {lab_pin.sym} 5500 -270 0 1 {name=l151 lab=timer}
C {lab_pin.sym} 5480 -300 0 0 {name=l152 lab=vssa}
T {161 kohm of res_high_po, whose temperature coefficient ngspice models. RC 0.59 us with CTIM1 and CTIM2} 5300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -200 0 0 {name=MKT
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5720 -230 0 1 {name=l119 lab=timer}
C {lab_pin.sym} 5680 -200 0 0 {name=l120 lab=pd}
C {lab_pin.sym} 5720 -170 0 1 {name=l121 lab=vssa}
C {lab_pin.sym} 5720 -200 0 1 {name=l122 lab=vssa}
T {empties the timer while powered down} 5770 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 0 0 0 {name=CTIM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5700 -30 0 1 {name=l123 lab=timer}
C {lab_pin.sym} 5700 30 0 1 {name=l124 lab=vssa}
T {3.6 pF with CTIM2} 5770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 200 0 0 {name=CTIM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5700 170 0 1 {name=l125 lab=timer}
C {lab_pin.sym} 5700 230 0 1 {name=l126 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -400 0 0 {name=MDETP
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6420 -430 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 6380 -400 0 0 {name=l128 lab=timer}
C {lab_pin.sym} 6420 -370 0 1 {name=l129 lab=bypass_on}
C {lab_pin.sym} 6420 -400 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -200 0 0 {name=MDETN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6420 -230 0 1 {name=l131 lab=bypass_on}
C {lab_pin.sym} 6380 -200 0 0 {name=l132 lab=timer}
C {lab_pin.sym} 6420 -170 0 1 {name=l133 lab=det_mid}
C {lab_pin.sym} 6420 -200 0 1 {name=l134 lab=vssa}
T {bypass_on falls once the ramp passes the gate threshold and hold is low} 6470 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=MSL1
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6420 -30 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 6380 0 0 0 {name=l136 lab=pb}
C {lab_pin.sym} 6420 30 0 1 {name=l137 lab=bypass_pullup}
C {lab_pin.sym} 6420 0 0 1 {name=l138 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 6400 200 0 0 {name=MSL2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6420 170 0 1 {name=l139 lab=bypass_pullup}
C {lab_pin.sym} 6380 200 0 0 {name=l140 lab=bypass_on}
C {lab_pin.sym} 6420 230 0 1 {name=l141 lab=bypass_gate}
C {lab_pin.sym} 6420 200 0 1 {name=l142 lab=vdda}
T {starved pull-up: bypass_gate rises slowly, so MBYP hands most of its channel charge back to vref} 6470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 400 0 0 {name=MSLN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6420 370 0 1 {name=l143 lab=bypass_gate}
C {lab_pin.sym} 6380 400 0 0 {name=l144 lab=bypass_on}
C {lab_pin.sym} 6420 430 0 1 {name=l145 lab=vssa}
C {lab_pin.sym} 6420 400 0 1 {name=l146 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 600 0 0 {name=CSLW model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6400 570 0 1 {name=l147 lab=bypass_gate}
C {lab_pin.sym} 6400 630 0 1 {name=l148 lab=vssa}
T {0.2 pF} 6470 580 0 0 0.2 0.2 {}
T {SEARCH HOLD} 7016 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -400 0 0 {name=MHP
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7120 -430 0 1 {name=l201 lab=hold_pullup}
C {lab_pin.sym} 7080 -400 0 0 {name=l202 lab=hold}
C {lab_pin.sym} 7120 -370 0 1 {name=l203 lab=hold_b}
C {lab_pin.sym} 7120 -400 0 1 {name=l204 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 7100 -200 0 0 {name=MHN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7120 -230 0 1 {name=l205 lab=hold_b}
C {lab_pin.sym} 7080 -200 0 0 {name=l206 lab=hold}
C {lab_pin.sym} 7120 -170 0 1 {name=l207 lab=vssa}
C {lab_pin.sym} 7120 -200 0 1 {name=l208 lab=vssa}
T {hold comes from the trim logic at vddd} 7170 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 0 0 0 {name=MDETP2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7120 -30 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 7080 0 0 0 {name=l210 lab=hold_b}
C {lab_pin.sym} 7120 30 0 1 {name=l211 lab=bypass_on}
C {lab_pin.sym} 7120 0 0 1 {name=l212 lab=vdda}
T {keeps bypass_on high while a search runs} 7170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 200 0 0 {name=MDETN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7120 170 0 1 {name=l213 lab=det_mid}
C {lab_pin.sym} 7080 200 0 0 {name=l214 lab=hold_b}
C {lab_pin.sym} 7120 230 0 1 {name=l215 lab=vssa}
C {lab_pin.sym} 7120 200 0 1 {name=l216 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 7100 400 0 0 {name=MHSL
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7120 370 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 7080 400 0 0 {name=l218 lab=pb}
C {lab_pin.sym} 7120 430 0 1 {name=l219 lab=hold_pullup}
C {lab_pin.sym} 7120 400 0 1 {name=l220 lab=vdda}
T {starved as MSL1 is: hold_b rises slowly, so MBYP stays on until the comparator's last reset kick and the last DAC step have drained into ifp} 7170 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7100 600 0 0 {name=CHLD model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 7100 570 0 1 {name=l221 lab=hold_b}
C {lab_pin.sym} 7100 630 0 1 {name=l222 lab=vssa}
T {about 20 fF: a larger CHLD keeps MBYP on past 300 ns after a search at -40 C and 1.62 V on sf} 7170 580 0 0 0.2 0.2 {}
