v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=inj}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=refd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xin1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=refb}
T {input buffer, sharpens the 100 ps reference edge} 40 70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 400 0 0 0 {name=xin2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 0 0 0 {name=l3 lab=refb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 lab=refbuf}
T {feeds the pulse gate and the replica} 440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -100 0 0 {name=MWP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l57 lab=refbuf}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l6 lab=w1}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l58 lab=vdd}
T {W 0.42: resets w1 while ref is low, light load on w1 and refbuf} 840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MWN W=0.65 L=0.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 10 0 0 {name=l59 lab=w1}
C {devices/lab_pin.sym} 780 40 0 0 {name=l60 lab=refbuf}
C {devices/lab_pin.sym} 820 70 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 820 40 2 0 {name=l62 lab=vss}
T {W 0.65 L 0.4: slow pull-down that sets most of the pulse width. Its current falls when hot,
so the pulse is narrower when cold, where the ring takes more from each pulse} 840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 40 0 0 {name=MWD W=0.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 10 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2380 40 0 0 {name=l64 lab=refbuf}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2420 40 2 0 {name=l66 lab=vss}
T {W 0.9: dummy gate, keeps the load on refbuf and the ref to inj delay} 2440 100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1200 0 0 0 {name=xw2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l7 lab=w1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l8 lab=w2}
T {odd chain: sets the pulse width} 1240 70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=xw3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 0 0 0 {name=l9 lab=w2}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l10 lab=refdn}
T {odd chain: sets the pulse width} 1640 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 400 300 0 0 {name=xens VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 290 0 0 {name=l15 lab=refb}
C {devices/lab_pin.sym} 310 310 0 0 {name=l16 lab=en}
C {devices/lab_pin.sym} 490 290 0 0 {name=l17 lab=ensync}
T {en changes only while ref is low} 440 370 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 800 300 0 0 {name=xena VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 280 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 740 320 0 0 {name=l19 lab=ensync}
C {devices/lab_pin.sym} 860 300 0 0 {name=l20 lab=enok}
T {en=0 blocks inj at once} 840 370 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1200 300 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 260 0 0 {name=l21 lab=refbuf}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l22 lab=refdn}
C {devices/lab_pin.sym} 1140 340 0 0 {name=l23 lab=enok}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l24 lab=injb}
T {A input carries the starting edge} 1240 370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1600 300 0 0 {name=xdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 300 0 0 {name=l25 lab=injb}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l26 lab=inj}
T {drives the injection switch gate, about 3 fF} 1640 370 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 2000 300 0 0 {name=xrgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1940 260 0 0 {name=l27 lab=refbuf}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1940 340 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l30 lab=repb}
T {replica of the pulse gate} 2040 370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 600 0 0 {name=xrdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 600 0 0 {name=l31 lab=repb}
C {devices/lab_pin.sym} 40 600 0 0 {name=l32 lab=rep}
T {replica of the switch driver} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MRSW W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 lab=rep}
C {devices/lab_pin.sym} 420 630 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l36 lab=vss}
T {W 2: dummy of the injection switch gate in stage 3} 440 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=xt1a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 600 0 0 {name=l37 lab=rep}
C {devices/lab_pin.sym} 840 600 0 0 {name=l38 lab=t1a}
T {trim pair} 840 670 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 600 0 0 {name=xt1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 600 0 0 {name=l39 lab=t1a}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l40 lab=t1}
T {trim pair} 1240 670 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 900 0 0 {name=xrflop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 880 0 0 {name=l53 lab=t5}
C {devices/lab_pin.sym} 1510 900 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1510 920 0 0 {name=l55 lab=refbuf}
C {devices/lab_pin.sym} 1690 880 0 0 {name=l56 lab=refd}
T {replica of the retiming clock-to-Q, cleared while ref is low} 1640 970 0 0 0.2 0.2 {}
T {The chain stands in for the ring's locked crossing, 40 to 60 ps ahead of the pulse centre, and the
CML-to-CMOS delay to ckr. Trim refd by whole inverter pairs (about 55 ps a pair at tt) or by
inverter inputs hung on t1a as loads (xl1 to xl4).
Keep the last net on the CLK of xrflop.} -400 400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 1200 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1200 0 0 {name=l990 lab=t1}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l991 lab=t2}
T {size 1: replica delay chain} 840 1270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 1200 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l992 lab=t2}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l993 lab=t3}
T {size 1: replica delay chain} 1240 1270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 1200 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l994 lab=t3}
C {devices/lab_pin.sym} 1640 1200 0 0 {name=l995 lab=t4}
T {size 1: replica delay chain} 1640 1270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 1500 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1500 0 0 {name=l996 lab=t4}
C {devices/lab_pin.sym} 840 1500 0 0 {name=l997 lab=t5}
T {size 1: replica delay chain} 840 1570 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 1800 0 0 {name=xl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1800 0 0 {name=l980 lab=t1a}
C {devices/lab_pin.sym} 840 1800 0 0 {name=l981 lab=load1}
T {trim load on t1a, about 11 ps at tt} 840 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 1800 0 0 {name=xl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l982 lab=t1a}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l983 lab=load2}
T {trim load on t1a, about 12 ps at tt} 1240 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 1800 0 0 {name=xl3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 1800 0 0 {name=l984 lab=t1a}
C {devices/lab_pin.sym} 1640 1800 0 0 {name=l985 lab=load3}
T {trim load on t1a, about 12 ps at tt} 1640 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 2100 0 0 {name=xl4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 2100 0 0 {name=l986 lab=t1a}
C {devices/lab_pin.sym} 840 2100 0 0 {name=l987 lab=load4}
T {trim load on t1a, 11 ps at tt, 16 at ss_hot, 8 at ff_cold: centres the injection's correction over the corners} 840 2170 0 0 0.2 0.2 {}
