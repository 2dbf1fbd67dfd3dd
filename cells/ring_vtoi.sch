v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB W=6 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ends bias_gen's 20 uA near 0.77 V at tt} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RD0 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=d0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RD1 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=d0}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=d1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RD2 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=d1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=d2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RD3 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l14 lab=d2}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l15 lab=d3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RD4 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=d3}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l18 lab=vr}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RD5 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l20 lab=vr}
C {devices/lab_pin.sym} 0 330 0 0 {name=l21 lab=d5}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RD6 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l23 lab=d5}
C {devices/lab_pin.sym} 400 330 0 0 {name=l24 lab=d6}
C {devices/lab_pin.sym} 380 300 0 0 {name=l25 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RD7 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l26 lab=d6}
C {devices/lab_pin.sym} 800 330 0 0 {name=l27 lab=d7}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RD8 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l29 lab=d7}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l30 lab=d8}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 1140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RD9 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l32 lab=d8}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l33 lab=d9}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RD10 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l35 lab=d9}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l36 lab=dbot}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l37 lab=vss}
T {offset divider, vr at 0.50 vdd, short units so vr settles in a few ns} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l38 lab=dbot}
C {devices/lab_pin.sym} -20 600 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 20 630 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l41 lab=vss}
T {cuts the divider in standby} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MR W=40 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l42 lab=sum}
C {devices/lab_pin.sym} 380 600 0 0 {name=l43 lab=vr}
C {devices/lab_pin.sym} 420 630 0 0 {name=l44 lab=sr}
C {devices/lab_pin.sym} 420 600 0 0 {name=l45 lab=vss}
T {32 uA offset current, rises with temperature to cancel the ring's slowdown} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RR W=0.35 L=9.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l46 lab=sr}
C {devices/lab_pin.sym} 800 630 0 0 {name=l47 lab=gs}
C {devices/lab_pin.sym} 780 600 0 0 {name=l48 lab=vss}
T {sets the offset current. vr and RR are both low so that the current rises faster with temperature, which recentres the drift that the wider replica PMOS moved} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MV W=10 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l49 lab=sum}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l50 lab=vctrl}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l51 lab=sv}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l52 lab=vss}
T {control transconductor, 2 to 10 uA at tt, gate only on vctrl} 1140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RV W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l53 lab=sv}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l54 lab=gs}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l55 lab=vss}
T {sets 1.25:1 in tail current over 0.4 to 1.3 V} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MG W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l56 lab=gs}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l59 lab=vss}
T {standby switch of both transconductors} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP1 W=20 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l61 lab=g}
C {devices/lab_pin.sym} 20 930 0 0 {name=l62 lab=sum}
C {devices/lab_pin.sym} 20 900 0 0 {name=l63 lab=vdd}
T {input of the tail mirror, gate through a follower} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP2 W=20 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l65 lab=g}
C {devices/lab_pin.sym} 420 930 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 420 900 0 0 {name=l67 lab=vdd}
T {matches MP1} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MF W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l69 lab=sum}
C {devices/lab_pin.sym} 820 930 0 0 {name=l70 lab=g}
C {devices/lab_pin.sym} 820 900 0 0 {name=l71 lab=vss}
T {follower lifts the sum node one Vgs above the mirror gate, headroom for MV at 1.3 V} 740 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MFB W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l72 lab=g}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l73 lab=ibias}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l74 lab=fs}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l75 lab=vss}
T {follower bias, half of ibias} 1140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MFS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l76 lab=fs}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l77 lab=en}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l79 lab=vss}
T {cuts the follower bias in standby} 1540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MND W=3 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l83 lab=vss}
T {tail reference diode} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l85 lab=en}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l86 lab=g}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l87 lab=vdd}
T {turns the mirror off in standby} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPI W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l89 lab=en}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l90 lab=enb}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l91 lab=vdd}
T {enable inverter} 340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l92 lab=enb}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l93 lab=en}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l95 lab=vss}
T {enable inverter} 740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l99 lab=vss}
T {holds vbn low in standby} 1140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CG model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l100 lab=g}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l101 lab=enb}
T {drops the mirror gate from vdd near its working level as enb falls} 1540 1260 0 0 0.2 0.2 {}
