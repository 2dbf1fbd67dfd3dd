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
C {sky130_stdcells/inv_4.sym} 400 0 0 0 {name=xin2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 0 0 0 {name=l3 lab=refb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 lab=refbuf}
T {size 4: drives the MWN gate, both nand3_4 inputs and the flop reset, about 45 fF, with edges that keep MWN the slowest part of the width} 440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -100 0 0 {name=MWP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l57 lab=refbuf}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l6 lab=w1}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l58 lab=vdd}
T {W 0.42: resets w1 while ref is low, light load on w1 and refbuf} 840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MWN W=4.2 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 10 0 0 {name=l59 lab=w1}
C {devices/lab_pin.sym} 780 40 0 0 {name=l60 lab=refbuf}
C {devices/lab_pin.sym} 820 70 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 820 40 2 0 {name=l62 lab=vss}
T {W 4.2 L 0.6: pull-down that sets most of the pulse width, 80 to 95 ps on inj in the analog top.
Its current falls when hot, so the pulse is narrower when cold, where the ring takes more from each
pulse. L 0.6 gives a stronger temperature slope than L 0.4. W 3.9 and 4.6 gave beta 0.45 and 0.43
at tt and 0.40 and 0.34 at ss_hot, 0.6 GHz} 840 100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1200 0 0 0 {name=xw2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l7 lab=w1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l8 lab=w2}
T {odd chain: sets the pulse width} 1240 70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1600 0 0 0 {name=xw3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 0 0 0 {name=l9 lab=w2}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l10 lab=refdn}
T {size 2: drives the nand3_4 input, so the end of the pulse follows MWN} 1640 70 0 0 0.2 0.2 {}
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
C {sky130_stdcells/nand3_4.sym} 1200 300 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 260 0 0 {name=l21 lab=refbuf}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l22 lab=refdn}
C {devices/lab_pin.sym} 1140 340 0 0 {name=l23 lab=enok}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l24 lab=injb}
T {size 4: pulls injb down fast enough for the inv_4 to reach 1.4 V within the pulse at ss_hot. The nand3_1 output was low for only about 120 ps and left an inv_2 driver at 1.0 V at tt. A input carries the starting edge} 1240 370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1600 300 0 0 {name=xdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 300 0 0 {name=l25 lab=injb}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l26 lab=inj}
T {size 4: the switch gate and 8.5 fF of wire on inj in the analog top. The pulse peaks at 1.4 V at ss_hot and 1.85 V at ff_cold there, and 4 fF less load widens it by about 6%} 1640 370 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_4.sym} 2000 300 0 0 {name=xrgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1940 260 0 0 {name=l27 lab=refbuf}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1940 340 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l30 lab=repb}
T {replica of the pulse gate} 2040 370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 600 0 0 {name=xrdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 600 0 0 {name=l31 lab=repb}
C {devices/lab_pin.sym} 40 600 0 0 {name=l32 lab=rep}
T {replica of the switch driver} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MRSW W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 lab=rep}
C {devices/lab_pin.sym} 420 630 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l36 lab=vss}
T {W 1.4: dummy of the injection switch gate in stage 3} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CRW model=cap_mim_m3_1 W=1.97 L=1.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l67 lab=rep}
C {devices/lab_pin.sym} 400 930 0 0 {name=l68 lab=vss}
T {1.97u square, 7.8 fF: the wire estimates on inj outside this cell (ring stage 0.75, ring 3 and analog top 4 fF), so rep rises as inj does} 440 940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=xt1a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 600 0 0 {name=l37 lab=rep}
C {devices/lab_pin.sym} 840 600 0 0 {name=l38 lab=t1a}
T {trim pair} 840 670 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 600 0 0 {name=xt1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 600 0 0 {name=l39 lab=t1a}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l40 lab=t1}
T {trim pair} 1240 670 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 900 0 0 {name=xrflop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 880 0 0 {name=l53 lab=t3}
C {devices/lab_pin.sym} 1510 900 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1510 920 0 0 {name=l55 lab=refbuf}
C {devices/lab_pin.sym} 1690 880 0 0 {name=l56 lab=refd}
T {replica of the retiming clock-to-Q, cleared while ref is low} 1640 970 0 0 0.2 0.2 {}
T {The chain stands in for the ring's locked crossing, 40 to 60 ps ahead of the pulse centre, and the
CML-to-CMOS delay to ckr. Trim refd by whole inverter pairs (about 98 ps a pair at tt, 96 at ff_cold
and 130 at ss_hot) or by inverter inputs hung on t1a as loads (xl1 to xl5, about 13 ps each at tt,
6 at ff_cold and 17 at ss_hot).
Keep the last net on the CLK of xrflop.} -400 400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 1200 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1200 0 0 {name=l990 lab=t1}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l991 lab=t2}
T {size 1: replica delay chain} 840 1270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 1200 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l992 lab=t2}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l993 lab=t3}
T {size 1: replica delay chain} 1240 1270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 1800 0 0 {name=xl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1800 0 0 {name=l980 lab=t1a}
C {devices/lab_pin.sym} 840 1800 0 0 {name=l981 lab=load1}
T {trim load on t1a} 840 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 1800 0 0 {name=xl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l982 lab=t1a}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l983 lab=load2}
T {trim load on t1a} 1240 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 1800 0 0 {name=xl3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 1800 0 0 {name=l984 lab=t1a}
C {devices/lab_pin.sym} 1640 1800 0 0 {name=l985 lab=load3}
T {trim load on t1a} 1640 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 2100 0 0 {name=xl4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 2100 0 0 {name=l986 lab=t1a}
C {devices/lab_pin.sym} 840 2100 0 0 {name=l987 lab=load4}
T {trim load on t1a} 840 2170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 2100 0 0 {name=xl5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 2100 0 0 {name=l69 lab=t1a}
C {devices/lab_pin.sym} 1240 2100 0 0 {name=l70 lab=load5}
T {trim load on t1a} 1240 2170 0 0 0.2 0.2 {}
T {five loads put refd at the neutral point within a few ps at tt and ff_cold. At ss_hot the chain
slows more than the CML-to-CMOS path that it copies, so fb leads refd there by about 50 ps} 1640 2170 0 0 0.2 0.2 {}
