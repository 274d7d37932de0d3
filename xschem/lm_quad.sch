v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCH PAIR A (tail ip)} -60 -260 0 0 0.3 0.3 {}
T {SWITCH PAIR B (tail in)} 340 -260 0 0 0.3 0.3 {}
T {W 40 at 0.14 mA: Vgs near 0.62 V at the LO crossing, 0.13 pF on each LO line} -60 -230 0 0 0.2 0.2 {}
T {body tied to the pair's source in its own p-well, so the 0.85 V source does not lift Vt by 0.17 V} -60 -210 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=ip}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=in}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=lo_p_g}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=lo_n_g}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=ifp}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=ifn}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MA1
W=40
L=0.15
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
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=ifp}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=lo_p_g}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=ip}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=ip}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -100 0 0 {name=MA2
W=40
L=0.15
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
C {lab_pin.sym} 180 -130 0 1 {name=l5 lab=ifn}
C {lab_pin.sym} 140 -100 0 0 {name=l6 lab=lo_n_g}
C {lab_pin.sym} 180 -70 0 1 {name=l7 lab=ip}
C {lab_pin.sym} 180 -100 0 1 {name=l8 lab=ip}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MB1
W=40
L=0.15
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
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=ifp}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=lo_n_g}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=in}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -100 0 0 {name=MB2
W=40
L=0.15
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
C {lab_pin.sym} 580 -130 0 1 {name=l13 lab=ifn}
C {lab_pin.sym} 540 -100 0 0 {name=l14 lab=lo_p_g}
C {lab_pin.sym} 580 -70 0 1 {name=l15 lab=in}
C {lab_pin.sym} 580 -100 0 1 {name=l16 lab=in}
