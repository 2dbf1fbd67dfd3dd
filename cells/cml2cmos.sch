v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ckr}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 0.84u: local enable inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MENN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W 0.42u: local enable inverter} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MBIAS W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W 2u L 0.5u: ibias near 0.7 V at 20 uA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MPASS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {W 0.42u: bias pass switch, no DC current} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {W 0.42u: turns the tail off in standby} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MTAIL W=10 L=0.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {W 10u nf 5: tail 5x ibias, 100 uA} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MINP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=dn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {W 2u: about 5 fF on each ring node} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MINN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=dp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {W 2u: about 5 fF on each ring node} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RLN W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 800 330 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 780 300 0 0 {name=l35 lab=vss}
T {L 5u: about 0.55 V limited swing at 100 uA} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RLP W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l37 lab=dp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=vss}
T {L 5u: about 0.55 V limited swing at 100 uA} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CCA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l39 lab=dp}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l40 lab=ga}
T {7x7u, about 100 fF: little loss into the inverter gate} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CCB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l41 lab=dn}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l42 lab=gb}
T {7x7u, about 100 fF: little loss into the inverter gate} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RFA W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l43 lab=a1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l44 lab=fa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=vss}
T {L 60u, about 340k: keeps the high-pass far below 0.6 GHz} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RFB W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l46 lab=b1}
C {devices/lab_pin.sym} 400 630 0 0 {name=l47 lab=fb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 lab=vss}
T {L 60u, about 340k: keeps the high-pass far below 0.6 GHz} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MFA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l49 lab=fa}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 820 630 0 0 {name=l51 lab=ga}
C {devices/lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
T {opens the self bias in standby} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MFB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l53 lab=fb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l55 lab=gb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l56 lab=vss}
T {opens the self bias in standby} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MFAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l57 lab=fa}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l58 lab=enb}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l59 lab=ga}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l60 lab=vdd}
T {PMOS half of the gate, conducts near 1.2 V} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MFBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l61 lab=fb}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l63 lab=gb}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l64 lab=vdd}
T {PMOS half of the gate, conducts near 1.2 V} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MGA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l65 lab=ga}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l68 lab=vss}
T {parks ga low in standby, so ckr is low} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MGB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 930 0 0 {name=l69 lab=gb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 420 870 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 900 0 0 {name=l72 lab=vdd}
T {parks gb high in standby, so out is low} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MA1P W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 930 0 0 {name=l73 lab=a1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l74 lab=ga}
C {devices/lab_pin.sym} 820 870 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 900 0 0 {name=l76 lab=vdd}
T {Wp/Wn 3: threshold near vdd/2 for a 50% duty} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MA1N W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l77 lab=a1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l78 lab=ga}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l80 lab=vss}
T {Wp/Wn 3: threshold near vdd/2 for a 50% duty} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MB1P W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l81 lab=b1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l82 lab=gb}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l84 lab=vdd}
T {Wp/Wn 3: threshold near vdd/2 for a 50% duty} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MB1N W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l85 lab=b1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l86 lab=gb}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l88 lab=vss}
T {Wp/Wn 3: threshold near vdd/2 for a 50% duty} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MXAP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l89 lab=b1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=a1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=vdd}
T {weak: pulls b1 opposite a1} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MXAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l93 lab=b1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l94 lab=a1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l96 lab=vss}
T {weak: pulls b1 opposite a1} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MXBP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l97 lab=a1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l98 lab=b1}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l100 lab=vdd}
T {weak: pulls a1 opposite b1} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MXBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l101 lab=a1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l102 lab=b1}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l104 lab=vss}
T {weak: pulls a1 opposite b1} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MA2P W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l105 lab=ckr}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l106 lab=a1}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l108 lab=vdd}
T {drives three flop clocks in tspc_div} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MA2N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l109 lab=ckr}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l110 lab=a1}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l112 lab=vss}
T {drives three flop clocks in tspc_div} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MB2P W=3.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l113 lab=b2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l114 lab=b1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l116 lab=vdd}
T {W sets the out duty cycle, tuned over corners} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MB2N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l117 lab=b2}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l118 lab=b1}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l120 lab=vss}
T {W sets the out duty cycle, tuned over corners} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MB3P W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l121 lab=out}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l122 lab=b2}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l124 lab=vdd}
T {100 fF at 1.2 GHz, 4u fingers (some bins fail at ff_cold)} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MB3N W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l125 lab=out}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l126 lab=b2}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l128 lab=vss}
T {100 fF at 1.2 GHz, 4u fingers (some bins fail at ff_cold)} 1240 1540 0 0 0.2 0.2 {}
