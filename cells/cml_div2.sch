v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ckn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbias}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=ckp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {150 fF: ring CM blocked, under 1 dB loss into the clock gates} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=ckn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=gn}
T {150 fF: as C1} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=gp}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 lab=vbias}
C {devices/lab_pin.sym} 620 0 0 1 {name=l7 lab=vss}
T {21 kOhm: high-pass corner 50 MHz, light load on the ring} 680 40 0 0 0.2 0.2 {}
T {vbias drives the tail and clock gates with no enable switch. A pass gate here held the charge of the ring's turn-on step for tens of ns} 1280 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l8 lab=gn}
C {devices/lab_pin.sym} 960 30 0 0 {name=l9 lab=vbias}
C {devices/lab_pin.sym} 940 0 0 1 {name=l10 lab=vss}
T {21 kOhm: as R5} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 0 {name=l15 lab=vbias}
C {devices/lab_pin.sym} -20 240 0 1 {name=l16 lab=enb}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l18 lab=vss}
T {grounds vbias, the clock and tail gates in standby, with the DAC's own pull-down} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 270 0 0 {name=l19 lab=enb}
C {devices/lab_pin.sym} 300 240 0 1 {name=l20 lab=en}
C {devices/lab_pin.sym} 340 210 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 340 240 0 0 {name=l22 lab=vdd}
T {enable inverter} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 210 0 0 {name=l23 lab=enb}
C {devices/lab_pin.sym} 620 240 0 1 {name=l24 lab=en}
C {devices/lab_pin.sym} 660 270 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 660 240 0 0 {name=l26 lab=vss}
T {enable inverter} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 210 0 0 {name=l27 lab=tailm}
C {devices/lab_pin.sym} 940 240 0 1 {name=l28 lab=vbias}
C {devices/lab_pin.sym} 980 270 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l30 lab=vss}
T {W 4: master tail, twice the replica} 1000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l31 lab=tails}
C {devices/lab_pin.sym} 1260 240 0 1 {name=l32 lab=vbias}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l34 lab=vss}
T {W 4: slave tail, twice the replica} 1320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 0 {name=l35 lab=sensem}
C {devices/lab_pin.sym} -20 480 0 1 {name=l36 lab=gp}
C {devices/lab_pin.sym} 20 510 0 0 {name=l37 lab=tailm}
C {devices/lab_pin.sym} 20 480 0 0 {name=l38 lab=vss}
T {W 2: clock pair, twice the replica} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 480 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 450 0 0 {name=l39 lab=holdm}
C {devices/lab_pin.sym} 300 480 0 1 {name=l40 lab=gn}
C {devices/lab_pin.sym} 340 510 0 0 {name=l41 lab=tailm}
C {devices/lab_pin.sym} 340 480 0 0 {name=l42 lab=vss}
T {W 2: clock pair} 360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 450 0 0 {name=l43 lab=senses}
C {devices/lab_pin.sym} 620 480 0 1 {name=l44 lab=gn}
C {devices/lab_pin.sym} 660 510 0 0 {name=l45 lab=tails}
C {devices/lab_pin.sym} 660 480 0 0 {name=l46 lab=vss}
T {W 2: clock pair} 680 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 450 0 0 {name=l47 lab=holds}
C {devices/lab_pin.sym} 940 480 0 1 {name=l48 lab=gp}
C {devices/lab_pin.sym} 980 510 0 0 {name=l49 lab=tails}
C {devices/lab_pin.sym} 980 480 0 0 {name=l50 lab=vss}
T {W 2: clock pair} 1000 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 480 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l51 lab=qmn}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l52 lab=outn}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l53 lab=sensem}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l54 lab=vss}
T {W 4: sense pair, stronger than the latch pair} 1320 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 0 {name=l55 lab=qm}
C {devices/lab_pin.sym} -20 720 0 1 {name=l56 lab=outp}
C {devices/lab_pin.sym} 20 750 0 0 {name=l57 lab=sensem}
C {devices/lab_pin.sym} 20 720 0 0 {name=l58 lab=vss}
T {W 4: sense pair} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 720 0 0 {name=M13 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 690 0 0 {name=l59 lab=qm}
C {devices/lab_pin.sym} 300 720 0 1 {name=l60 lab=qmn}
C {devices/lab_pin.sym} 340 750 0 0 {name=l61 lab=holdm}
C {devices/lab_pin.sym} 340 720 0 0 {name=l62 lab=vss}
T {W 3: latch pair, area keeps its offset off the 0.6 GHz sensitivity} 360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 720 0 0 {name=M14 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 690 0 0 {name=l63 lab=qmn}
C {devices/lab_pin.sym} 620 720 0 1 {name=l64 lab=qm}
C {devices/lab_pin.sym} 660 750 0 0 {name=l65 lab=holdm}
C {devices/lab_pin.sym} 660 720 0 0 {name=l66 lab=vss}
T {W 3: latch pair} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 720 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 690 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 940 720 0 1 {name=l68 lab=qm}
C {devices/lab_pin.sym} 980 750 0 0 {name=l69 lab=senses}
C {devices/lab_pin.sym} 980 720 0 0 {name=l70 lab=vss}
T {W 4: sense pair} 1000 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 720 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l71 lab=outp}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l72 lab=qmn}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l73 lab=senses}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l74 lab=vss}
T {W 4: sense pair} 1320 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} -20 960 0 1 {name=l76 lab=outn}
C {devices/lab_pin.sym} 20 990 0 0 {name=l77 lab=holds}
C {devices/lab_pin.sym} 20 960 0 0 {name=l78 lab=vss}
T {W 3: latch pair} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 960 0 0 {name=M18 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 930 0 0 {name=l79 lab=outn}
C {devices/lab_pin.sym} 300 960 0 1 {name=l80 lab=outp}
C {devices/lab_pin.sym} 340 990 0 0 {name=l81 lab=holds}
C {devices/lab_pin.sym} 340 960 0 0 {name=l82 lab=vss}
T {W 3: latch pair} 360 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 960 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 930 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 640 990 0 0 {name=l84 lab=qm}
C {devices/lab_pin.sym} 620 960 0 1 {name=l85 lab=vss}
T {7.2 kOhm: 0.35 V swing at the edge code} 680 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 960 0 0 {name=R2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 930 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 960 990 0 0 {name=l87 lab=qmn}
C {devices/lab_pin.sym} 940 960 0 1 {name=l88 lab=vss}
T {7.2 kOhm} 1000 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 960 0 0 {name=R3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l90 lab=outp}
C {devices/lab_pin.sym} 1260 960 0 1 {name=l91 lab=vss}
T {7.2 kOhm} 1320 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l93 lab=outn}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l94 lab=vss}
T {7.2 kOhm} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l96 lab=rst}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l97 lab=rstb}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l98 lab=vdd}
T {reset inverter, wide pull-up so that MR3 lets go of qmn soon after rst falls} 360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l99 lab=rstb}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l100 lab=rst}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l102 lab=vss}
T {reset inverter} 680 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=MR3 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l104 lab=rstb}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l105 lab=qmn}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l106 lab=vdd}
T {W 4: holds qmn high in reset against the master's sense current, so that qm and outp are low at release (W 2 lost the state at the top code at ff_cold). Reset only pulls a high node up, so no conducting device leaves saturation and the clock pair loads the ring nearly as it does dividing. Two fingers halve the drain on qmn} 1000 1240 0 0 0.2 0.2 {}
