v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=clk}
C {opin.sym} -900 -480 0 0 {name=p4 lab=out}
C {iopin.sym} -900 -440 0 0 {name=p5 lab=vdda}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=vssa}
T {out = 1 when inp > inn, taken on the rising edge of clk and held by the SR latch.} -900 -800 0 0 0.3 0.3 {}
T {clk low is the reset and the powered-down state: no stage draws static current.} -900 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -700 0 0 0 {name=RTAP L=28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -700 -30 0 1 {name=l1 lab=inn}
C {lab_pin.sym} -700 30 0 1 {name=l2 lab=innf}
C {lab_pin.sym} -720 0 0 0 {name=l3 lab=vssa}
T {about 6.7 kohm, 12 ns with CTAP: isolates vref from the latch kickback and follows each DAC step within the 25 ns before a strobe} -610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 200 0 0 {name=CTAP W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -700 170 0 1 {name=l4 lab=innf}
C {lab_pin.sym} -700 230 0 1 {name=l5 lab=vssa}
T {about 1.8 pF, one 30 x 30 unit: CTAP joins the OTA's reference filter through RTAP, so it is kept small} -610 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MI1 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -30 0 1 {name=l6 lab=fn}
C {lab_pin.sym} -220 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} -180 30 0 1 {name=l8 lab=tail}
C {lab_pin.sym} -180 0 0 1 {name=l9 lab=vssa}
T {input pair, W L 8 um2 for 1.7 mV sigma} -110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI2 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l10 lab=fp}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=innf}
C {lab_pin.sym} 220 30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l13 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=stop}
C {lab_pin.sym} 20 200 0 1 {name=l17 lab=vssa}
T {weak tail, 15 to 22 uA: the pair sources hardly move, so the kick is small} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -230 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} -220 -200 0 0 {name=l19 lab=clk}
C {lab_pin.sym} -180 -170 0 1 {name=l20 lab=fn}
C {lab_pin.sym} -180 -200 0 1 {name=l21 lab=vdda}
T {reset to vdda while clk is low} -110 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 220 -170 0 1 {name=l24 lab=fp}
C {lab_pin.sym} 220 -200 0 1 {name=l25 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MLT W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -430 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=l27 lab=clkb}
C {lab_pin.sym} 1020 -370 0 1 {name=l28 lab=latch_tail}
C {lab_pin.sym} 1020 -400 0 1 {name=l29 lab=vdda}
T {tail, on while clk is high} 1090 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=ML1 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -230 0 1 {name=l30 lab=latch_tail}
C {lab_pin.sym} 780 -200 0 0 {name=l31 lab=fn}
C {lab_pin.sym} 820 -170 0 1 {name=l32 lab=xa}
C {lab_pin.sym} 820 -200 0 1 {name=l33 lab=vdda}
T {latch pair, 4 um2, offset divided by the preamp gain} 890 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=ML2 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -230 0 1 {name=l34 lab=latch_tail}
C {lab_pin.sym} 1180 -200 0 0 {name=l35 lab=fp}
C {lab_pin.sym} 1220 -170 0 1 {name=l36 lab=xb}
C {lab_pin.sym} 1220 -200 0 1 {name=l37 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MLP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l38 lab=xa}
C {lab_pin.sym} 780 0 0 0 {name=l39 lab=ob}
C {lab_pin.sym} 820 30 0 1 {name=l40 lab=oa}
C {lab_pin.sym} 820 0 0 1 {name=l41 lab=vdda}
T {cross-coupled} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MLP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l42 lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=oa}
C {lab_pin.sym} 1220 30 0 1 {name=l44 lab=ob}
C {lab_pin.sym} 1220 0 0 1 {name=l45 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MLN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l46 lab=oa}
C {lab_pin.sym} 780 200 0 0 {name=l47 lab=ob}
C {lab_pin.sym} 820 230 0 1 {name=l48 lab=vssa}
C {lab_pin.sym} 820 200 0 1 {name=l49 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MLN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l50 lab=ob}
C {lab_pin.sym} 1180 200 0 0 {name=l51 lab=oa}
C {lab_pin.sym} 1220 230 0 1 {name=l52 lab=vssa}
C {lab_pin.sym} 1220 200 0 1 {name=l53 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MLR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l54 lab=xa}
C {lab_pin.sym} 1580 0 0 0 {name=l55 lab=clkb}
C {lab_pin.sym} 1620 30 0 1 {name=l56 lab=vssa}
C {lab_pin.sym} 1620 0 0 1 {name=l57 lab=vssa}
T {reset to vssa while clk is low} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MLR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -30 0 1 {name=l58 lab=xb}
C {lab_pin.sym} 1740 0 0 0 {name=l59 lab=clkb}
C {lab_pin.sym} 1780 30 0 1 {name=l60 lab=vssa}
C {lab_pin.sym} 1780 0 0 1 {name=l61 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MLR3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -30 0 1 {name=l62 lab=oa}
C {lab_pin.sym} 1900 0 0 0 {name=l63 lab=clkb}
C {lab_pin.sym} 1940 30 0 1 {name=l64 lab=vssa}
C {lab_pin.sym} 1940 0 0 1 {name=l65 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MLR4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -30 0 1 {name=l66 lab=ob}
C {lab_pin.sym} 2060 0 0 0 {name=l67 lab=clkb}
C {lab_pin.sym} 2100 30 0 1 {name=l68 lab=vssa}
C {lab_pin.sym} 2100 0 0 1 {name=l69 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MTS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l70 lab=stop}
C {lab_pin.sym} -20 400 0 0 {name=l71 lab=open}
C {lab_pin.sym} 20 430 0 1 {name=l72 lab=vssa}
C {lab_pin.sym} 20 400 0 1 {name=l73 lab=vssa}
T {opens the tail once the latch has decided} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MOP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l74 lab=vdda}
C {lab_pin.sym} 380 200 0 0 {name=l75 lab=oa}
C {lab_pin.sym} 420 230 0 1 {name=l76 lab=nopen}
C {lab_pin.sym} 420 200 0 1 {name=l77 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MOP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 1 {name=l78 lab=nopen}
C {lab_pin.sym} 380 300 0 0 {name=l79 lab=ob}
C {lab_pin.sym} 420 330 0 1 {name=l80 lab=open}
C {lab_pin.sym} 420 300 0 1 {name=l81 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MON1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 420 0 1 {name=l82 lab=open}
C {lab_pin.sym} 380 450 0 0 {name=l83 lab=oa}
C {lab_pin.sym} 420 480 0 1 {name=l84 lab=vssa}
C {lab_pin.sym} 420 450 0 1 {name=l85 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 560 450 0 0 {name=MON2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 420 0 1 {name=l86 lab=open}
C {lab_pin.sym} 540 450 0 0 {name=l87 lab=ob}
C {lab_pin.sym} 580 480 0 1 {name=l88 lab=vssa}
C {lab_pin.sym} 580 450 0 1 {name=l89 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MCP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -630 0 1 {name=l90 lab=vdda}
C {lab_pin.sym} 380 -600 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 420 -570 0 1 {name=l92 lab=clkb}
C {lab_pin.sym} 420 -600 0 1 {name=l93 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MCN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -530 0 1 {name=l94 lab=clkb}
C {lab_pin.sym} 380 -500 0 0 {name=l95 lab=clk}
C {lab_pin.sym} 420 -470 0 1 {name=l96 lab=vssa}
C {lab_pin.sym} 420 -500 0 1 {name=l97 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MSQP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -430 0 1 {name=l98 lab=vdda}
C {lab_pin.sym} 2380 -400 0 0 {name=l99 lab=ob}
C {lab_pin.sym} 2420 -370 0 1 {name=l100 lab=nq}
C {lab_pin.sym} 2420 -400 0 1 {name=l101 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MSQP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -330 0 1 {name=l102 lab=nq}
C {lab_pin.sym} 2380 -300 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 2420 -270 0 1 {name=l104 lab=q}
C {lab_pin.sym} 2420 -300 0 1 {name=l105 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MSQN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -130 0 1 {name=l106 lab=q}
C {lab_pin.sym} 2380 -100 0 0 {name=l107 lab=ob}
C {lab_pin.sym} 2420 -70 0 1 {name=l108 lab=vssa}
C {lab_pin.sym} 2420 -100 0 1 {name=l109 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -100 0 0 {name=MSQN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 -130 0 1 {name=l110 lab=q}
C {lab_pin.sym} 2540 -100 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 2580 -70 0 1 {name=l112 lab=vssa}
C {lab_pin.sym} 2580 -100 0 1 {name=l113 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MSQBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -430 0 1 {name=l114 lab=vdda}
C {lab_pin.sym} 2780 -400 0 0 {name=l115 lab=oa}
C {lab_pin.sym} 2820 -370 0 1 {name=l116 lab=nqb}
C {lab_pin.sym} 2820 -400 0 1 {name=l117 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=MSQBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -330 0 1 {name=l118 lab=nqb}
C {lab_pin.sym} 2780 -300 0 0 {name=l119 lab=q}
C {lab_pin.sym} 2820 -270 0 1 {name=l120 lab=qb}
C {lab_pin.sym} 2820 -300 0 1 {name=l121 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MSQBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -130 0 1 {name=l122 lab=qb}
C {lab_pin.sym} 2780 -100 0 0 {name=l123 lab=oa}
C {lab_pin.sym} 2820 -70 0 1 {name=l124 lab=vssa}
C {lab_pin.sym} 2820 -100 0 1 {name=l125 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -100 0 0 {name=MSQBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -130 0 1 {name=l126 lab=qb}
C {lab_pin.sym} 2940 -100 0 0 {name=l127 lab=q}
C {lab_pin.sym} 2980 -70 0 1 {name=l128 lab=vssa}
C {lab_pin.sym} 2980 -100 0 1 {name=l129 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -400 0 0 {name=MOP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 -430 0 1 {name=l130 lab=vdda}
C {lab_pin.sym} 3380 -400 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 3420 -370 0 1 {name=l132 lab=out}
C {lab_pin.sym} 3420 -400 0 1 {name=l133 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=MON W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 -330 0 1 {name=l134 lab=out}
C {lab_pin.sym} 3380 -300 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 3420 -270 0 1 {name=l136 lab=vssa}
C {lab_pin.sym} 3420 -300 0 1 {name=l137 lab=vssa}
