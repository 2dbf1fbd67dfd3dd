v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divider with retiming and release} -200 -80 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -200 30 0 0 {name=p2 lab=nsel0}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=nsel1}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=nsel2}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} -200 150 0 0 {name=p6 lab=refd}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=ckr}
C {devices/opin.sym} -200 210 0 0 {name=p8 lab=fb}
C {devices/opin.sym} -200 240 0 0 {name=p9 lab=div_rst}
C {devices/iopin.sym} -200 270 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p11 lab=vss}
C {sky130_stdcells/xor2_1.sym} 0 400 0 0 {name=XK1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 380 0 0 {name=l1 lab=nsel1}
C {devices/lab_pin.sym} -60 420 0 0 {name=l2 lab=nsel0}
C {devices/lab_pin.sym} 60 400 0 0 {name=l3 lab=limit_b1}
T {size 1: limit bit 1 from nsel, static} -60 445 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 320 400 0 0 {name=XK2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 380 0 0 {name=l4 lab=nsel1}
C {devices/lab_pin.sym} 260 420 0 0 {name=l5 lab=nsel0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=carry2}
T {size 1: carry into limit bit 2, static} 260 445 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 640 400 0 0 {name=XK3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 380 0 0 {name=l7 lab=nsel2}
C {devices/lab_pin.sym} 580 420 0 0 {name=l8 lab=carry2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l9 lab=limit_b2}
T {size 1: limit bit 2 from nsel, static} 580 445 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 960 400 0 0 {name=XT1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 900 380 0 0 {name=l10 lab=count2}
C {devices/lab_pin.sym} 900 420 0 0 {name=l11 lab=limit_b2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l12 lab=match2}
T {size 1: counter paths settle over 1 ns early at ss_hot} 900 445 0 0 0.2 0.2 {}
C {sky130_stdcells/o221ai_1.sym} 1280 400 0 0 {name=XT2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l13 lab=count0}
C {devices/lab_pin.sym} 1200 360 0 0 {name=l14 lab=nsel0}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l15 lab=count1}
C {devices/lab_pin.sym} 1200 440 0 0 {name=l16 lab=limit_b1}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l17 lab=match2}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l18 lab=terminal_b}
T {size 1: terminal when the count covers every limit bit} 1220 445 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1600 400 0 0 {name=XD0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l19 lab=count0}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l20 lab=terminal_b}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l21 lab=next0}
T {size 1: next bit 0} 1540 445 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 1920 400 0 0 {name=XD1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l22 lab=count1}
C {devices/lab_pin.sym} 1860 420 0 0 {name=l23 lab=count0}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l24 lab=sum1}
T {size 1: increment bit 1} 1860 445 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2240 400 0 0 {name=XD2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2180 380 0 0 {name=l25 lab=sum1}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l26 lab=terminal_b}
C {devices/lab_pin.sym} 2300 400 0 0 {name=l27 lab=next1}
T {size 1: next bit 1} 2180 445 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 640 0 0 {name=XD3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 620 0 0 {name=l28 lab=count1}
C {devices/lab_pin.sym} -60 660 0 0 {name=l29 lab=count0}
C {devices/lab_pin.sym} 60 640 0 0 {name=l30 lab=carry_count}
T {size 1: carry into bit 2} -60 685 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 320 640 0 0 {name=XD4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 620 0 0 {name=l31 lab=count2}
C {devices/lab_pin.sym} 260 660 0 0 {name=l32 lab=carry_count}
C {devices/lab_pin.sym} 380 640 0 0 {name=l33 lab=sum2}
T {size 1: increment bit 2} 260 685 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 640 640 0 0 {name=XD5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 620 0 0 {name=l34 lab=sum2}
C {devices/lab_pin.sym} 580 660 0 0 {name=l35 lab=terminal_b}
C {devices/lab_pin.sym} 700 640 0 0 {name=l36 lab=next2}
T {size 1: next bit 2} 580 685 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 960 640 0 0 {name=XD6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 640 0 0 {name=l37 lab=terminal_b}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l38 lab=terminal}
T {size 1: terminal count, one TSPC input} 900 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 640 0 0 {name=MPC01 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l39 lab=C0_x1}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l40 lab=next0}
C {devices/lab_pin.sym} 1300 610 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1300 640 0 0 {name=l42 lab=vdd}
T {W 1: stacked with the clock PMOS, input stage} 1220 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=MPC02 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l43 lab=C0_a}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l44 lab=ck}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l45 lab=C0_x1}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l46 lab=vdd}
T {W 1: clock PMOS of input stage} 1540 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 640 0 0 {name=MNC01 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 610 0 0 {name=l47 lab=C0_a}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l48 lab=next0}
C {devices/lab_pin.sym} 1940 670 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1940 640 0 0 {name=l50 lab=vss}
T {W 0.5: input NMOS, pulls a low while clock high} 1860 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 640 0 0 {name=MPC03 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l51 lab=C0_b}
C {devices/lab_pin.sym} 2220 640 0 0 {name=l52 lab=ck}
C {devices/lab_pin.sym} 2260 610 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2260 640 0 0 {name=l54 lab=vdd}
T {W 0.84: precharges b while clock low} 2180 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNC02 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l55 lab=C0_b}
C {devices/lab_pin.sym} -20 880 0 0 {name=l56 lab=C0_a}
C {devices/lab_pin.sym} 20 910 0 0 {name=l57 lab=C0_x2}
C {devices/lab_pin.sym} 20 880 0 0 {name=l58 lab=vss}
T {W 0.84: evaluates b in under 50 ps} -60 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=MNC03 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 850 0 0 {name=l59 lab=C0_x2}
C {devices/lab_pin.sym} 300 880 0 0 {name=l60 lab=ck}
C {devices/lab_pin.sym} 340 910 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 340 880 0 0 {name=l62 lab=vss}
T {W 0.84: clock foot of the b stage} 260 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=MPC05 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 910 0 0 {name=l63 lab=C0_x4}
C {devices/lab_pin.sym} 620 880 0 0 {name=l64 lab=run_b}
C {devices/lab_pin.sym} 660 850 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 660 880 0 0 {name=l66 lab=vdd}
T {W 1.68: two-high stack, off in set} 580 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 880 0 0 {name=MPC04 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 910 0 0 {name=l67 lab=C0_qb}
C {devices/lab_pin.sym} 940 880 0 0 {name=l68 lab=C0_b}
C {devices/lab_pin.sym} 980 850 0 0 {name=l69 lab=C0_x4}
C {devices/lab_pin.sym} 980 880 0 0 {name=l70 lab=vdd}
T {W 1.68: pulls qb up from b} 900 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=MNC04 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l71 lab=C0_qb}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l72 lab=ck}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l73 lab=C0_x3}
C {devices/lab_pin.sym} 1300 880 0 0 {name=l74 lab=vss}
T {W 1.26: three-high stack, clock at qb} 1220 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MNC05 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l75 lab=C0_x3}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l76 lab=C0_b}
C {devices/lab_pin.sym} 1620 910 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l78 lab=vss}
T {W 1.26: b gate of the qb stack} 1540 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 880 0 0 {name=MNC06 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 850 0 0 {name=l79 lab=C0_qb}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l80 lab=run_b}
C {devices/lab_pin.sym} 1940 910 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1940 880 0 0 {name=l82 lab=vss}
T {W 0.42: holds qb low in set} 1860 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 880 0 0 {name=MPC06 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 910 0 0 {name=l83 lab=count0}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l84 lab=C0_qb}
C {devices/lab_pin.sym} 2260 850 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2260 880 0 0 {name=l86 lab=vdd}
T {W 1: output inverter, fan-out of four gates} 2180 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNC07 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l87 lab=count0}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l88 lab=C0_qb}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l90 lab=vss}
T {W 0.5: output inverter} -60 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1120 0 0 {name=MPC11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1150 0 0 {name=l91 lab=C1_x1}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l92 lab=next1}
C {devices/lab_pin.sym} 340 1090 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l94 lab=vdd}
T {W 1: stacked with the clock PMOS, input stage} 260 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1120 0 0 {name=MPC12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1150 0 0 {name=l95 lab=C1_a}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l96 lab=ck}
C {devices/lab_pin.sym} 660 1090 0 0 {name=l97 lab=C1_x1}
C {devices/lab_pin.sym} 660 1120 0 0 {name=l98 lab=vdd}
T {W 1: clock PMOS of input stage} 580 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1120 0 0 {name=MNC11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1090 0 0 {name=l99 lab=C1_a}
C {devices/lab_pin.sym} 940 1120 0 0 {name=l100 lab=next1}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l102 lab=vss}
T {W 0.5: input NMOS, pulls a low while clock high} 900 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1120 0 0 {name=MPC13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1150 0 0 {name=l103 lab=C1_b}
C {devices/lab_pin.sym} 1260 1120 0 0 {name=l104 lab=ck}
C {devices/lab_pin.sym} 1300 1090 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1300 1120 0 0 {name=l106 lab=vdd}
T {W 0.84: precharges b while clock low} 1220 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1120 0 0 {name=MNC12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1090 0 0 {name=l107 lab=C1_b}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l108 lab=C1_a}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l109 lab=C1_x2}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l110 lab=vss}
T {W 0.84: evaluates b in under 50 ps} 1540 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1120 0 0 {name=MNC13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1090 0 0 {name=l111 lab=C1_x2}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l112 lab=ck}
C {devices/lab_pin.sym} 1940 1150 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1940 1120 0 0 {name=l114 lab=vss}
T {W 0.84: clock foot of the b stage} 1860 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1120 0 0 {name=MPC14 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 1150 0 0 {name=l115 lab=C1_qb}
C {devices/lab_pin.sym} 2220 1120 0 0 {name=l116 lab=C1_b}
C {devices/lab_pin.sym} 2260 1090 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2260 1120 0 0 {name=l118 lab=vdd}
T {W 1.26: pulls qb up from b} 2180 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MNC14 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l119 lab=C1_qb}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l120 lab=ck}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l121 lab=C1_x3}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l122 lab=vss}
T {W 1.26: three-high stack, clock at qb} -60 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1360 0 0 {name=MNC15 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1330 0 0 {name=l123 lab=C1_x3}
C {devices/lab_pin.sym} 300 1360 0 0 {name=l124 lab=C1_b}
C {devices/lab_pin.sym} 340 1390 0 0 {name=l125 lab=C1_x4}
C {devices/lab_pin.sym} 340 1360 0 0 {name=l126 lab=vss}
T {W 1.26: b gate of the qb stack} 260 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1360 0 0 {name=MNC16 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1330 0 0 {name=l127 lab=C1_x4}
C {devices/lab_pin.sym} 620 1360 0 0 {name=l128 lab=run}
C {devices/lab_pin.sym} 660 1390 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 660 1360 0 0 {name=l130 lab=vss}
T {W 1.26: reset foot, off in reset} 580 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1360 0 0 {name=MPC15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1390 0 0 {name=l131 lab=C1_qb}
C {devices/lab_pin.sym} 940 1360 0 0 {name=l132 lab=run}
C {devices/lab_pin.sym} 980 1330 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 980 1360 0 0 {name=l134 lab=vdd}
T {W 0.42: holds qb high in reset} 900 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1360 0 0 {name=MPC16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1390 0 0 {name=l135 lab=count1}
C {devices/lab_pin.sym} 1260 1360 0 0 {name=l136 lab=C1_qb}
C {devices/lab_pin.sym} 1300 1330 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1300 1360 0 0 {name=l138 lab=vdd}
T {W 1: output inverter, fan-out of four gates} 1220 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1360 0 0 {name=MNC17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l139 lab=count1}
C {devices/lab_pin.sym} 1580 1360 0 0 {name=l140 lab=C1_qb}
C {devices/lab_pin.sym} 1620 1390 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1620 1360 0 0 {name=l142 lab=vss}
T {W 0.5: output inverter} 1540 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1360 0 0 {name=MPC21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1390 0 0 {name=l143 lab=C2_x1}
C {devices/lab_pin.sym} 1900 1360 0 0 {name=l144 lab=next2}
C {devices/lab_pin.sym} 1940 1330 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1940 1360 0 0 {name=l146 lab=vdd}
T {W 1: stacked with the clock PMOS, input stage} 1860 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1360 0 0 {name=MPC22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 1390 0 0 {name=l147 lab=C2_a}
C {devices/lab_pin.sym} 2220 1360 0 0 {name=l148 lab=ck}
C {devices/lab_pin.sym} 2260 1330 0 0 {name=l149 lab=C2_x1}
C {devices/lab_pin.sym} 2260 1360 0 0 {name=l150 lab=vdd}
T {W 1: clock PMOS of input stage} 2180 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNC21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l151 lab=C2_a}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l152 lab=next2}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l154 lab=vss}
T {W 0.5: input NMOS, pulls a low while clock high} -60 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1600 0 0 {name=MPC23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1630 0 0 {name=l155 lab=C2_b}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l156 lab=ck}
C {devices/lab_pin.sym} 340 1570 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l158 lab=vdd}
T {W 0.84: precharges b while clock low} 260 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1600 0 0 {name=MNC22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1570 0 0 {name=l159 lab=C2_b}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l160 lab=C2_a}
C {devices/lab_pin.sym} 660 1630 0 0 {name=l161 lab=C2_x2}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l162 lab=vss}
T {W 0.84: evaluates b in under 50 ps} 580 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=MNC23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l163 lab=C2_x2}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l164 lab=ck}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l166 lab=vss}
T {W 0.84: clock foot of the b stage} 900 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1600 0 0 {name=MPC24 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l167 lab=C2_qb}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l168 lab=C2_b}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=l170 lab=vdd}
T {W 1.26: pulls qb up from b} 1220 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MNC24 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l171 lab=C2_qb}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l172 lab=ck}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l173 lab=C2_x3}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l174 lab=vss}
T {W 1.26: three-high stack, clock at qb} 1540 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=MNC25 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1570 0 0 {name=l175 lab=C2_x3}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l176 lab=C2_b}
C {devices/lab_pin.sym} 1940 1630 0 0 {name=l177 lab=C2_x4}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l178 lab=vss}
T {W 1.26: b gate of the qb stack} 1860 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1600 0 0 {name=MNC26 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 1570 0 0 {name=l179 lab=C2_x4}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l180 lab=run}
C {devices/lab_pin.sym} 2260 1630 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 2260 1600 0 0 {name=l182 lab=vss}
T {W 1.26: reset foot, off in reset} 2180 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MPC25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l183 lab=C2_qb}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l184 lab=run}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l186 lab=vdd}
T {W 0.42: holds qb high in reset} -60 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1840 0 0 {name=MPC26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1870 0 0 {name=l187 lab=count2}
C {devices/lab_pin.sym} 300 1840 0 0 {name=l188 lab=C2_qb}
C {devices/lab_pin.sym} 340 1810 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 340 1840 0 0 {name=l190 lab=vdd}
T {W 1: output inverter, fan-out of four gates} 260 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1840 0 0 {name=MNC27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1810 0 0 {name=l191 lab=count2}
C {devices/lab_pin.sym} 620 1840 0 0 {name=l192 lab=C2_qb}
C {devices/lab_pin.sym} 660 1870 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 660 1840 0 0 {name=l194 lab=vss}
T {W 0.5: output inverter} 580 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1840 0 0 {name=MPR11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1870 0 0 {name=l195 lab=R1_x1}
C {devices/lab_pin.sym} 940 1840 0 0 {name=l196 lab=terminal}
C {devices/lab_pin.sym} 980 1810 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 980 1840 0 0 {name=l198 lab=vdd}
T {W 2: stacked pair, sets the falling-data setup time} 900 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1840 0 0 {name=MPR12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1870 0 0 {name=l199 lab=R1_a}
C {devices/lab_pin.sym} 1260 1840 0 0 {name=l200 lab=ck}
C {devices/lab_pin.sym} 1300 1810 0 0 {name=l201 lab=R1_x1}
C {devices/lab_pin.sym} 1300 1840 0 0 {name=l202 lab=vdd}
T {W 2: clock PMOS of input stage, falling-data setup} 1220 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1840 0 0 {name=MNR11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1810 0 0 {name=l203 lab=R1_a}
C {devices/lab_pin.sym} 1580 1840 0 0 {name=l204 lab=terminal}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1620 1840 0 0 {name=l206 lab=vss}
T {W 0.84: input NMOS} 1540 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1840 0 0 {name=MPR13 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1870 0 0 {name=l207 lab=R1_b}
C {devices/lab_pin.sym} 1900 1840 0 0 {name=l208 lab=ck}
C {devices/lab_pin.sym} 1940 1810 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1940 1840 0 0 {name=l210 lab=vdd}
T {W 1.26: precharges b within half a 1.2 GHz period} 1860 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1840 0 0 {name=MNR12 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 1810 0 0 {name=l211 lab=R1_b}
C {devices/lab_pin.sym} 2220 1840 0 0 {name=l212 lab=R1_a}
C {devices/lab_pin.sym} 2260 1870 0 0 {name=l213 lab=R1_x2}
C {devices/lab_pin.sym} 2260 1840 0 0 {name=l214 lab=vss}
T {W 1.26: fast b discharge, sets falling clock-to-Q} 2180 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNR13 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l215 lab=R1_x2}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l216 lab=ck}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l218 lab=vss}
T {W 1.26: clock foot of the b stage} -60 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2080 0 0 {name=MPR14 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 2110 0 0 {name=l219 lab=R1_qb}
C {devices/lab_pin.sym} 300 2080 0 0 {name=l220 lab=R1_b}
C {devices/lab_pin.sym} 340 2050 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 340 2080 0 0 {name=l222 lab=vdd}
T {W 2: pulls qb up fast for falling Q} 260 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2080 0 0 {name=MNR14 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 2050 0 0 {name=l223 lab=R1_qb}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l224 lab=ck}
C {devices/lab_pin.sym} 660 2110 0 0 {name=l225 lab=R1_x3}
C {devices/lab_pin.sym} 660 2080 0 0 {name=l226 lab=vss}
T {W 1.68: three-high stack, clock at qb} 580 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2080 0 0 {name=MNR15 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2050 0 0 {name=l227 lab=R1_x3}
C {devices/lab_pin.sym} 940 2080 0 0 {name=l228 lab=R1_b}
C {devices/lab_pin.sym} 980 2110 0 0 {name=l229 lab=R1_x4}
C {devices/lab_pin.sym} 980 2080 0 0 {name=l230 lab=vss}
T {W 1.68: b gate of the qb stack} 900 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2080 0 0 {name=MNR16 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 2050 0 0 {name=l231 lab=R1_x4}
C {devices/lab_pin.sym} 1260 2080 0 0 {name=l232 lab=run}
C {devices/lab_pin.sym} 1300 2110 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1300 2080 0 0 {name=l234 lab=vss}
T {W 1.68: reset foot, off in reset} 1220 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2080 0 0 {name=MPR15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2110 0 0 {name=l235 lab=R1_qb}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l236 lab=run}
C {devices/lab_pin.sym} 1620 2050 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1620 2080 0 0 {name=l238 lab=vdd}
T {W 0.42: holds qb high in reset} 1540 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2080 0 0 {name=MPR16 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 2110 0 0 {name=l239 lab=pulse}
C {devices/lab_pin.sym} 1900 2080 0 0 {name=l240 lab=R1_qb}
C {devices/lab_pin.sym} 1940 2050 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1940 2080 0 0 {name=l242 lab=vdd}
T {W 1.5: output inverter, drives the next flop} 1860 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2080 0 0 {name=MNR17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 2050 0 0 {name=l243 lab=pulse}
C {devices/lab_pin.sym} 2220 2080 0 0 {name=l244 lab=R1_qb}
C {devices/lab_pin.sym} 2260 2110 0 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 2260 2080 0 0 {name=l246 lab=vss}
T {W 1: output inverter, falling edge sets the retiming window} 2180 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2320 0 0 {name=MPR21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l247 lab=R2_x1}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l248 lab=pulse}
C {devices/lab_pin.sym} 20 2290 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 20 2320 0 0 {name=l250 lab=vdd}
T {W 2: stacked pair, sets the falling-data setup time} -60 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2320 0 0 {name=MPR22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 2350 0 0 {name=l251 lab=R2_a}
C {devices/lab_pin.sym} 300 2320 0 0 {name=l252 lab=ckr}
C {devices/lab_pin.sym} 340 2290 0 0 {name=l253 lab=R2_x1}
C {devices/lab_pin.sym} 340 2320 0 0 {name=l254 lab=vdd}
T {W 2: clock PMOS of input stage, falling-data setup} 260 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2320 0 0 {name=MNR21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 2290 0 0 {name=l255 lab=R2_a}
C {devices/lab_pin.sym} 620 2320 0 0 {name=l256 lab=pulse}
C {devices/lab_pin.sym} 660 2350 0 0 {name=l257 lab=vss}
C {devices/lab_pin.sym} 660 2320 0 0 {name=l258 lab=vss}
T {W 0.84: input NMOS} 580 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2320 0 0 {name=MPR23 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2350 0 0 {name=l259 lab=R2_b}
C {devices/lab_pin.sym} 940 2320 0 0 {name=l260 lab=ckr}
C {devices/lab_pin.sym} 980 2290 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 980 2320 0 0 {name=l262 lab=vdd}
T {W 1.26: precharges b within half a 1.2 GHz period} 900 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2320 0 0 {name=MNR22 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 2290 0 0 {name=l263 lab=R2_b}
C {devices/lab_pin.sym} 1260 2320 0 0 {name=l264 lab=R2_a}
C {devices/lab_pin.sym} 1300 2350 0 0 {name=l265 lab=R2_x2}
C {devices/lab_pin.sym} 1300 2320 0 0 {name=l266 lab=vss}
T {W 1.26: fast b discharge, sets falling clock-to-Q} 1220 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2320 0 0 {name=MNR23 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2290 0 0 {name=l267 lab=R2_x2}
C {devices/lab_pin.sym} 1580 2320 0 0 {name=l268 lab=ckr}
C {devices/lab_pin.sym} 1620 2350 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 1620 2320 0 0 {name=l270 lab=vss}
T {W 1.26: clock foot of the b stage} 1540 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2320 0 0 {name=MPR24 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 2350 0 0 {name=l271 lab=R2_qb}
C {devices/lab_pin.sym} 1900 2320 0 0 {name=l272 lab=R2_b}
C {devices/lab_pin.sym} 1940 2290 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1940 2320 0 0 {name=l274 lab=vdd}
T {W 2: pulls qb up fast for falling Q} 1860 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2320 0 0 {name=MNR24 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 2290 0 0 {name=l275 lab=R2_qb}
C {devices/lab_pin.sym} 2220 2320 0 0 {name=l276 lab=ckr}
C {devices/lab_pin.sym} 2260 2350 0 0 {name=l277 lab=R2_x3}
C {devices/lab_pin.sym} 2260 2320 0 0 {name=l278 lab=vss}
T {W 1.68: three-high stack, clock at qb} 2180 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MNR25 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l279 lab=R2_x3}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l280 lab=R2_b}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l281 lab=R2_x4}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l282 lab=vss}
T {W 1.68: b gate of the qb stack} -60 2605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2560 0 0 {name=MNR26 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 2530 0 0 {name=l283 lab=R2_x4}
C {devices/lab_pin.sym} 300 2560 0 0 {name=l284 lab=hold_b}
C {devices/lab_pin.sym} 340 2590 0 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 340 2560 0 0 {name=l286 lab=vss}
T {W 1.68: reset foot, off in reset} 260 2605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2560 0 0 {name=MPR25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 2590 0 0 {name=l287 lab=R2_qb}
C {devices/lab_pin.sym} 620 2560 0 0 {name=l288 lab=hold_b}
C {devices/lab_pin.sym} 660 2530 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 660 2560 0 0 {name=l290 lab=vdd}
T {W 0.42: holds qb high in reset} 580 2605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2560 0 0 {name=MPR26 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2590 0 0 {name=l291 lab=pulse_ring}
C {devices/lab_pin.sym} 940 2560 0 0 {name=l292 lab=R2_qb}
C {devices/lab_pin.sym} 980 2530 0 0 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 980 2560 0 0 {name=l294 lab=vdd}
T {W 1.5: output inverter, drives the next flop} 900 2605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2560 0 0 {name=MNR27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 2530 0 0 {name=l295 lab=pulse_ring}
C {devices/lab_pin.sym} 1260 2560 0 0 {name=l296 lab=R2_qb}
C {devices/lab_pin.sym} 1300 2590 0 0 {name=l297 lab=vss}
C {devices/lab_pin.sym} 1300 2560 0 0 {name=l298 lab=vss}
T {W 1: output inverter, falling edge sets the retiming window} 1220 2605 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 2560 0 0 {name=XFB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 2540 0 0 {name=l299 lab=ckr}
C {devices/lab_pin.sym} 1510 2560 0 0 {name=l300 lab=pulse_ring}
C {devices/lab_pin.sym} 1510 2580 0 0 {name=l301 lab=hold_b}
C {devices/lab_pin.sym} 1690 2540 0 0 {name=l302 lab=fb_first}
T {size 1: first fb flop on ckr} 1540 2605 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1920 2560 0 0 {name=XH VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 2560 0 0 {name=l303 lab=hold}
C {devices/lab_pin.sym} 1960 2560 0 0 {name=l304 lab=hold_b}
T {size 1: hold inverted, asynchronous} 1860 2605 0 0 0.2 0.2 {}
C {sky130_stdcells/dfsbp_1.sym} 2240 2560 0 0 {name=XS VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2150 2540 0 0 {name=l305 lab=ckr}
C {devices/lab_pin.sym} 2150 2560 0 0 {name=l306 lab=refd}
C {devices/lab_pin.sym} 2150 2580 0 0 {name=l307 lab=hold_b}
C {devices/lab_pin.sym} 2330 2540 0 0 {name=l308 lab=refd_last}
C {devices/lab_pin.sym} 2330 2560 0 0 {name=l309 lab=refd_last_b}
T {size 1: last refd sample. Set in hold so that a refd already high is not taken as an edge} 2180 2605 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 0 2800 0 0 {name=XG VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 2760 0 0 {name=l310 lab=refd}
C {devices/lab_pin.sym} -80 2800 0 0 {name=l311 lab=refd_last_b}
C {devices/lab_pin.sym} -80 2840 0 0 {name=l312 lab=run}
C {devices/lab_pin.sym} 80 2800 0 0 {name=l313 lab=run_next}
T {size 1: refd rising edge, or stay running} -60 2845 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 320 2800 0 0 {name=XR VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 230 2780 0 0 {name=l314 lab=ckr}
C {devices/lab_pin.sym} 230 2800 0 0 {name=l315 lab=run_next}
C {devices/lab_pin.sym} 230 2820 0 0 {name=l316 lab=hold_b}
C {devices/lab_pin.sym} 410 2780 0 0 {name=l317 lab=run}
C {devices/lab_pin.sym} 410 2800 0 0 {name=l318 lab=run_b}
T {size 1: run, set on the ckr edge after a refd edge} 260 2845 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 640 2800 0 0 {name=XB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 600 2800 0 0 {name=l319 lab=run_b}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l320 lab=div_rst}
T {size 2: drives cml_div2 rst} 580 2845 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1000 3100 0 0 {name=XFB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 3080 0 0 {name=l900 lab=ckr}
C {devices/lab_pin.sym} 910 3100 0 0 {name=l901 lab=fb_first}
C {devices/lab_pin.sym} 910 3120 0 0 {name=l902 lab=hold_b}
C {devices/lab_pin.sym} 1090 3080 0 0 {name=l903 lab=fb_second}
T {size 1: delays fb by one ring period, with XFB3 one divide-by-2 period, so that the first fb after release meets its own refd edge in the loop} 940 3145 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 3100 0 0 {name=XFB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 3080 0 0 {name=l904 lab=ckr}
C {devices/lab_pin.sym} 1510 3100 0 0 {name=l905 lab=fb_second}
C {devices/lab_pin.sym} 1510 3120 0 0 {name=l906 lab=hold_b}
C {devices/lab_pin.sym} 1690 3080 0 0 {name=l907 lab=fb}
T {size 1: fb flop, the refd replica copies this cell and its load} 1540 3145 0 0 0.2 0.2 {}
