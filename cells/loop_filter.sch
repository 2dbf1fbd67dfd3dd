v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vpreset}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=preset}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=gear}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPGEARB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=gearb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gear}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 0.84: logic inverter} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNGEARB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=gearb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=gear}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {W 0.42: logic inverter} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPGEARON W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=gearon}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=gearb}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {W 1.68: drives the gear switch gate} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNGEARON W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=gearon}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=gearb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {W 0.84: drives the gear switch gate} 900 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPPRESETB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=presetb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=preset}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {W 0.84: logic inverter} 1220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNPRESETB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=presetb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=preset}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {W 0.42: logic inverter} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RKEEP W=2.85 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=c1_bottom}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=rmid}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=vss}
T {about 720 Ohm, with the gear switch 0.8 kOhm in tracking: less damping, so the pull-in at N = 16 is faster with no wider top bandwidth} 30 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 300 0 0 {name=RSHORT W=1 L=48.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l28 lab=rmid}
C {devices/lab_pin.sym} 320 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 300 300 0 0 {name=l30 lab=vss}
T {16.0 kOhm, shorted in the tracking gear} 350 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MNGEAR W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 270 0 0 {name=l31 lab=rmid}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=gearon}
C {devices/lab_pin.sym} 660 330 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 660 300 0 0 {name=l34 lab=vss}
T {W 10: about 50 Ohm at every corner, because its source sits at vss and its gate at vdd} 580 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MNBOTTOM W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 270 0 0 {name=l35 lab=c1_bottom}
C {devices/lab_pin.sym} 940 300 0 0 {name=l36 lab=preset}
C {devices/lab_pin.sym} 980 330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l38 lab=vss}
T {W 10: grounds C1 past R in preset, about 50 Ohm against 2 to 2.7 kOhm of vpreset source} 900 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=MNPRESET W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l39 lab=vctrl}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l40 lab=preset}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l41 lab=vpreset}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l42 lab=vss}
T {W 20: about 0.2 kOhm on with the PMOS half. L 0.5 keeps standby leakage low} 1220 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPPRESET W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=vpreset}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l44 lab=presetb}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l45 lab=vctrl}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l46 lab=vdd}
T {W 40: PMOS half of the preset switch, on near the top of the control range} 1540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1_0 model=cap_mim_m3_1 W=49.6 L=49.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l47 lab=vctrl}
C {devices/lab_pin.sym} 0 630 0 0 {name=l48 lab=c1_bottom}
T {C1 = 7 x 4.95 pF: with beta near 0.45 about 35 pF keeps the pull-in at ss_hot within 40 cycles and the tracking bandwidth at ff, 1.71 V and 125 C under 2 MHz} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 600 0 0 {name=C1_1 model=cap_mim_m3_1 W=49.6 L=49.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l49 lab=vctrl}
C {devices/lab_pin.sym} 320 630 0 0 {name=l50 lab=c1_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=C1_2 model=cap_mim_m3_1 W=49.6 L=49.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 0 {name=l51 lab=vctrl}
C {devices/lab_pin.sym} 640 630 0 0 {name=l52 lab=c1_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=C1_3 model=cap_mim_m3_1 W=49.6 L=49.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l53 lab=vctrl}
C {devices/lab_pin.sym} 960 630 0 0 {name=l54 lab=c1_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 600 0 0 {name=C1_4 model=cap_mim_m3_1 W=49.6 L=49.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l55 lab=vctrl}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l56 lab=c1_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=C1_5 model=cap_mim_m3_1 W=49.6 L=49.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 810 0 0 {name=l57 lab=vctrl}
C {devices/lab_pin.sym} 0 870 0 0 {name=l58 lab=c1_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 840 0 0 {name=C1_6 model=cap_mim_m3_1 W=49.6 L=49.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 0 {name=l59 lab=vctrl}
C {devices/lab_pin.sym} 320 870 0 0 {name=l60 lab=c1_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C2 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l67 lab=vctrl}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l68 lab=vss}
T {C2 = 3 pF} 1630 640 0 0 0.2 0.2 {}
