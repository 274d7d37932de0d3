v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR PAIR} -60 -260 0 0 0.3 0.3 {}
T {W 200 L 0.35 at 0.28 mA: low density, Vsg near 0.42 V typical and 0.60 V slow cold} -60 -230 0 0 0.2 0.2 {}
T {gate node pole near 500 MHz with both gates and the ripple capacitor} -60 -210 0 0 0.2 0.2 {}
T {bodies on vmir: the pair and the pull-up share one n-well on the header's side} -60 -190 0 0 0.2 0.2 {}
T {LO RIPPLE} -60 40 0 0 0.3 0.3 {}
T {1 pF on ifp keeps the mirror gate pole above 150 MHz} -60 70 0 0 0.2 0.2 {}
T {0.5 pF on ifn, which is also the TIA input} 200 70 0 0 0.2 0.2 {}
T {POWER-DOWN} 460 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=ifp}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=ifn}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=pdb}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=vdda}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPD
W=200
L=0.35
nf=20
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
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vmir}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=ifp}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=ifp}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vmir}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MPO
W=200
L=0.35
nf=20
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
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=vmir}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=ifp}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=ifn}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=vmir}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=CRP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l9 lab=ifp}
C {lab_pin.sym} 0 150 0 0 {name=l10 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=CRN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 90 0 0 {name=l11 lab=ifn}
C {lab_pin.sym} 200 150 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPU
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
T {ties the mirror gate to the switched rail vmir in power-down; tied to vdda, it would leak through both LVT devices} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -130 0 1 {name=l13 lab=vmir}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=ifp}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=vmir}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MPH
W=300
L=0.25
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
C {lab_pin.sym} 720 -130 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 680 -100 0 0 {name=l20 lab=pd_local}
C {lab_pin.sym} 720 -70 0 1 {name=l21 lab=vmir}
C {lab_pin.sym} 720 -100 0 1 {name=l22 lab=vdda}
T {standard-threshold header: an off LVT PMOS of this size leaks about 80 uA at ff, 85 C} 740 -60 0 0 0.2 0.2 {}
T {W 300 L 0.25: 13 mV at 0.58 mA at ss_cold, 0.4 nA off at ff_hot} 740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MIP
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
C {lab_pin.sym} 720 70 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 680 100 0 0 {name=l24 lab=pdb}
C {lab_pin.sym} 720 130 0 1 {name=l25 lab=pd_local}
C {lab_pin.sym} 720 100 0 1 {name=l26 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MIN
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
C {lab_pin.sym} 720 170 0 1 {name=l27 lab=pd_local}
C {lab_pin.sym} 680 200 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} 720 230 0 1 {name=l29 lab=vssa}
C {lab_pin.sym} 720 200 0 1 {name=l30 lab=vssa}
T {local pd for the header gate} 740 150 0 0 0.2 0.2 {}
