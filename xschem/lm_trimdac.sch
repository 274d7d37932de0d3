v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=code[4:0]}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=half}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=ifp}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=ifn}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=ib_dac}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=pd}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vssa}
T {Bit k sinks 2^k units of 2.5 uA. Code bit 1 steers its units to ifp (if_out down), 0 to ifn.} -600 -900 0 0 0.3 0.3 {}
T {The half unit goes to ifn while half = 1 and to ifp while half = 0: a 2.5 mV step at if_out, half a code.} -600 -860 0 0 0.3 0.3 {}
T {Every sink is the same 1 um x 4 um nfet_01v8 carrying 1.25 uA, so that the width terms of the corner} -600 -820 0 0 0.3 0.3 {}
T {models shift every one alike. A unit is two of them. Each bit's sinks are one instance with mult, so the kit} -600 -790 0 0 0.3 0.3 {}
T {draws their mismatch from the total area, and the transient sees 7 sink devices in place of 71.} -600 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 0 0 0 {name=MREF W=1 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1380 -30 0 1 {name=l1 lab=ib_dac}
C {lab_pin.sym} -1420 0 0 0 {name=l2 lab=ib_dac}
C {lab_pin.sym} -1380 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} -1380 0 0 1 {name=l4 lab=vssa}
T {diode, 8 sinks at 1.25 uA, ib_dac 10 uA} -190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 170 0 1 {name=l33 lab=ib_dac}
C {lab_pin.sym} -420 200 0 0 {name=l34 lab=pd}
C {lab_pin.sym} -380 230 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} -380 200 0 1 {name=l36 lab=vssa}
T {pd pulls the sink gates to vssa} -310 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS0 W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=tail0}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=ib_dac}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vssa}
T {bit 0: 2 sinks, 2.5 uA} 0 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MP0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 1 {name=l45 lab=ifp}
C {lab_pin.sym} 80 200 0 0 {name=l46 lab=on0}
C {lab_pin.sym} 120 230 0 1 {name=l47 lab=tail0}
C {lab_pin.sym} 120 200 0 1 {name=l48 lab=vssa}
T {steering switches, 0.5 um per unit} 190 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l49 lab=ifn}
C {lab_pin.sym} 280 200 0 0 {name=l50 lab=off0}
C {lab_pin.sym} 320 230 0 1 {name=l51 lab=tail0}
C {lab_pin.sym} 320 200 0 1 {name=l52 lab=vssa}
T {the one that is on cascodes the sink} 390 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MDP0a W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -430 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 80 -400 0 0 {name=l54 lab=code[0]}
C {lab_pin.sym} 120 -370 0 1 {name=l55 lab=off0}
C {lab_pin.sym} 120 -400 0 1 {name=l56 lab=vdda}
T {vdda drivers, L 0.5 to cut leakage in pd} 190 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MDN0a W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -330 0 1 {name=l57 lab=off0}
C {lab_pin.sym} 80 -300 0 0 {name=l58 lab=code[0]}
C {lab_pin.sym} 120 -270 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 120 -300 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MDP0b W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -430 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 280 -400 0 0 {name=l62 lab=off0}
C {lab_pin.sym} 320 -370 0 1 {name=l63 lab=on0}
C {lab_pin.sym} 320 -400 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MDN0b W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -330 0 1 {name=l65 lab=on0}
C {lab_pin.sym} 280 -300 0 0 {name=l66 lab=off0}
C {lab_pin.sym} 320 -270 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 320 -300 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MS1 W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=tail1}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=ib_dac}
C {lab_pin.sym} 520 630 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 520 600 0 1 {name=l72 lab=vssa}
T {bit 1: 4 sinks, 5 uA} 500 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MP1 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l85 lab=ifp}
C {lab_pin.sym} 580 200 0 0 {name=l86 lab=on1}
C {lab_pin.sym} 620 230 0 1 {name=l87 lab=tail1}
C {lab_pin.sym} 620 200 0 1 {name=l88 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MN1 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l89 lab=ifn}
C {lab_pin.sym} 780 200 0 0 {name=l90 lab=off1}
C {lab_pin.sym} 820 230 0 1 {name=l91 lab=tail1}
C {lab_pin.sym} 820 200 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MDP1a W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -430 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l94 lab=code[1]}
C {lab_pin.sym} 620 -370 0 1 {name=l95 lab=off1}
C {lab_pin.sym} 620 -400 0 1 {name=l96 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MDN1a W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 1 {name=l97 lab=off1}
C {lab_pin.sym} 580 -300 0 0 {name=l98 lab=code[1]}
C {lab_pin.sym} 620 -270 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 620 -300 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MDP1b W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -430 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 780 -400 0 0 {name=l102 lab=off1}
C {lab_pin.sym} 820 -370 0 1 {name=l103 lab=on1}
C {lab_pin.sym} 820 -400 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MDN1b W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -330 0 1 {name=l105 lab=on1}
C {lab_pin.sym} 780 -300 0 0 {name=l106 lab=off1}
C {lab_pin.sym} 820 -270 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 820 -300 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MS2 W=1 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l109 lab=tail2}
C {lab_pin.sym} 980 600 0 0 {name=l110 lab=ib_dac}
C {lab_pin.sym} 1020 630 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 1020 600 0 1 {name=l112 lab=vssa}
T {bit 2: 8 sinks, 10 uA} 1000 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=MP2 W=2 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 170 0 1 {name=l141 lab=ifp}
C {lab_pin.sym} 1080 200 0 0 {name=l142 lab=on2}
C {lab_pin.sym} 1120 230 0 1 {name=l143 lab=tail2}
C {lab_pin.sym} 1120 200 0 1 {name=l144 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MN2 W=2 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 170 0 1 {name=l145 lab=ifn}
C {lab_pin.sym} 1280 200 0 0 {name=l146 lab=off2}
C {lab_pin.sym} 1320 230 0 1 {name=l147 lab=tail2}
C {lab_pin.sym} 1320 200 0 1 {name=l148 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MDP2a W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -430 0 1 {name=l149 lab=vdda}
C {lab_pin.sym} 1080 -400 0 0 {name=l150 lab=code[2]}
C {lab_pin.sym} 1120 -370 0 1 {name=l151 lab=off2}
C {lab_pin.sym} 1120 -400 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MDN2a W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 1 {name=l153 lab=off2}
C {lab_pin.sym} 1080 -300 0 0 {name=l154 lab=code[2]}
C {lab_pin.sym} 1120 -270 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 1120 -300 0 1 {name=l156 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MDP2b W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -430 0 1 {name=l157 lab=vdda}
C {lab_pin.sym} 1280 -400 0 0 {name=l158 lab=off2}
C {lab_pin.sym} 1320 -370 0 1 {name=l159 lab=on2}
C {lab_pin.sym} 1320 -400 0 1 {name=l160 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MDN2b W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -330 0 1 {name=l161 lab=on2}
C {lab_pin.sym} 1280 -300 0 0 {name=l162 lab=off2}
C {lab_pin.sym} 1320 -270 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 1320 -300 0 1 {name=l164 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MS3 W=1 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 1 {name=l165 lab=tail3}
C {lab_pin.sym} 1480 600 0 0 {name=l166 lab=ib_dac}
C {lab_pin.sym} 1520 630 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 1520 600 0 1 {name=l168 lab=vssa}
T {bit 3: 16 sinks, 20 uA} 1500 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MP3 W=4 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 1 {name=l229 lab=ifp}
C {lab_pin.sym} 1580 200 0 0 {name=l230 lab=on3}
C {lab_pin.sym} 1620 230 0 1 {name=l231 lab=tail3}
C {lab_pin.sym} 1620 200 0 1 {name=l232 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MN3 W=4 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 1 {name=l233 lab=ifn}
C {lab_pin.sym} 1780 200 0 0 {name=l234 lab=off3}
C {lab_pin.sym} 1820 230 0 1 {name=l235 lab=tail3}
C {lab_pin.sym} 1820 200 0 1 {name=l236 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MDP3a W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -430 0 1 {name=l237 lab=vdda}
C {lab_pin.sym} 1580 -400 0 0 {name=l238 lab=code[3]}
C {lab_pin.sym} 1620 -370 0 1 {name=l239 lab=off3}
C {lab_pin.sym} 1620 -400 0 1 {name=l240 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MDN3a W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 1 {name=l241 lab=off3}
C {lab_pin.sym} 1580 -300 0 0 {name=l242 lab=code[3]}
C {lab_pin.sym} 1620 -270 0 1 {name=l243 lab=vssa}
C {lab_pin.sym} 1620 -300 0 1 {name=l244 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MDP3b W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -430 0 1 {name=l245 lab=vdda}
C {lab_pin.sym} 1780 -400 0 0 {name=l246 lab=off3}
C {lab_pin.sym} 1820 -370 0 1 {name=l247 lab=on3}
C {lab_pin.sym} 1820 -400 0 1 {name=l248 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MDN3b W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -330 0 1 {name=l249 lab=on3}
C {lab_pin.sym} 1780 -300 0 0 {name=l250 lab=off3}
C {lab_pin.sym} 1820 -270 0 1 {name=l251 lab=vssa}
C {lab_pin.sym} 1820 -300 0 1 {name=l252 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MS4 W=1 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 1 {name=l253 lab=tail4}
C {lab_pin.sym} 1980 600 0 0 {name=l254 lab=ib_dac}
C {lab_pin.sym} 2020 630 0 1 {name=l255 lab=vssa}
C {lab_pin.sym} 2020 600 0 1 {name=l256 lab=vssa}
T {bit 4: 32 sinks, 40 uA} 2000 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MP4 W=8 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 1 {name=l381 lab=ifp}
C {lab_pin.sym} 2080 200 0 0 {name=l382 lab=on4}
C {lab_pin.sym} 2120 230 0 1 {name=l383 lab=tail4}
C {lab_pin.sym} 2120 200 0 1 {name=l384 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 200 0 0 {name=MN4 W=8 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 170 0 1 {name=l385 lab=ifn}
C {lab_pin.sym} 2280 200 0 0 {name=l386 lab=off4}
C {lab_pin.sym} 2320 230 0 1 {name=l387 lab=tail4}
C {lab_pin.sym} 2320 200 0 1 {name=l388 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MDP4a W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -430 0 1 {name=l389 lab=vdda}
C {lab_pin.sym} 2080 -400 0 0 {name=l390 lab=code[4]}
C {lab_pin.sym} 2120 -370 0 1 {name=l391 lab=off4}
C {lab_pin.sym} 2120 -400 0 1 {name=l392 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=MDN4a W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -330 0 1 {name=l393 lab=off4}
C {lab_pin.sym} 2080 -300 0 0 {name=l394 lab=code[4]}
C {lab_pin.sym} 2120 -270 0 1 {name=l395 lab=vssa}
C {lab_pin.sym} 2120 -300 0 1 {name=l396 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=MDP4b W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -430 0 1 {name=l397 lab=vdda}
C {lab_pin.sym} 2280 -400 0 0 {name=l398 lab=off4}
C {lab_pin.sym} 2320 -370 0 1 {name=l399 lab=on4}
C {lab_pin.sym} 2320 -400 0 1 {name=l400 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MDN4b W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -330 0 1 {name=l401 lab=on4}
C {lab_pin.sym} 2280 -300 0 0 {name=l402 lab=off4}
C {lab_pin.sym} 2320 -270 0 1 {name=l403 lab=vssa}
C {lab_pin.sym} 2320 -300 0 1 {name=l404 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MSH W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 570 0 1 {name=l405 lab=tailh}
C {lab_pin.sym} 2780 600 0 0 {name=l406 lab=ib_dac}
C {lab_pin.sym} 2820 630 0 1 {name=l407 lab=vssa}
C {lab_pin.sym} 2820 600 0 1 {name=l408 lab=vssa}
T {half unit, one sink, 1.25 uA} 2890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=MPH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 170 0 1 {name=l409 lab=ifp}
C {lab_pin.sym} 2680 200 0 0 {name=l410 lab=halfb}
C {lab_pin.sym} 2720 230 0 1 {name=l411 lab=tailh}
C {lab_pin.sym} 2720 200 0 1 {name=l412 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 200 0 0 {name=MNH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 170 0 1 {name=l413 lab=ifn}
C {lab_pin.sym} 2880 200 0 0 {name=l414 lab=halft}
C {lab_pin.sym} 2920 230 0 1 {name=l415 lab=tailh}
C {lab_pin.sym} 2920 200 0 1 {name=l416 lab=vssa}
T {half = 1 puts it on ifn during the search} 2990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=MDPHa W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -430 0 1 {name=l417 lab=vdda}
C {lab_pin.sym} 2680 -400 0 0 {name=l418 lab=half}
C {lab_pin.sym} 2720 -370 0 1 {name=l419 lab=halfb}
C {lab_pin.sym} 2720 -400 0 1 {name=l420 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=MDNHa W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -330 0 1 {name=l421 lab=halfb}
C {lab_pin.sym} 2680 -300 0 0 {name=l422 lab=half}
C {lab_pin.sym} 2720 -270 0 1 {name=l423 lab=vssa}
C {lab_pin.sym} 2720 -300 0 1 {name=l424 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=MDPHb W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -430 0 1 {name=l425 lab=vdda}
C {lab_pin.sym} 2880 -400 0 0 {name=l426 lab=halfb}
C {lab_pin.sym} 2920 -370 0 1 {name=l427 lab=halft}
C {lab_pin.sym} 2920 -400 0 1 {name=l428 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -300 0 0 {name=MDNHb W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -330 0 1 {name=l429 lab=halft}
C {lab_pin.sym} 2880 -300 0 0 {name=l430 lab=halfb}
C {lab_pin.sym} 2920 -270 0 1 {name=l431 lab=vssa}
C {lab_pin.sym} 2920 -300 0 1 {name=l432 lab=vssa}
