v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT COUPLING} -60 -420 0 0 0.3 0.3 {}
T {MICROMIXER CORE} 200 -420 0 0 0.3 0.3 {}
T {BLEED REPLICA} 900 -420 0 0 0.3 0.3 {}
T {BLEEDERS} 900 60 0 0 0.3 0.3 {}
T {POWER-DOWN} -60 160 0 0 0.3 0.3 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=ip}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=vb_cg}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=pd}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=pdb}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=vssa}
C {iopin.sym} -300 -200 0 0 {name=p9 lab=g1}
C {iopin.sym} -300 -180 0 0 {name=p10 lab=n2}
C {sky130_fd_pr/cap_mim_m3_2.sym} -40 -300 0 0 {name=CC1 model=cap_mim_m3_2 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 -330 0 0 {name=lc1t lab=g1}
C {lab_pin.sym} -40 -270 0 0 {name=lc1b lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_2.sym} 20 -300 0 0 {name=CC2 model=cap_mim_m3_2 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lc2t lab=g1}
C {lab_pin.sym} 20 -270 0 0 {name=lc2b lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_2.sym} 80 -300 0 0 {name=CC3 model=cap_mim_m3_2 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -330 0 0 {name=lc3t lab=g1}
C {lab_pin.sym} 80 -270 0 0 {name=lc3b lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_2.sym} 140 -300 0 0 {name=CC4 model=cap_mim_m3_2 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 -330 0 0 {name=lc4t lab=g1}
C {lab_pin.sym} 140 -270 0 0 {name=lc4b lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_2.sym} -40 -180 0 0 {name=CC5 model=cap_mim_m3_2 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 -210 0 0 {name=lc5t lab=g1}
C {lab_pin.sym} -40 -150 0 0 {name=lc5b lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_2.sym} 20 -180 0 0 {name=CC6 model=cap_mim_m3_2 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=lc6t lab=g1}
C {lab_pin.sym} 20 -150 0 0 {name=lc6b lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_2.sym} 80 -180 0 0 {name=CC7 model=cap_mim_m3_2 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -210 0 0 {name=lc7t lab=g1}
C {lab_pin.sym} 80 -150 0 0 {name=lc7b lab=rf_in}
C {sky130_fd_pr/cap_mim_m3_2.sym} 140 -180 0 0 {name=CC8 model=cap_mim_m3_2 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 -210 0 0 {name=lc8t lab=g1}
C {lab_pin.sym} 140 -150 0 0 {name=lc8b lab=rf_in}
T {eight cap_mim_m3_2 units of 29 x 29 um, 13.6 pF: 4.8 ohm at 2.45 GHz; top plates on g1, metal4 bottom plates on rf_in} -60 -120 0 0 0.2 0.2 {}
T {eight units gave a better S11 than twelve at every corner: the smaller plate saves more than the added reactance costs} -60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -100 0 0 {name=M1
W=100
L=0.15
nf=20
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
C {lab_pin.sym} 280 -130 0 1 {name=l3 lab=g1}
C {lab_pin.sym} 240 -100 0 0 {name=l4 lab=g1}
C {lab_pin.sym} 280 -70 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 280 -100 0 1 {name=l6 lab=vssa}
T {W 100 (20 x 5 um), 0.60 mA at tt: gm1 + gm3 near 1/(51 ohm) with about 0.1 pF each} 300 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -260 0 0 {name=M3
W=100
L=0.2
nf=20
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
C {lab_pin.sym} 280 -290 0 1 {name=l7 lab=in}
C {lab_pin.sym} 240 -260 0 0 {name=l8 lab=vb_cg}
C {lab_pin.sym} 280 -230 0 1 {name=l9 lab=g1}
C {lab_pin.sym} 280 -260 0 1 {name=l10 lab=g1}
T {common gate, same width and current as M1 (bisymmetric); own p-well on its source, so no body effect at 0.75 V} 300 -270 0 0 0.2 0.2 {}
T {L 0.2: at ss_cold M3 sees 0.12 V, where W 90 carried 0.30 mA at L 0.15 and 0.38 mA at L 0.2 from the same vb_cg (s11 operating point)} 300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -100 0 0 {name=M2
W=100
L=0.15
nf=20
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
C {lab_pin.sym} 640 -130 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 600 -100 0 0 {name=l12 lab=g1}
C {lab_pin.sym} 640 -70 0 1 {name=l13 lab=vssa}
C {lab_pin.sym} 640 -100 0 1 {name=l14 lab=vssa}
T {copies M1 exactly while M4 holds its drain at the input level} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -260 0 0 {name=M4
W=100
L=0.2
nf=20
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
C {lab_pin.sym} 640 -290 0 1 {name=l15 lab=ip}
C {lab_pin.sym} 600 -260 0 0 {name=l16 lab=vb_cg}
C {lab_pin.sym} 640 -230 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 640 -260 0 1 {name=l18 lab=n2}
T {cascode, sized as M3, gate with M3 on vb_cg} 660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -100 0 0 {name=RF1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -130 0 0 {name=l19 lab=g1}
C {lab_pin.sym} 960 -70 0 0 {name=l20 lab=g1f}
C {lab_pin.sym} 940 -100 0 0 {name=l21 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -100 0 0 {name=CF1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l22 lab=g1f}
C {lab_pin.sym} 1060 -70 0 0 {name=l23 lab=vssa}
T {51 kohm into 0.5 pF and M2R's gate: about 5 MHz, keeps RF and IF off the replica} 980 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=M2R
W=100
L=0.15
nf=20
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
C {lab_pin.sym} 1220 -130 0 1 {name=l24 lab=n2r}
C {lab_pin.sym} 1180 -100 0 0 {name=l25 lab=g1f}
C {lab_pin.sym} 1220 -70 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 1220 -100 0 1 {name=l27 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -260 0 0 {name=M4R
W=100
L=0.2
nf=20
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
C {lab_pin.sym} 1220 -290 0 1 {name=l28 lab=pbr}
C {lab_pin.sym} 1180 -260 0 0 {name=l29 lab=vb_cg}
C {lab_pin.sym} 1220 -230 0 1 {name=l30 lab=n2r}
C {lab_pin.sym} 1220 -260 0 1 {name=l31 lab=n2r}
T {full-size copy of M2 and M4, 0.61 mA at tt} 1240 -200 0 0 0.2 0.2 {}
T {Each tail is its branch less the bleed, so a replica error reaches the tail multiplied by k/(1 - k), k being the bleed share.} 1240 -180 0 0 0.2 0.2 {}
T {A 1/10 replica put 9 % sigma on the bleed, and at full size it is 3.6 %, shared equally by M1 and M2R (tails, tt, 20 seeds).} 1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -380 0 0 {name=MBR
W=240
L=0.35
nf=24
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
C {lab_pin.sym} 1220 -410 0 1 {name=l32 lab=vbl}
C {lab_pin.sym} 1180 -380 0 0 {name=l33 lab=pbr}
C {lab_pin.sym} 1220 -350 0 1 {name=l34 lab=pbr}
C {lab_pin.sym} 1220 -380 0 1 {name=l35 lab=vdda}
T {replica diode, 24 fingers at 2.5 uA/um} 1240 -460 0 0 0.2 0.2 {}
T {L stays 0.35: MBR at L 0.5 (W 100, 6 uA/um) took M4R 26 mV into triode at ss_cold (tails operating point)} 1240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 200 0 0 {name=MBA
W=120
L=0.35
nf=12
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
C {lab_pin.sym} 980 170 0 1 {name=l36 lab=vbl}
C {lab_pin.sym} 940 200 0 0 {name=l37 lab=pbr}
C {lab_pin.sym} 980 230 0 1 {name=l38 lab=ip}
C {lab_pin.sym} 980 200 0 1 {name=l39 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 200 0 0 {name=MBB
W=120
L=0.35
nf=12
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
C {lab_pin.sym} 1180 170 0 1 {name=l40 lab=vbl}
C {lab_pin.sym} 1140 200 0 0 {name=l41 lab=pbr}
C {lab_pin.sym} 1180 230 0 1 {name=l42 lab=in}
C {lab_pin.sym} 1180 200 0 1 {name=l43 lab=vdda}
T {12 fingers against 24 carry 59 % of the branch at tt (56 to 63 % over corners), above 1/2 because MBA's Vsd exceeds MBR's} 960 250 0 0 0.2 0.2 {}
T {both share one gate, so their noise and any error are common mode at the quad} 960 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=MBH
W=200
L=0.25
nf=20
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
C {lab_pin.sym} 1380 170 0 1 {name=l44 lab=vdda}
C {lab_pin.sym} 1340 200 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1380 230 0 1 {name=l46 lab=vbl}
C {lab_pin.sym} 1380 200 0 1 {name=l47 lab=vdda}
T {standard-threshold header: an off LVT PMOS leaks 0.4 uA/um at ff, 85 C; 30 mV drop at ss_cold} 1400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MPD1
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
C {lab_pin.sym} 20 220 0 1 {name=l48 lab=g1}
C {lab_pin.sym} -20 250 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 20 280 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} 20 250 0 1 {name=l51 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MPD2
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
C {lab_pin.sym} 220 220 0 1 {name=l52 lab=g1f}
C {lab_pin.sym} 180 250 0 0 {name=l53 lab=pd}
C {lab_pin.sym} 220 280 0 1 {name=l54 lab=vssa}
C {lab_pin.sym} 220 250 0 1 {name=l55 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MPU1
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
C {lab_pin.sym} 420 220 0 1 {name=l56 lab=vbl}
C {lab_pin.sym} 380 250 0 0 {name=l57 lab=pdb}
C {lab_pin.sym} 420 280 0 1 {name=l58 lab=pbr}
C {lab_pin.sym} 420 250 0 1 {name=l59 lab=vdda}
T {small standard-threshold switches: input node and replica gate to vssa, bleeder gate to the switched rail vbl} 0 310 0 0 0.2 0.2 {}
T {a bleeder gate pulled to vdda leaks through the LVT replica diode into vbl and on through the bleeders} 0 330 0 0 0.2 0.2 {}
