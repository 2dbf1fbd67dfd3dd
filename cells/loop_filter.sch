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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=norpullup}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gear}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {NOR of gear and preset} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNGEARB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=gearb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=gear}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPPRESETB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 lab=presetb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=preset}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {logic inverter} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNPRESETB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=presetb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=preset}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RKEEP W=2.85 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l18 lab=rmid}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vss}
T {about 590 Ohm, with the gear switch 0.8 kOhm in tracking} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RSHORT W=1 L=49.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l20 lab=rmid}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l21 lab=rcap}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
T {16.4 kOhm, shorted in the tracking gear} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C1_0 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l23 lab=rcap}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l24 lab=vss}
T {C1 = 10 x 4.7 pF} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=C1_1 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=rcap}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=C1_2 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l27 lab=rcap}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 0 0 0 {name=C1_3 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l29 lab=rcap}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C1_4 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l31 lab=rcap}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C1_5 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l33 lab=rcap}
C {devices/lab_pin.sym} 0 250 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 220 0 0 {name=C1_6 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 0 {name=l35 lab=rcap}
C {devices/lab_pin.sym} 260 250 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 220 0 0 {name=C1_7 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 0 {name=l37 lab=rcap}
C {devices/lab_pin.sym} 520 250 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 220 0 0 {name=C1_8 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 190 0 0 {name=l39 lab=rcap}
C {devices/lab_pin.sym} 780 250 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 220 0 0 {name=C1_9 model=cap_mim_m3_1 W=48.3 L=48.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l41 lab=rcap}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 220 0 0 {name=C2 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l43 lab=vctrl}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l44 lab=vss}
T {C2 = 3 pF} 1330 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MNGEAR W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l45 lab=rmid}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l46 lab=gearon}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l47 lab=rcap}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l48 lab=vss}
T {about 220 Ohm with the PMOS half at 0.85 V. Closed in preset too, so C1 charges without R} 1590 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=MPGEAR W=40 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l49 lab=rcap}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l50 lab=gearb}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l51 lab=rmid}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=MNPRESET W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l53 lab=vctrl}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l54 lab=preset}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l55 lab=vpreset}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l56 lab=vss}
T {small: C2 presets through R from C1, and a wide switch kicks vctrl by 5 mV at release. L 0.5u keeps standby leakage low} 2110 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 220 0 0 {name=MPPRESET W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 250 0 0 {name=l57 lab=vpreset}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l58 lab=presetb}
C {devices/lab_pin.sym} 2360 190 0 0 {name=l59 lab=vctrl}
C {devices/lab_pin.sym} 2360 220 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 220 0 0 {name=MPGEARB2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 190 0 0 {name=l61 lab=norpullup}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l62 lab=preset}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l63 lab=gearb}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNGEARB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l65 lab=gearb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=preset}
C {devices/lab_pin.sym} 20 470 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MPGEARON W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 470 0 0 {name=l69 lab=gearon}
C {devices/lab_pin.sym} 240 440 0 0 {name=l70 lab=gearb}
C {devices/lab_pin.sym} 280 410 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l72 lab=vdd}
T {logic inverter} 290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MNGEARON W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 410 0 0 {name=l73 lab=gearon}
C {devices/lab_pin.sym} 500 440 0 0 {name=l74 lab=gearb}
C {devices/lab_pin.sym} 540 470 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 540 440 0 0 {name=l76 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2080 1620 0 0 {name=MNPRESETC W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 1590 0 0 {name=l900 lab=rcap}
C {devices/lab_pin.sym} 2060 1620 0 0 {name=l901 lab=preset}
C {devices/lab_pin.sym} 2100 1650 0 0 {name=l902 lab=vpreset}
C {devices/lab_pin.sym} 2100 1620 0 0 {name=l903 lab=vss}
T {presets C1 directly, skipping RKEEP and the gear switch: about 0.2 kOhm on, against 2 to 2.7 kOhm of vpreset source} 2110 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1620 0 0 {name=MPPRESETC W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 1650 0 0 {name=l910 lab=vpreset}
C {devices/lab_pin.sym} 2320 1620 0 0 {name=l911 lab=presetb}
C {devices/lab_pin.sym} 2360 1590 0 0 {name=l912 lab=rcap}
C {devices/lab_pin.sym} 2360 1620 0 0 {name=l913 lab=vdd}