v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pd_in}
C {opin.sym} -400 40 0 0 {name=p2 lab=vb_cg}
C {opin.sym} -400 80 0 0 {name=p3 lab=vlo_cm}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_tia}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_dac}
C {opin.sym} -400 240 0 0 {name=p7 lab=pd}
C {opin.sym} -400 280 0 0 {name=p8 lab=pdb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vssa}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vddd}
T {POWER-DOWN LEVEL SHIFTER} 0 -60 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=en_d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd_in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {vddd inverter, en_d high when enabled} 160 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=en_d}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=pd_in}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=vssa}
T {vddd inverter} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MNDP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 1 {name=l9 lab=nod}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=vddd}
C {lab_pin.sym} 1820 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=vdda}
T {nod rises when vddd is missing, off while vddd = vdda} 1960 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=nod}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=vddd}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vssa}
T {holds nod low once vddd is up} 160 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MLP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l17 lab=lsa}
C {lab_pin.sym} 880 200 0 0 {name=l18 lab=lsb}
C {lab_pin.sym} 920 170 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 920 200 0 1 {name=l20 lab=vdda}
T {weak latch load, the NMOS inputs win} 1060 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MLP2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 230 0 1 {name=l21 lab=lsb}
C {lab_pin.sym} 1780 200 0 0 {name=l22 lab=lsa}
C {lab_pin.sym} 1820 170 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1820 200 0 1 {name=l24 lab=vdda}
T {weak latch load} 1960 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=lsa}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=en_d}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vssa}
T {enable pulls lsa low} 160 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 1 {name=l29 lab=lsb}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=pd_in}
C {lab_pin.sym} 920 430 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 920 400 0 1 {name=l32 lab=vssa}
T {pd_in high sets lsa high} 1060 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MLN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 370 0 1 {name=l33 lab=lsb}
C {lab_pin.sym} 1780 400 0 0 {name=l34 lab=nod}
C {lab_pin.sym} 1820 430 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 1820 400 0 1 {name=l36 lab=vssa}
T {missing vddd sets lsa high, so pd stays high} 1960 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MB1P W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=pdb}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=lsa}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdda}
T {pdb driver} 160 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MB1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l41 lab=pdb}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=lsa}
C {lab_pin.sym} 920 630 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 920 600 0 1 {name=l44 lab=vssa}
T {pdb driver} 1060 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MB2P W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 630 0 1 {name=l45 lab=pd}
C {lab_pin.sym} 1780 600 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 1820 570 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1820 600 0 1 {name=l48 lab=vdda}
T {pd driver, fans out to every block} 1960 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=pd}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=pdb}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vssa}
T {pd driver} 160 780 0 0 0.25 0.25 {}
T {SUPPLY HEADER AND POWER-DOWN CLAMPS} 0 1140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MH W=200 L=0.35 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1230 0 1 {name=l53 lab=vdds}
C {lab_pin.sym} -20 1200 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 20 1170 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 20 1200 0 1 {name=l56 lab=vdda}
T {header, 8 mV drop. Standard PMOS at L 0.15 leaks 50 nA/um at ff_hot, so every one here is L 0.35} 160 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MCPG W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1230 0 1 {name=l57 lab=pg}
C {lab_pin.sym} 880 1200 0 0 {name=l58 lab=pdb}
C {lab_pin.sym} 920 1170 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 920 1200 0 1 {name=l60 lab=vdda}
T {mirror gates to vdda} 1060 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MCPD W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1230 0 1 {name=l61 lab=pdac}
C {lab_pin.sym} 1780 1200 0 0 {name=l62 lab=pdb}
C {lab_pin.sym} 1820 1170 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1820 1200 0 1 {name=l64 lab=vdda}
T {MPDD and MPD gates to vdda} 1960 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MCN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=l65 lab=n1}
C {lab_pin.sym} -20 1400 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 20 1430 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 20 1400 0 1 {name=l68 lab=vssa}
T {reference gate to vssa} 160 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MCVC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1370 0 1 {name=l69 lab=vc}
C {lab_pin.sym} 880 1400 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 920 1430 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 920 1400 0 1 {name=l72 lab=vssa}
T {cascode bias to vssa} 1060 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MCNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1370 0 1 {name=l73 lab=nb}
C {lab_pin.sym} 1780 1400 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 1820 1430 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1820 1400 0 1 {name=l76 lab=vssa}
T {sink gates to vssa} 1960 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MCX W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l77 lab=x}
C {lab_pin.sym} -20 1600 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 20 1630 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 20 1600 0 1 {name=l80 lab=vssa}
T {start-up gate to vssa} 160 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MCH W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1570 0 1 {name=l81 lab=h}
C {lab_pin.sym} 880 1600 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 920 1630 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 920 1600 0 1 {name=l84 lab=vssa}
T {Vgs cell to vssa} 1060 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MCVB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1570 0 1 {name=l85 lab=vb_cg}
C {lab_pin.sym} 1780 1600 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 1820 1630 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 1820 1600 0 1 {name=l88 lab=vssa}
T {discharges vb_cg and CVB} 1960 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MCLO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l89 lab=vlo_cm}
C {lab_pin.sym} -20 1800 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 20 1830 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 20 1800 0 1 {name=l92 lab=vssa}
T {vlo_cm to vssa} 160 1780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MCB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1770 0 1 {name=l93 lab=b}
C {lab_pin.sym} 880 1800 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 920 1830 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 920 1800 0 1 {name=l96 lab=vssa}
T {keeps the MQR body junction unbiased} 1060 1780 0 0 0.25 0.25 {}
T {CONSTANT-GM REFERENCE} 0 2140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MP1 W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2230 0 1 {name=l97 lab=pg}
C {lab_pin.sym} -20 2200 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 20 2170 0 1 {name=l99 lab=vdds}
C {lab_pin.sym} 20 2200 0 1 {name=l100 lab=vdda}
T {mirror diode, 36 uA. L 2 keeps the copies flat down to 0.2 V} 160 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2200 0 0 {name=MP2 W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2230 0 1 {name=l101 lab=n1}
C {lab_pin.sym} 880 2200 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 920 2170 0 1 {name=l103 lab=vdds}
C {lab_pin.sym} 920 2200 0 1 {name=l104 lab=vdda}
T {36 uA} 1060 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2200 0 0 {name=MBC W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2170 0 1 {name=l105 lab=n1}
C {lab_pin.sym} 1780 2200 0 0 {name=l106 lab=vc}
C {lab_pin.sym} 1820 2230 0 1 {name=l107 lab=db}
C {lab_pin.sym} 1820 2200 0 1 {name=l108 lab=vssa}
T {cascode, L 0.15 has strong DIBL} 1960 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MB W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 1 {name=l109 lab=db}
C {lab_pin.sym} -20 2400 0 0 {name=l110 lab=n1}
C {lab_pin.sym} 20 2430 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 20 2400 0 1 {name=l112 lab=vssa}
T {one core finger at the core density, gm RREF = 1.09} 160 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2400 0 0 {name=MAC W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2370 0 1 {name=l113 lab=pg}
C {lab_pin.sym} 880 2400 0 0 {name=l114 lab=vc}
C {lab_pin.sym} 920 2430 0 1 {name=l115 lab=da}
C {lab_pin.sym} 920 2400 0 1 {name=l116 lab=vssa}
T {cascode, holds MA drain near MB drain} 1060 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2400 0 0 {name=MA W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2370 0 1 {name=l117 lab=da}
C {lab_pin.sym} 1780 2400 0 0 {name=l118 lab=n1}
C {lab_pin.sym} 1820 2430 0 1 {name=l119 lab=s}
C {lab_pin.sym} 1820 2400 0 1 {name=l120 lab=vssa}
T {K = 4} 1960 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2600 0 0 {name=RREF L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 1 {name=l121 lab=s}
C {lab_pin.sym} 0 2630 0 1 {name=l122 lab=sr}
C {lab_pin.sym} -20 2600 0 0 {name=l123 lab=vssa}
T {2.0 kohm} 160 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MSR W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2570 0 1 {name=l124 lab=sr}
C {lab_pin.sym} 880 2600 0 0 {name=l125 lab=pdb}
C {lab_pin.sym} 920 2630 0 1 {name=l126 lab=vssa}
C {lab_pin.sym} 920 2600 0 1 {name=l127 lab=vssa}
T {cuts RREF in pd, 45 ohm} 1060 2580 0 0 0.25 0.25 {}
T {CASCODE BIAS AND START-UP} 0 2940 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MP3 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3030 0 1 {name=l128 lab=vc}
C {lab_pin.sym} -20 3000 0 0 {name=l129 lab=pg}
C {lab_pin.sym} 20 2970 0 1 {name=l130 lab=vdds}
C {lab_pin.sym} 20 3000 0 1 {name=l131 lab=vdda}
T {18 uA} 160 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 3000 0 0 {name=RC L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 2970 0 1 {name=l132 lab=vc}
C {lab_pin.sym} 900 3030 0 1 {name=l133 lab=vcd}
C {lab_pin.sym} 880 3000 0 0 {name=l134 lab=vssa}
T {9.5 kohm, vc 0.17 V above a core Vgs} 1060 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3000 0 0 {name=MCD W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2970 0 1 {name=l135 lab=vcd}
C {lab_pin.sym} 1780 3000 0 0 {name=l136 lab=vcd}
C {lab_pin.sym} 1820 3030 0 1 {name=l137 lab=vssa}
C {lab_pin.sym} 1820 3000 0 1 {name=l138 lab=vssa}
T {core finger} 1960 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MSUP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3230 0 1 {name=l139 lab=x}
C {lab_pin.sym} -20 3200 0 0 {name=l140 lab=pd}
C {lab_pin.sym} 20 3170 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} 20 3200 0 1 {name=l142 lab=vdda}
T {weak pull-up, 1.4 uA} 160 3180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3200 0 0 {name=MSUN W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 3170 0 1 {name=l143 lab=x}
C {lab_pin.sym} 880 3200 0 0 {name=l144 lab=nb}
C {lab_pin.sym} 920 3230 0 1 {name=l145 lab=vssa}
C {lab_pin.sym} 920 3200 0 1 {name=l146 lab=vssa}
T {quarter copy of MNB. Senses current, since n1 can float high with no current} 1060 3180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3200 0 0 {name=MSU W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 3170 0 1 {name=l147 lab=pg}
C {lab_pin.sym} 1780 3200 0 0 {name=l148 lab=x}
C {lab_pin.sym} 1820 3230 0 1 {name=l149 lab=vssa}
C {lab_pin.sym} 1820 3200 0 1 {name=l150 lab=vssa}
T {pulls pg down while x is high} 1960 3180 0 0 0.25 0.25 {}
T {SINK MIRROR} 0 3540 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=MP4 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3630 0 1 {name=l151 lab=nb}
C {lab_pin.sym} -20 3600 0 0 {name=l152 lab=pg}
C {lab_pin.sym} 20 3570 0 1 {name=l153 lab=vdds}
C {lab_pin.sym} 20 3600 0 1 {name=l154 lab=vdda}
T {18 uA} 160 3580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3600 0 0 {name=MNB W=16 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 3570 0 1 {name=l155 lab=nb}
C {lab_pin.sym} 880 3600 0 0 {name=l156 lab=nb}
C {lab_pin.sym} 920 3630 0 1 {name=l157 lab=vssa}
C {lab_pin.sym} 920 3600 0 1 {name=l158 lab=vssa}
T {standard threshold, so the sinks leak little in pd} 1060 3580 0 0 0.25 0.25 {}
T {VB_CG REPLICA} 0 3940 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4000 0 0 {name=MPVB W=320 L=2 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4030 0 1 {name=l159 lab=vb_cg}
C {lab_pin.sym} -20 4000 0 0 {name=l160 lab=pg}
C {lab_pin.sym} 20 3970 0 1 {name=l161 lab=vdds}
C {lab_pin.sym} 20 4000 0 1 {name=l162 lab=vdda}
T {144 uA, in triode at ss_cold} 160 3980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 4000 0 0 {name=M3R W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 3970 0 1 {name=l163 lab=vb_cg}
C {lab_pin.sym} 880 4000 0 0 {name=l164 lab=vb_cg}
C {lab_pin.sym} 920 4030 0 1 {name=l165 lab=n1r}
C {lab_pin.sym} 920 4000 0 1 {name=l166 lab=n1r}
T {four fingers of M3, body on source as in the core; 4x area for the bleed spread} 1060 3980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 4000 0 0 {name=M1R W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 3970 0 1 {name=l167 lab=n1r}
C {lab_pin.sym} 1780 4000 0 0 {name=l168 lab=n1r}
C {lab_pin.sym} 1820 4030 0 1 {name=l169 lab=vssa}
C {lab_pin.sym} 1820 4000 0 1 {name=l170 lab=vssa}
T {four fingers of M1} 1960 3980 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4200 0 0 {name=CVB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 4170 0 1 {name=l171 lab=vb_cg}
C {lab_pin.sym} 0 4230 0 1 {name=l172 lab=vssa}
T {1.8 pF, 35 ohm at 2.45 GHz for the M3 and M4 gates} 160 4180 0 0 0.25 0.25 {}
T {VLO_CM REPLICA} 0 4940 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5000 0 0 {name=MLOS W=10 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5030 0 1 {name=l181 lab=vlos}
C {lab_pin.sym} -20 5000 0 0 {name=l182 lab=pd}
C {lab_pin.sym} 20 4970 0 1 {name=l183 lab=vdda}
C {lab_pin.sym} 20 5000 0 1 {name=l184 lab=vdda}
T {own switch. Through the header, MLOA and the MQR body diode would leak 1 uA} 160 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 5000 0 0 {name=MLOA W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 5030 0 1 {name=l185 lab=a}
C {lab_pin.sym} 880 5000 0 0 {name=l186 lab=a}
C {lab_pin.sym} 920 4970 0 1 {name=l187 lab=vlos}
C {lab_pin.sym} 920 5000 0 1 {name=l188 lab=vdda}
T {one mirror finger at 14 uA} 1060 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 5000 0 0 {name=RLO L=45 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 4970 0 1 {name=l189 lab=a}
C {lab_pin.sym} 1800 5030 0 1 {name=l190 lab=b}
C {lab_pin.sym} 1780 5000 0 0 {name=l191 lab=vssa}
T {10.7 kohm, 0.15 V at 14 uA} 1960 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5200 0 0 {name=MPI2 W=160 L=2 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5230 0 1 {name=l192 lab=vlo_cm}
C {lab_pin.sym} -20 5200 0 0 {name=l193 lab=pg}
C {lab_pin.sym} 20 5170 0 1 {name=l194 lab=vdds}
C {lab_pin.sym} 20 5200 0 1 {name=l195 lab=vdda}
T {72 uA, saturates near vdda. It charges 4 pF of LO coupling capacitors at enable, so 18 uA took 400 ns} 160 5180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 5200 0 0 {name=MQR W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 5170 0 1 {name=l196 lab=vlo_cm}
C {lab_pin.sym} 880 5200 0 0 {name=l197 lab=vlo_cm}
C {lab_pin.sym} 920 5230 0 1 {name=l198 lab=b}
C {lab_pin.sym} 920 5200 0 1 {name=l199 lab=b}
T {four quad fingers, body on source} 1060 5180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 5200 0 0 {name=MNLO W=62 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 5170 0 1 {name=l200 lab=b}
C {lab_pin.sym} 1780 5200 0 0 {name=l201 lab=nb}
C {lab_pin.sym} 1820 5230 0 1 {name=l202 lab=vssa}
C {lab_pin.sym} 1820 5200 0 1 {name=l203 lab=vssa}
T {70 uA, I1 + I2} 1960 5180 0 0 0.25 0.25 {}
T {IB_TIA} 0 5540 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5600 0 0 {name=MPT W=44.44 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5630 0 1 {name=l204 lab=ib_tia}
C {lab_pin.sym} -20 5600 0 0 {name=l205 lab=pg}
C {lab_pin.sym} 20 5570 0 1 {name=l206 lab=vdds}
C {lab_pin.sym} 20 5600 0 1 {name=l207 lab=vdda}
T {20 uA} 160 5580 0 0 0.25 0.25 {}
T {IB_DAC} 0 5940 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6000 0 0 {name=MPC W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6030 0 1 {name=l208 lab=h}
C {lab_pin.sym} -20 6000 0 0 {name=l209 lab=pg}
C {lab_pin.sym} 20 5970 0 1 {name=l210 lab=vdds}
C {lab_pin.sym} 20 6000 0 1 {name=l211 lab=vdda}
T {9 uA into the Vgs cell} 160 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 6000 0 0 {name=M1X W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 5970 0 1 {name=l212 lab=h}
C {lab_pin.sym} 880 6000 0 0 {name=l213 lab=g}
C {lab_pin.sym} 920 6030 0 1 {name=l214 lab=vssa}
C {lab_pin.sym} 920 6000 0 1 {name=l215 lab=vssa}
T {its Vgs sits across RG} 1060 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 6000 0 0 {name=M2X W=10 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 5970 0 1 {name=l216 lab=pdac}
C {lab_pin.sym} 1780 6000 0 0 {name=l217 lab=h}
C {lab_pin.sym} 1820 6030 0 1 {name=l218 lab=g}
C {lab_pin.sym} 1820 6000 0 1 {name=l219 lab=vssa}
T {follower into RG, standard threshold for pd leakage} 1960 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 6200 0 0 {name=RG L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 6170 0 1 {name=l220 lab=g}
C {lab_pin.sym} 0 6230 0 1 {name=l221 lab=vssa}
C {lab_pin.sym} -20 6200 0 0 {name=l222 lab=vssa}
T {46 kohm, Vgs/R share falls with temperature} 160 6180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 6200 0 0 {name=MNDC W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 6170 0 1 {name=l223 lab=pdac}
C {lab_pin.sym} 880 6200 0 0 {name=l224 lab=nb}
C {lab_pin.sym} 920 6230 0 1 {name=l225 lab=vssa}
C {lab_pin.sym} 920 6200 0 1 {name=l226 lab=vssa}
T {constant-gm share, 5.5 uA} 1060 6180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 6200 0 0 {name=MPDD W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 6230 0 1 {name=l227 lab=pdac}
C {lab_pin.sym} 1780 6200 0 0 {name=l228 lab=pdac}
C {lab_pin.sym} 1820 6170 0 1 {name=l229 lab=vdds}
C {lab_pin.sym} 1820 6200 0 1 {name=l230 lab=vdda}
T {sums 12 uA Vgs/R and 5.5 uA constant-gm} 1960 6180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6400 0 0 {name=MPD W=22.38 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6430 0 1 {name=l231 lab=ib_dac}
C {lab_pin.sym} -20 6400 0 0 {name=l232 lab=pdac}
C {lab_pin.sym} 20 6370 0 1 {name=l233 lab=vdds}
C {lab_pin.sym} 20 6400 0 1 {name=l234 lab=vdda}
T {10 uA, flat within 0.2 % from -40 to 85 C} 160 6380 0 0 0.25 0.25 {}
