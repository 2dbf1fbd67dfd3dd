v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=gear}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vctrl}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPENB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {logic inverter} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNENB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPGEARB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 lab=gearb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=gear}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {logic inverter} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNGEARB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=gearb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=gear}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MBIASC W=15 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=ncasc}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=nbiasdrain}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {cascode keeps the reference Vds equal to the outputs} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MBIAS W=15.0 L=1.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=nbiasdrain}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {20 uA at about 0.7 V gate} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=MPNCASC W=7.5 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l37 lab=ncasc}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l40 lab=vdd}
T {10 uA into the NMOS cascode diode} 2370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MNCASC W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l41 lab=ncasc}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l42 lab=ncasc}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l44 lab=vss}
T {narrow diode: sources sit 0.2 V above vss} 2630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNPCASC W=7.5 L=1.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l45 lab=pcasc}
C {devices/lab_pin.sym} -20 220 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 20 250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l48 lab=vss}
T {10 uA into the PMOS cascode diode} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MPCASC W=3.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 250 0 0 {name=l49 lab=pcasc}
C {devices/lab_pin.sym} 240 220 0 0 {name=l50 lab=pcasc}
C {devices/lab_pin.sym} 280 190 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 280 220 0 0 {name=l52 lab=vdd}
T {narrow diode: sources sit 0.2 V below vdd} 290 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MFEEDC W=15 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 190 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 500 220 0 0 {name=l54 lab=ncasc}
C {devices/lab_pin.sym} 540 250 0 0 {name=l55 lab=feeddrain}
C {devices/lab_pin.sym} 540 220 0 0 {name=l56 lab=vss}
T {cascode like the down sources} 550 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MFEED W=15.0 L=1.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 190 0 0 {name=l57 lab=feeddrain}
C {devices/lab_pin.sym} 760 220 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 800 250 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 800 220 0 0 {name=l60 lab=vss}
T {20 uA into the PMOS reference} 810 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MPDIODEC W=30.0 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l61 lab=pbias}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l62 lab=pcasc}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l63 lab=pdiodedrain}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l64 lab=vdd}
T {cascode like the up sources} 1070 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MPDIODE W=15.0 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l65 lab=pdiodedrain}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l66 lab=pbias}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l68 lab=vdd}
T {PMOS reference, 20 uA} 1330 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=MNGEARN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l73 lab=ibias}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l74 lab=gear}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l75 lab=nbias_high}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l76 lab=vss}
T {gear gate, DC only} 1850 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 220 0 0 {name=MPGEARN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l77 lab=nbias_high}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l78 lab=gearb}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l79 lab=ibias}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 220 0 0 {name=MNHIGHOFF W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 190 0 0 {name=l81 lab=nbias_high}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l82 lab=gearb}
C {devices/lab_pin.sym} 2360 250 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2360 220 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 220 0 0 {name=MNGEARP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 190 0 0 {name=l85 lab=pbias}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l86 lab=gear}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l87 lab=pbias_high}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l88 lab=vss}
T {gear gate, DC only} 2630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPGEARP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l89 lab=pbias_high}
C {devices/lab_pin.sym} -20 440 0 0 {name=l90 lab=gearb}
C {devices/lab_pin.sym} 20 410 0 0 {name=l91 lab=pbias}
C {devices/lab_pin.sym} 20 440 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MPHIGHOFF W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 470 0 0 {name=l93 lab=pbias_high}
C {devices/lab_pin.sym} 240 440 0 0 {name=l94 lab=gear}
C {devices/lab_pin.sym} 280 410 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=MUPLOW W=7.5 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 470 0 0 {name=l97 lab=uplowdrain}
C {devices/lab_pin.sym} 500 440 0 0 {name=l98 lab=pbias}
C {devices/lab_pin.sym} 540 410 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 540 440 0 0 {name=l100 lab=vdd}
T {10 uA, half the reference} 550 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MUPLOWC W=15.0 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 470 0 0 {name=l101 lab=nup}
C {devices/lab_pin.sym} 760 440 0 0 {name=l102 lab=pcasc}
C {devices/lab_pin.sym} 800 410 0 0 {name=l103 lab=uplowdrain}
C {devices/lab_pin.sym} 800 440 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MUPHIGH W=307.5 L=0.5 nf=82 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l105 lab=uphighdrain}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l106 lab=pbias_high}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l108 lab=vdd}
T {410 uA, 20.5x the reference} 1070 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=MUPHIGHC W=615 L=0.5 nf=82 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l109 lab=nup}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l110 lab=pcasc}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l111 lab=uphighdrain}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MDNLOW W=7.5 L=1.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l113 lab=dnlowdrain}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l114 lab=ibias}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l116 lab=vss}
T {10 uA, half the reference} 1590 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=MDNLOWC W=7.5 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 410 0 0 {name=l117 lab=ndn}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l118 lab=ncasc}
C {devices/lab_pin.sym} 1840 470 0 0 {name=l119 lab=dnlowdrain}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=MDNHIGH W=307.5 L=1.5 nf=82 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l121 lab=dnhighdrain}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l122 lab=nbias_high}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2100 440 0 0 {name=l124 lab=vss}
T {410 uA, 20.5x the reference} 2110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 440 0 0 {name=MDNHIGHC W=307.5 L=0.5 nf=82 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 410 0 0 {name=l125 lab=ndn}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l126 lab=ncasc}
C {devices/lab_pin.sym} 2360 470 0 0 {name=l127 lab=dnhighdrain}
C {devices/lab_pin.sym} 2360 440 0 0 {name=l128 lab=vss}
T {narrow: less charge on ndn at each steering step} 2370 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 440 0 0 {name=MSWUP W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l129 lab=upout}
C {devices/lab_pin.sym} 2580 440 0 0 {name=l130 lab=upb}
C {devices/lab_pin.sym} 2620 410 0 0 {name=l131 lab=nup}
C {devices/lab_pin.sym} 2620 440 0 0 {name=l132 lab=vdd}
T {steers up current to vctrl} 2630 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MENUP W=72 L=0.15 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 0 {name=l133 lab=vctrl}
C {devices/lab_pin.sym} -20 660 0 0 {name=l134 lab=enb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l135 lab=upout}
C {devices/lab_pin.sym} 20 660 0 0 {name=l136 lab=vdd}
T {opens the output in standby, a held up switch would leak} 30 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=MSWUPD W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 690 0 0 {name=l137 lab=updummy}
C {devices/lab_pin.sym} 240 660 0 0 {name=l138 lab=up}
C {devices/lab_pin.sym} 280 630 0 0 {name=l139 lab=nup}
C {devices/lab_pin.sym} 280 660 0 0 {name=l140 lab=vdd}
T {same size as MSWUP} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MSWDN W=24 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 630 0 0 {name=l141 lab=dnout}
C {devices/lab_pin.sym} 500 660 0 0 {name=l142 lab=dn}
C {devices/lab_pin.sym} 540 690 0 0 {name=l143 lab=ndn}
C {devices/lab_pin.sym} 540 660 0 0 {name=l144 lab=vss}
T {steers down current to vctrl} 550 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MENDN W=72 L=0.15 nf=18 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 630 0 0 {name=l145 lab=vctrl}
C {devices/lab_pin.sym} 760 660 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 800 690 0 0 {name=l147 lab=dnout}
C {devices/lab_pin.sym} 800 660 0 0 {name=l148 lab=vss}
T {opens the output in standby: the source junctions leak 9 nA at 125 C} 810 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MSWDND W=24 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l149 lab=dndummy}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l150 lab=dnb}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l151 lab=ndn}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l152 lab=vss}
T {same size as MSWDN} 1070 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MTAIL W=90 L=1.5 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l153 lab=tail}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l154 lab=ibias}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l156 lab=vss}
T {120 uA tail: vdummy recovers within a cycle after a 1 ns one-sided pulse} 1330 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 660 0 0 {name=MINP W=80 L=1 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l157 lab=nload}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l158 lab=vctrl_slow}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l159 lab=tail}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l160 lab=vss}
T {wide LVT pair keeps gain at 0.4 V input, where the tail starves} 1590 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 660 0 0 {name=MINN W=80 L=1 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l161 lab=vdummy}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l162 lab=vdummy}
C {devices/lab_pin.sym} 1840 690 0 0 {name=l163 lab=tail}
C {devices/lab_pin.sym} 1840 660 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 660 0 0 {name=MLOADD W=100 L=2 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l165 lab=nload}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l166 lab=ngate}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2100 660 0 0 {name=l168 lab=vdd}
T {L 2u: the load Vds differ by up to 0.9 V} 2110 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 660 0 0 {name=MLOADO W=100 L=2 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 690 0 0 {name=l169 lab=vdummy}
C {devices/lab_pin.sym} 2320 660 0 0 {name=l170 lab=ngate}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2360 660 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2600 660 0 0 {name=RSHIFT W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l173 lab=nload}
C {devices/lab_pin.sym} 2600 690 0 0 {name=l174 lab=ngate}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l175 lab=vss}
T {0.55 V shift keeps nload high for 1.3 V input} 2630 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=CSHIFT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 850 0 0 {name=l176 lab=nload}
C {devices/lab_pin.sym} 0 910 0 0 {name=l177 lab=ngate}
T {bypasses RSHIFT for the mirror pole} 30 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=MSHIFT W=7.5 L=1.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 850 0 0 {name=l178 lab=ngate}
C {devices/lab_pin.sym} 240 880 0 0 {name=l179 lab=ibias}
C {devices/lab_pin.sym} 280 910 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 280 880 0 0 {name=l181 lab=vss}
T {10 uA through RSHIFT} 290 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MBALANCE W=10 L=1.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 850 0 0 {name=l182 lab=vdummy}
C {devices/lab_pin.sym} 500 880 0 0 {name=l183 lab=ibias}
C {devices/lab_pin.sym} 540 910 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 540 880 0 0 {name=l185 lab=vss}
T {13 uA, 3 uA over MSHIFT: cancels the 3 to 6 mV offset from the pair's unequal drain voltages} 550 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 880 0 0 {name=CDUMMY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 850 0 0 {name=l186 lab=vdummy}
C {devices/lab_pin.sym} 780 910 0 0 {name=l187 lab=vss}
T {holds vdummy during steering steps} 810 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=MENUPD W=72 L=0.15 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l188 lab=vdummy}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l190 lab=updummy}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l191 lab=vdd}
T {matches MENUP but stays on, so nup rests at vdummy in standby and dumps no charge on vctrl at enable} 1070 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MENDND W=72 L=0.15 nf=18 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l192 lab=vdummy}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1320 910 0 0 {name=l194 lab=dndummy}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l195 lab=vss}
T {matches MENDN but stays on, so ndn rests at vdummy in standby} 1330 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 1300 0 0 {name=RSLOW W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1270 0 0 {name=l900 lab=vctrl}
C {devices/lab_pin.sym} 2600 1330 0 0 {name=l901 lab=vctrl_slow}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l902 lab=vss}
T {9k with the follower's 0.6 pF gate: filters steering kicks yet follows vctrl within a few ns} 2630 1340 0 0 0.2 0.2 {}
T {Every bias line stays up in standby and only the output switches follow en. Gated bias lines took over 100 ns to recover at enable, and the pump gave almost no charge meanwhile. Started from off, the follower was found stuck with vdummy near 0.4 V, which left the up sources without headroom.} 1200 1000 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2340 -440 0 0 {name=MPSTART W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -410 0 0 {name=l950 lab=ncasc}
C {devices/lab_pin.sym} 2320 -440 0 0 {name=l951 lab=vss}
C {devices/lab_pin.sym} 2360 -470 0 0 {name=l952 lab=vdd}
C {devices/lab_pin.sym} 2360 -440 0 0 {name=l953 lab=vdd}
T {start-up: about 0.5 uA into the NMOS cascode diode, or the self-biased cascodes can rest with no current} 2370 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -660 0 0 {name=MNCLAMPUP W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -690 0 0 {name=l960 lab=upout}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l961 lab=enb}
C {devices/lab_pin.sym} 1060 -630 0 0 {name=l962 lab=vdummy}
C {devices/lab_pin.sym} 1060 -660 0 0 {name=l963 lab=vss}
T {ties the output side to vdummy in standby, so a held up or down switch sends its current to the follower and the open enable switch sees no voltage} 1070 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -660 0 0 {name=MNCLAMPDN W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -690 0 0 {name=l970 lab=dnout}
C {devices/lab_pin.sym} 1280 -660 0 0 {name=l971 lab=enb}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l972 lab=vdummy}
C {devices/lab_pin.sym} 1320 -660 0 0 {name=l973 lab=vss}
T {ties the output side to vdummy in standby, so a held up or down switch sends its current to the follower and the open enable switch sees no voltage} 1330 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -660 0 0 {name=MPCLAMPUP W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -630 0 0 {name=l980 lab=upout}
C {devices/lab_pin.sym} 1540 -660 0 0 {name=l981 lab=en}
C {devices/lab_pin.sym} 1580 -690 0 0 {name=l982 lab=vdummy}
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l983 lab=vdd}
T {completes the standby tie for outputs near 1.3 V} 1590 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -660 0 0 {name=MPCLAMPDN W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -630 0 0 {name=l990 lab=dnout}
C {devices/lab_pin.sym} 1800 -660 0 0 {name=l991 lab=en}
C {devices/lab_pin.sym} 1840 -690 0 0 {name=l992 lab=vdummy}
C {devices/lab_pin.sym} 1840 -660 0 0 {name=l993 lab=vdd}
T {completes the standby tie for outputs near 1.3 V} 1850 -620 0 0 0.2 0.2 {}