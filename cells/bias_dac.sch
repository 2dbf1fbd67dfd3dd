v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=dac_t0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dac_t1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=dac_t2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dac_t3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=dac_t4}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=dac_t5}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=dac_t6}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=en}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=vbias}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=32 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 32 nf 8: ends the 20 uA of ibias near 0.6 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=2.16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=legs}
C {devices/lab_pin.sym} 300 0 0 1 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {W 2.16: 1.35 uA, code 0} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=2.0 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=leg0}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {W 2: adds 1.25 uA, the clock drive sets a current floor at code 0} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=legs}
C {devices/lab_pin.sym} 940 0 0 1 {name=l14 lab=dac_t0}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=leg0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {leg switch} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 W=2.7 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=leg1}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {W 2.7: adds 1.69 uA for code 2} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 0 {name=l21 lab=legs}
C {devices/lab_pin.sym} -20 240 0 1 {name=l22 lab=dac_t1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=leg1}
C {devices/lab_pin.sym} 20 240 0 0 {name=l24 lab=vss}
T {leg switch} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=M7 W=4.08 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 210 0 0 {name=l25 lab=leg2}
C {devices/lab_pin.sym} 300 240 0 1 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 340 270 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 340 240 0 0 {name=l28 lab=vss}
T {W 4.08: adds 2.55 uA for code 3} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 210 0 0 {name=l29 lab=legs}
C {devices/lab_pin.sym} 620 240 0 1 {name=l30 lab=dac_t2}
C {devices/lab_pin.sym} 660 270 0 0 {name=l31 lab=leg2}
C {devices/lab_pin.sym} 660 240 0 0 {name=l32 lab=vss}
T {leg switch} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M9 W=8.16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 210 0 0 {name=l33 lab=leg3}
C {devices/lab_pin.sym} 940 240 0 1 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 980 270 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l36 lab=vss}
T {W 8.16: adds 5.1 uA, code 4 doubles code 3 across the failing edge} 1000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l37 lab=legs}
C {devices/lab_pin.sym} 1260 240 0 1 {name=l38 lab=dac_t3}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l39 lab=leg3}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l40 lab=vss}
T {leg switch} 1320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M11 W=12.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 0 {name=l41 lab=leg4}
C {devices/lab_pin.sym} -20 480 0 1 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 20 510 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l44 lab=vss}
T {W 12.2: adds 7.6 uA, code 5 near 1.7 times code 4} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 480 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 450 0 0 {name=l45 lab=legs}
C {devices/lab_pin.sym} 300 480 0 1 {name=l46 lab=dac_t4}
C {devices/lab_pin.sym} 340 510 0 0 {name=l47 lab=leg4}
C {devices/lab_pin.sym} 340 480 0 0 {name=l48 lab=vss}
T {leg switch} 360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=M13 W=21.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 450 0 0 {name=l49 lab=leg5}
C {devices/lab_pin.sym} 620 480 0 1 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 660 510 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 660 480 0 0 {name=l52 lab=vss}
T {W 21.2: adds 13.25 uA for code 6, spare} 680 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 450 0 0 {name=l53 lab=legs}
C {devices/lab_pin.sym} 940 480 0 1 {name=l54 lab=dac_t5}
C {devices/lab_pin.sym} 980 510 0 0 {name=l55 lab=leg5}
C {devices/lab_pin.sym} 980 480 0 0 {name=l56 lab=vss}
T {leg switch} 1000 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 480 0 0 {name=M15 W=75.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l57 lab=leg6}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l60 lab=vss}
T {W 75.2: adds 47 uA for code 7, spare. The divider loads compress the current here, most at ss_hot} 1320 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 0 {name=l61 lab=legs}
C {devices/lab_pin.sym} -20 720 0 1 {name=l62 lab=dac_t6}
C {devices/lab_pin.sym} 20 750 0 0 {name=l63 lab=leg6}
C {devices/lab_pin.sym} 20 720 0 0 {name=l64 lab=vss}
T {leg switch} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 720 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 690 0 0 {name=l65 lab=sum}
C {devices/lab_pin.sym} 300 720 0 1 {name=l66 lab=en}
C {devices/lab_pin.sym} 340 750 0 0 {name=l67 lab=legs}
C {devices/lab_pin.sym} 340 720 0 0 {name=l68 lab=vss}
T {standby switch} 360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 720 0 0 {name=M18 W=12 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 750 0 0 {name=l69 lab=sum}
C {devices/lab_pin.sym} 620 720 0 1 {name=l70 lab=sum}
C {devices/lab_pin.sym} 660 690 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 660 720 0 0 {name=l72 lab=vdd}
T {W 12 L 1: 1:1 mirror, headroom at the top code and 1.71 V} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 720 0 0 {name=M19 W=12 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 750 0 0 {name=l73 lab=vbias}
C {devices/lab_pin.sym} 940 720 0 1 {name=l74 lab=sum}
C {devices/lab_pin.sym} 980 690 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 980 720 0 0 {name=l76 lab=vdd}
T {W 12 L 1: sources the code current into the replica} 1000 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 720 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l77 lab=sum}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l78 lab=en}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l80 lab=vdd}
T {holds the mirror off in standby} 1320 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l81 lab=vbias}
C {devices/lab_pin.sym} -20 960 0 1 {name=l82 lab=vbias}
C {devices/lab_pin.sym} 20 990 0 0 {name=l83 lab=rep}
C {devices/lab_pin.sym} 20 960 0 0 {name=l84 lab=vss}
T {W 2: replica of one clock device, the divider has twice} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 930 0 0 {name=l85 lab=rep}
C {devices/lab_pin.sym} 300 960 0 1 {name=l86 lab=vbias}
C {devices/lab_pin.sym} 340 990 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 340 960 0 0 {name=l88 lab=vss}
T {W 2: replica of the tail, the divider has W 4} 360 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 930 0 0 {name=l89 lab=vbias}
C {devices/lab_pin.sym} 620 960 0 1 {name=l90 lab=enb}
C {devices/lab_pin.sym} 660 990 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 660 960 0 0 {name=l92 lab=vss}
T {grounds vbias in standby} 680 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 960 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 990 0 0 {name=l93 lab=enb}
C {devices/lab_pin.sym} 940 960 0 1 {name=l94 lab=en}
C {devices/lab_pin.sym} 980 930 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 980 960 0 0 {name=l96 lab=vdd}
T {enable inverter} 1000 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 1260 960 0 1 {name=l98 lab=en}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l100 lab=vss}
T {enable inverter} 1320 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l101 lab=vbias}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l102 lab=vss}
T {0.5 pF: holds vbias against clock feedthrough, 10 ns settling} 40 1240 0 0 0.2 0.2 {}
