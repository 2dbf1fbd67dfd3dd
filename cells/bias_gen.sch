v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -600 0 0 {name=p1 lab=ibias_ring}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=ibias_div}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=ibias_buf}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=ibias_fb}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=ibias_cp}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=vpreset}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
T {Beta multiplier} 0 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MP1 W=10 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l4 lab=vdd}
T {W 10u L 1u: 5 uA in moderate inversion, Vsd 0.2 V} 50 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MC1 W=5 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 lab=p1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=vdd}
T {W 5u: cascode, holds Vsd of MP1 equal to MP2} 50 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MN1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l12 lab=vss}
T {W 10u L 2u: near weak inversion at 5 uA} 50 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=MP2 W=10 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l15 lab=p2}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l16 lab=vdd}
T {Matches MP1} 550 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MC2 W=5 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l17 lab=p2}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l20 lab=vdd}
T {Matches MC1} 550 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -280 0 0 {name=RC W=1 L=130 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l23 lab=vss}
T {L 130u: 43k gives 0.21 V of cascode bias at 5 uA} 550 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=MN2 W=40 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l24 lab=vbpc}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l26 lab=ns}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l27 lab=vss}
T {4 fingers of MN1: ratio K = 4} 550 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -60 0 0 {name=RS W=1 L=33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l28 lab=ns}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l30 lab=vss}
T {L 33u: 11.4k sets 5 uA} 550 -70 0 0 0.2 0.2 {}
T {Start-up} 1000 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=MPW W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l33 lab=su}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l34 lab=vdd}
T {W 0.5u L 20u: under 1 uA once running (0.42u by 20u has no ss model)} 1050 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MNS W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l35 lab=su}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l38 lab=vss}
T {Copy of MN1: 5 uA holds su low once the core runs} 1050 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=MNK W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l40 lab=su}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l42 lab=vss}
T {L 8u: pulls vbp down while su is high. Weak, so a 1 us ramp overshoots under 3x} 1050 -260 0 0 0.2 0.2 {}
T {Outputs} 1500 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=MO1 W=40 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1480 -560 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l45 lab=o1}
C {devices/lab_pin.sym} 1520 -560 0 1 {name=l46 lab=vdd}
T {4 times MP1: 20 uA} 1550 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MQ1 W=20 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l47 lab=o1}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l48 lab=vbpc}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l49 lab=ibias_ring}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l50 lab=vdd}
T {Cascode: flat from 0.4 to 1.2 V} 1550 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -560 0 0 {name=MO2 W=40 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1870 -590 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1830 -560 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 1870 -530 0 1 {name=l53 lab=o2}
C {devices/lab_pin.sym} 1870 -560 0 1 {name=l54 lab=vdd}
T {4 times MP1: 20 uA} 1900 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -400 0 0 {name=MQ2 W=20 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1870 -430 0 1 {name=l55 lab=o2}
C {devices/lab_pin.sym} 1830 -400 0 0 {name=l56 lab=vbpc}
C {devices/lab_pin.sym} 1870 -370 0 1 {name=l57 lab=ibias_div}
C {devices/lab_pin.sym} 1870 -400 0 1 {name=l58 lab=vdd}
T {Cascode: flat from 0.4 to 1.2 V} 1900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=MO3 W=40 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l61 lab=o3}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l62 lab=vdd}
T {4 times MP1: 20 uA} 2250 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MQ3 W=20 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l63 lab=o3}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l64 lab=vbpc}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l65 lab=ibias_buf}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l66 lab=vdd}
T {Cascode: flat from 0.4 to 1.2 V} 2250 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -560 0 0 {name=MO4 W=40 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2570 -590 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2530 -560 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 2570 -530 0 1 {name=l69 lab=o4}
C {devices/lab_pin.sym} 2570 -560 0 1 {name=l70 lab=vdd}
T {4 times MP1: 20 uA} 2600 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -400 0 0 {name=MQ4 W=20 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2570 -430 0 1 {name=l71 lab=o4}
C {devices/lab_pin.sym} 2530 -400 0 0 {name=l72 lab=vbpc}
C {devices/lab_pin.sym} 2570 -370 0 1 {name=l73 lab=ibias_fb}
C {devices/lab_pin.sym} 2570 -400 0 1 {name=l74 lab=vdd}
T {Cascode: flat from 0.4 to 1.2 V} 2600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -560 0 0 {name=MO5 W=40 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 -590 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2880 -560 0 0 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 2920 -530 0 1 {name=l77 lab=o5}
C {devices/lab_pin.sym} 2920 -560 0 1 {name=l78 lab=vdd}
T {4 times MP1: 20 uA} 2950 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=MQ5 W=20 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l79 lab=o5}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l80 lab=vbpc}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l81 lab=ibias_cp}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l82 lab=vdd}
T {Cascode: flat from 0.4 to 1.2 V} 2950 -420 0 0 0.2 0.2 {}
T {Preset divider: 17 of 36 units of W 6u L 3.5u, 0.850 V at 1.8 V at any corner and temperature} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RT1 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 0 230 0 0 {name=l84 lab=t1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 80 200 0 0 {name=RT2 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 170 0 0 {name=l86 lab=t1}
C {devices/lab_pin.sym} 80 230 0 0 {name=l87 lab=t2}
C {devices/lab_pin.sym} 60 200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 200 0 0 {name=RT3 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 170 0 0 {name=l89 lab=t2}
C {devices/lab_pin.sym} 160 230 0 0 {name=l90 lab=t3}
C {devices/lab_pin.sym} 140 200 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 200 0 0 {name=RT4 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 170 0 0 {name=l92 lab=t3}
C {devices/lab_pin.sym} 240 230 0 0 {name=l93 lab=t4}
C {devices/lab_pin.sym} 220 200 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=RT5 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l95 lab=t4}
C {devices/lab_pin.sym} 320 230 0 0 {name=l96 lab=t5}
C {devices/lab_pin.sym} 300 200 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RT6 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l98 lab=t5}
C {devices/lab_pin.sym} 400 230 0 0 {name=l99 lab=t6}
C {devices/lab_pin.sym} 380 200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 200 0 0 {name=RT7 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l101 lab=t6}
C {devices/lab_pin.sym} 480 230 0 0 {name=l102 lab=t7}
C {devices/lab_pin.sym} 460 200 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 200 0 0 {name=RT8 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 170 0 0 {name=l104 lab=t7}
C {devices/lab_pin.sym} 560 230 0 0 {name=l105 lab=t8}
C {devices/lab_pin.sym} 540 200 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=RT9 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l107 lab=t8}
C {devices/lab_pin.sym} 640 230 0 0 {name=l108 lab=t9}
C {devices/lab_pin.sym} 620 200 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RT10 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l110 lab=t9}
C {devices/lab_pin.sym} 720 230 0 0 {name=l111 lab=t10}
C {devices/lab_pin.sym} 700 200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RT11 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l113 lab=t10}
C {devices/lab_pin.sym} 800 230 0 0 {name=l114 lab=t11}
C {devices/lab_pin.sym} 780 200 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 200 0 0 {name=RT12 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 170 0 0 {name=l116 lab=t11}
C {devices/lab_pin.sym} 880 230 0 0 {name=l117 lab=t12}
C {devices/lab_pin.sym} 860 200 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=RT13 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l119 lab=t12}
C {devices/lab_pin.sym} 960 230 0 0 {name=l120 lab=t13}
C {devices/lab_pin.sym} 940 200 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=RT14 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l122 lab=t13}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l123 lab=t14}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=RT15 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l125 lab=t14}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l126 lab=t15}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RT16 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l128 lab=t15}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l129 lab=t16}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 200 0 0 {name=RT17 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l131 lab=t16}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l132 lab=t17}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 200 0 0 {name=RT18 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 170 0 0 {name=l134 lab=t17}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l135 lab=t18}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 200 0 0 {name=RT19 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l137 lab=t18}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l138 lab=vpreset}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RB1 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l140 lab=vpreset}
C {devices/lab_pin.sym} 0 430 0 0 {name=l141 lab=b1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 80 400 0 0 {name=RB2 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 370 0 0 {name=l143 lab=b1}
C {devices/lab_pin.sym} 80 430 0 0 {name=l144 lab=b2}
C {devices/lab_pin.sym} 60 400 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 400 0 0 {name=RB3 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 370 0 0 {name=l146 lab=b2}
C {devices/lab_pin.sym} 160 430 0 0 {name=l147 lab=b3}
C {devices/lab_pin.sym} 140 400 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=RB4 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 370 0 0 {name=l149 lab=b3}
C {devices/lab_pin.sym} 240 430 0 0 {name=l150 lab=b4}
C {devices/lab_pin.sym} 220 400 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 400 0 0 {name=RB5 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l152 lab=b4}
C {devices/lab_pin.sym} 320 430 0 0 {name=l153 lab=b5}
C {devices/lab_pin.sym} 300 400 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RB6 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l155 lab=b5}
C {devices/lab_pin.sym} 400 430 0 0 {name=l156 lab=b6}
C {devices/lab_pin.sym} 380 400 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 400 0 0 {name=RB7 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 370 0 0 {name=l158 lab=b6}
C {devices/lab_pin.sym} 480 430 0 0 {name=l159 lab=b7}
C {devices/lab_pin.sym} 460 400 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 400 0 0 {name=RB8 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 370 0 0 {name=l161 lab=b7}
C {devices/lab_pin.sym} 560 430 0 0 {name=l162 lab=b8}
C {devices/lab_pin.sym} 540 400 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 400 0 0 {name=RB9 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l164 lab=b8}
C {devices/lab_pin.sym} 640 430 0 0 {name=l165 lab=b9}
C {devices/lab_pin.sym} 620 400 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=RB10 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l167 lab=b9}
C {devices/lab_pin.sym} 720 430 0 0 {name=l168 lab=b10}
C {devices/lab_pin.sym} 700 400 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RB11 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l170 lab=b10}
C {devices/lab_pin.sym} 800 430 0 0 {name=l171 lab=b11}
C {devices/lab_pin.sym} 780 400 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 400 0 0 {name=RB12 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 370 0 0 {name=l173 lab=b11}
C {devices/lab_pin.sym} 880 430 0 0 {name=l174 lab=b12}
C {devices/lab_pin.sym} 860 400 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 400 0 0 {name=RB13 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l176 lab=b12}
C {devices/lab_pin.sym} 960 430 0 0 {name=l177 lab=b13}
C {devices/lab_pin.sym} 940 400 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RB14 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l179 lab=b13}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l180 lab=b14}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 400 0 0 {name=RB15 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l182 lab=b14}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l183 lab=b15}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RB16 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l185 lab=b15}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l186 lab=b16}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 400 0 0 {name=RB17 W=6 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l188 lab=b16}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l190 lab=vss}
T {Source resistance 2.0k to 2.7k and about 240 uA: the 50 pF filter presets within 1 us} 0 460 0 0 0.2 0.2 {}
