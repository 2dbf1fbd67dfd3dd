v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=band_t0}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=band_t1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=band_t2}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=band_t3}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=band_t4}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=band_t5}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=band_t6}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=inj}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=12 L=0.3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 12u L 0.3u: gm/Id near 14 at 167 uA, twice minimum L for flicker} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2 W=12 L=0.3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {matches MN1} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1 W=14 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {W 14u: trims the poly load, vbp 0.35 to 0.8 V over corners} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 W=14 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {matches MP1} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R1 W=0.69 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=vss}
T {5.5k poly keeps the load near linear, above the largest load resistance so MP1 always trims} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R2 W=0.69 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vss}
T {matches R1} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT W=24 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
T {W 24u: 8x the vbn diode, 334 uA at the preset} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MC1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 lab=outn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=ccs}
C {devices/lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
T {W 2u: cross-coupled pair lifts the gain so the stage switches fully} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MC2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l31 lab=outn}
C {devices/lab_pin.sym} 780 300 0 0 {name=l32 lab=outp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 lab=ccs}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
T {matches MC1} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MCT W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l35 lab=ccs}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l38 lab=vss}
T {W 4u: latch tail, 52 uA at the preset} 1140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MJ W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 lab=inj}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 lab=injs}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l42 lab=vss}
T {W 1.4u: switches the injection current onto outn. It limits the two-leg current of bands 4 up, where W 2u gave beta 0.53 at 0.6 GHz with the tapered pulse driver; W 1.2u left 0.039 cycles of advance at ff_cold, 125 C and 0.6 GHz} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=Cp0 model=cap_mim_m3_1 W=2.66 L=2.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l44 lab=xp0}
T {2.66u square: leg 0, 14.2 fF. Legs 0 to 2 sit 6% under a 1.2x grid and legs 3 and 4 6% over it, which with the plate ties puts 1.2 and 0.6 GHz inside a band at every corner and temperature end} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSp0 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 lab=xp0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=band_t0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
T {W 1u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Cn0 model=cap_mim_m3_1 W=2.66 L=2.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 400 630 0 0 {name=l50 lab=xn0}
T {matches Cp0} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MSn0 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l51 lab=xn0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l52 lab=band_t0}
C {devices/lab_pin.sym} 820 630 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l54 lab=vss}
T {W 1u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Cp1 model=cap_mim_m3_1 W=2.91 L=2.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l56 lab=xp1}
T {2.91u square: leg 1, 16.9 fF} 1140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MSp1 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l57 lab=xp1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l58 lab=band_t1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l60 lab=vss}
T {W 1u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=Cn1 model=cap_mim_m3_1 W=2.91 L=2.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l62 lab=xn1}
T {matches Cp1} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSn1 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l63 lab=xn1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l64 lab=band_t1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l66 lab=vss}
T {W 1u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=Cp2 model=cap_mim_m3_1 W=3.19 L=3.19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 400 930 0 0 {name=l68 lab=xp2}
T {3.19u square: leg 2, 20.4 fF} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MSp2 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 0 {name=l69 lab=xp2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l70 lab=band_t2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l72 lab=vss}
T {W 1.5u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 740 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=Cn2 model=cap_mim_m3_1 W=3.19 L=3.19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l74 lab=xn2}
T {matches Cp2} 1140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MSn2 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l75 lab=xn2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l76 lab=band_t2}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l78 lab=vss}
T {W 1.5u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 1540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=Cp3 model=cap_mim_m3_1 W=3.71 L=3.71 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l79 lab=outp}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l80 lab=xp3}
T {3.71u square: leg 3, 27.5 fF} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSp3 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l81 lab=xp3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=band_t3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
T {W 1.5u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=Cn3 model=cap_mim_m3_1 W=3.71 L=3.71 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l86 lab=xn3}
T {matches Cp3} 340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSn3 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l87 lab=xn3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l88 lab=band_t3}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l90 lab=vss}
T {W 1.5u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=Cp4 model=cap_mim_m3_1 W=4.06 L=4.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l91 lab=outp}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l92 lab=xp4}
T {4.06u square: leg 4, 33.0 fF} 1140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MSp4 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l93 lab=xp4}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l94 lab=band_t4}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l96 lab=vss}
T {W 2u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 1540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=Cn4 model=cap_mim_m3_1 W=4.06 L=4.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l97 lab=outn}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l98 lab=xn4}
T {matches Cp4} 1940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSn4 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l99 lab=xn4}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l100 lab=band_t4}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l102 lab=vss}
T {W 2u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=Cp5 model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l103 lab=outp}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l104 lab=xp5}
T {4.32u square: leg 5, 37.3 fF} 340 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MSp5 W=2.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l105 lab=xp5}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l106 lab=band_t5}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l108 lab=vss}
T {W 2.5u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 740 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=Cn5 model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l109 lab=outn}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l110 lab=xn5}
T {matches Cp5} 1140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MSn5 W=2.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l111 lab=xn5}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l112 lab=band_t5}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l114 lab=vss}
T {W 2.5u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 1540 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=Cp6 model=cap_mim_m3_1 W=4.73 L=4.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l115 lab=outp}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l116 lab=xp6}
T {4.73u square: leg 6, 44.8 fF} 1940 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MSp6 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l117 lab=xp6}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l118 lab=band_t6}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l120 lab=vss}
T {W 3u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} -60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=Cn6 model=cap_mim_m3_1 W=4.73 L=4.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l121 lab=outn}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l122 lab=xn6}
T {matches Cp6} 340 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MSn6 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l123 lab=xn6}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l124 lab=band_t6}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l126 lab=vss}
T {W 3u: on-resistance time constant under 10 ps, two fingers on one drain at the plate} 740 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MJI W=6.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l127 lab=injs}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l128 lab=vbn}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l130 lab=vss}
T {W 6u: about a quarter of the tail current, so one pulse moves the phase by a set share of a period at any control voltage. W 4.9u left 0.035 cycles of advance at ss_hot, -40 C and 1.2 GHz} 2340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MJB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l131 lab=injs}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l132 lab=band_t3}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l133 lab=injl}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l134 lab=vss}
T {W 2u: adds the second leg from band 4 up} 2340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MJL W=2.6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l135 lab=injl}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l136 lab=vbn}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l138 lab=vss}
T {W 2.6u: raises the current 1.43 times from band 4 up, where the band capacitors halve the frequency; W 1.7u left 0.039 cycles of advance at ff_cold and 0.6 GHz} 2340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MHp0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l139 lab=outp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l140 lab=band_t0}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l141 lab=xp0}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l142 lab=vdd}
T {W 0.42 L 0.15: on while the band switch is off, ties the plate to its top plate for a DC level with almost no signal across the tie. A tie to a rail would load the ring like a half-on leg. Smallest device, because its junction sits on the ring node in every band} 2740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MHn0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l143 lab=outn}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l144 lab=band_t0}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l145 lab=xn0}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l146 lab=vdd}
T {as MHp0} 3140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MHp1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l147 lab=outp}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l148 lab=band_t1}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l149 lab=xp1}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l150 lab=vdd}
T {as MHp0} 2740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=MHn1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l151 lab=outn}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l152 lab=band_t1}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l153 lab=xn1}
C {devices/lab_pin.sym} 3220 300 0 0 {name=l154 lab=vdd}
T {as MHp0} 3140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MHp2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l155 lab=outp}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l156 lab=band_t2}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l157 lab=xp2}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l158 lab=vdd}
T {as MHp0} 2740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MHn2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l159 lab=outn}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l160 lab=band_t2}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l161 lab=xn2}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l162 lab=vdd}
T {as MHp0} 3140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MHp3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l163 lab=outp}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l164 lab=band_t3}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l165 lab=xp3}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l166 lab=vdd}
T {as MHp0} 2740 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=MHn3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 870 0 0 {name=l167 lab=outn}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l168 lab=band_t3}
C {devices/lab_pin.sym} 3220 930 0 0 {name=l169 lab=xn3}
C {devices/lab_pin.sym} 3220 900 0 0 {name=l170 lab=vdd}
T {as MHp0} 3140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MHp4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l171 lab=outp}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l172 lab=band_t4}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l173 lab=xp4}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l174 lab=vdd}
T {as MHp0} 2740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=MHn4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1170 0 0 {name=l175 lab=outn}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l176 lab=band_t4}
C {devices/lab_pin.sym} 3220 1230 0 0 {name=l177 lab=xn4}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l178 lab=vdd}
T {as MHp0} 3140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=MHp5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l179 lab=outp}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l180 lab=band_t5}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l181 lab=xp5}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l182 lab=vdd}
T {as MHp0} 2740 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1500 0 0 {name=MHn5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1470 0 0 {name=l183 lab=outn}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l184 lab=band_t5}
C {devices/lab_pin.sym} 3220 1530 0 0 {name=l185 lab=xn5}
C {devices/lab_pin.sym} 3220 1500 0 0 {name=l186 lab=vdd}
T {as MHp0} 3140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=MHp6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1770 0 0 {name=l187 lab=outp}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l188 lab=band_t6}
C {devices/lab_pin.sym} 2820 1830 0 0 {name=l189 lab=xp6}
C {devices/lab_pin.sym} 2820 1800 0 0 {name=l190 lab=vdd}
T {as MHp0} 2740 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1800 0 0 {name=MHn6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1770 0 0 {name=l191 lab=outn}
C {devices/lab_pin.sym} 3180 1800 0 0 {name=l192 lab=band_t6}
C {devices/lab_pin.sym} 3220 1830 0 0 {name=l193 lab=xn6}
C {devices/lab_pin.sym} 3220 1800 0 0 {name=l194 lab=vdd}
T {as MHp0} 3140 1860 0 0 0.2 0.2 {}
