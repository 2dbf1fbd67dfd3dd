v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=3 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vrep}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=rtail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {quarter of one stage side, fully steered} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT W=7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=rtail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {quarter of the stage tail and latch tail together} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1 W=3.8 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vrep}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {W 3.8u, 9% over a quarter of the stage load. The loop then sets the ring PMOS weaker as it carries more of the load current, which holds up the swing at high tail current and at ss} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RL0 W=0.69 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=r0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=vss}
T {four stage loads in series} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RL1 W=0.69 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l16 lab=r0}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l17 lab=r1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vss}
T {four stage loads in series} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RL2 W=0.69 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l19 lab=r1}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l20 lab=r2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=vss}
T {four stage loads in series} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RL3 W=0.69 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l22 lab=r2}
C {devices/lab_pin.sym} 0 330 0 0 {name=l23 lab=vrep}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=vss}
T {four stage loads in series} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RD0 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 400 330 0 0 {name=l26 lab=d0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l27 lab=vss}
T {swing reference, drop of 0.512 vdd} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RD1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l28 lab=d0}
C {devices/lab_pin.sym} 800 330 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=vss}
T {swing reference divider} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RD2 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l32 lab=d2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l33 lab=vss}
T {swing reference divider} 1140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RD3 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l34 lab=d2}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l35 lab=d3}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l36 lab=vss}
T {swing reference divider} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RD4 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l37 lab=d3}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l38 lab=d4}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l39 lab=vss}
T {swing reference divider} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RD5 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l40 lab=d4}
C {devices/lab_pin.sym} 0 630 0 0 {name=l41 lab=d5}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=vss}
T {swing reference divider} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RD6 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l43 lab=d5}
C {devices/lab_pin.sym} 400 630 0 0 {name=l44 lab=d6}
C {devices/lab_pin.sym} 380 600 0 0 {name=l45 lab=vss}
T {swing reference divider} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RD7 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l46 lab=d6}
C {devices/lab_pin.sym} 800 630 0 0 {name=l47 lab=d7}
C {devices/lab_pin.sym} 780 600 0 0 {name=l48 lab=vss}
T {swing reference divider} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RD8 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l49 lab=d7}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l50 lab=vref}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l51 lab=vss}
T {swing reference divider} 1140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RD9 W=0.35 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l52 lab=vref}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l53 lab=d9}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l54 lab=vss}
T {swing reference divider} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RD10 W=0.35 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l55 lab=d9}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l56 lab=d10}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l57 lab=vss}
T {swing reference divider} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RD11 W=0.35 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l58 lab=d10}
C {devices/lab_pin.sym} 0 930 0 0 {name=l59 lab=d11}
C {devices/lab_pin.sym} -20 900 0 0 {name=l60 lab=vss}
T {swing reference divider} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RD12 W=0.35 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l61 lab=d11}
C {devices/lab_pin.sym} 400 930 0 0 {name=l62 lab=d12}
C {devices/lab_pin.sym} 380 900 0 0 {name=l63 lab=vss}
T {swing reference divider} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RD13 W=0.35 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l64 lab=d12}
C {devices/lab_pin.sym} 800 930 0 0 {name=l65 lab=d13}
C {devices/lab_pin.sym} 780 900 0 0 {name=l66 lab=vss}
T {swing reference divider} 740 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RD14 W=0.35 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l67 lab=d13}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l68 lab=d14}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l69 lab=vss}
T {swing reference divider} 1140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RD15 W=0.35 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l70 lab=d14}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l71 lab=d15}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l72 lab=vss}
T {swing reference divider} 1540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=RD16 W=0.35 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l73 lab=d15}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l74 lab=dbot}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l75 lab=vss}
T {swing reference divider} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l76 lab=dbot}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l77 lab=en}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l79 lab=vss}
T {cuts the divider in standby} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MA1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l80 lab=ax}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l81 lab=vrep}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l82 lab=at}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l83 lab=vss}
T {error pair, input near 0.9 V} 340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MA2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l84 lab=vbp}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l85 lab=vref}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l86 lab=at}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l87 lab=vss}
T {matches MA1} 740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MA3 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l89 lab=ax}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l90 lab=ax}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l91 lab=vdd}
T {mirror load} 1140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MA4 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l93 lab=ax}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l94 lab=vbp}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l95 lab=vdd}
T {matches MA3} 1540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MA5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l96 lab=at}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l97 lab=vbn}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l99 lab=vss}
T {amplifier tail from vbn, sized to slew vbp in a few ns} 1940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l101 lab=vbp}
T {part of the swing loop's dominant pole, held to vdd} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l103 lab=en}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l105 lab=vdd}
T {turns the loads off in standby} 340 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CX model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l107 lab=cb}
T {rest of the pole, its foot on cb, so vbp drops near its working level as en rises} 740 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPX W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l110 lab=cb}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l111 lab=vdd}
T {lifts the foot of CX in standby} 1140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MNX W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l112 lab=cb}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l113 lab=en}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l115 lab=vss}
T {grounds the foot of CX when enabled} 1540 1560 0 0 0.2 0.2 {}
