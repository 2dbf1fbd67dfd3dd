v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=refd}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=early}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=late}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {D and unused resets on vdd with no tie cell: the kit's mismatch model gives the conb_1 resistor (L 45 nm) an 82% sigma, and a negative draw stopped a mismatch run} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 260 0 0 0 {name=xrefbuf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 0 0 0 {name=l3 lab=refd}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 lab=refbuf}
T {same buffer and load on both inputs} 200 50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 520 0 0 0 {name=xfbbuf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=fbbuf}
C {sky130_stdcells/dfrbp_1.sym} 780 0 0 0 {name=xupflop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 690 -20 0 0 {name=l7 lab=refbuf}
C {devices/lab_pin.sym} 690 0 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 690 20 0 0 {name=l9 lab=resetb}
C {devices/lab_pin.sym} 870 -20 0 0 {name=l10 lab=upq}
C {devices/lab_pin.sym} 870 0 0 0 {name=l11 lab=upqb}
T {set by refd} 720 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1040 0 0 0 {name=xdnflop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 950 -20 0 0 {name=l12 lab=fbbuf}
C {devices/lab_pin.sym} 950 0 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 950 20 0 0 {name=l14 lab=resetb}
C {devices/lab_pin.sym} 1130 -20 0 0 {name=l15 lab=dnq}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l16 lab=dnqb}
T {set by fb} 980 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 1300 0 0 0 {name=xresetgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l17 lab=upq}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=dnq}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l19 lab=rst}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=resetb}
T {both set or rst: reset, no delay stage} 1240 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2340 0 0 0 {name=xupbdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2300 0 0 0 {name=l26 lab=upq}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l27 lab=upb}
T {one inverter per output, inv_4 on the up pair: with inv_2 the up steering switches took 8 to 21 fC more than the down switches at zero offset} 2280 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2600 0 0 0 {name=xupdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2560 0 0 0 {name=l28 lab=upqb}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l29 lab=up}
C {sky130_stdcells/inv_2.sym} 0 220 0 0 {name=xdndrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 220 0 0 {name=l30 lab=dnqb}
C {devices/lab_pin.sym} 40 220 0 0 {name=l31 lab=dn}
C {sky130_stdcells/inv_2.sym} 260 220 0 0 {name=xdnbdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 220 0 0 {name=l32 lab=dnq}
C {devices/lab_pin.sym} 300 220 0 0 {name=l33 lab=dnb}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 520 220 0 0 {name=xrefdelay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 220 0 0 {name=l34 lab=refbuf}
C {devices/lab_pin.sym} 560 220 0 0 {name=l35 lab=refwin}
T {about 125 ps: 100 ps plus the flop setup} 460 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 780 220 0 0 {name=xrefdelayload VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 220 0 0 {name=l36 lab=refwin}
C {devices/lab_pin.sym} 820 220 0 0 {name=l37 lab=refdelayload}
T {load trims the refd delay} 720 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 220 0 0 {name=xfbdelay1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 220 0 0 {name=l38 lab=fbbuf}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l39 lab=fbdelay}
T {about 75 ps: 100 ps less the flop setup} 980 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1300 220 0 0 {name=xfbdelay2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1260 220 0 0 {name=l40 lab=fbdelay}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l41 lab=fbwin}
C {sky130_stdcells/dfrbp_1.sym} 1560 220 0 0 {name=xearlyflop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1470 200 0 0 {name=l42 lab=refbuf}
C {devices/lab_pin.sym} 1470 220 0 0 {name=l43 lab=fbwin}
C {devices/lab_pin.sym} 1470 240 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1650 200 0 0 {name=l45 lab=earlyq}
C {devices/lab_pin.sym} 1650 220 0 0 {name=l46 lab=earlyqb}
T {fb seen 100 ps before refd} 1500 270 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1820 220 0 0 {name=xlateflop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1730 200 0 0 {name=l47 lab=refwin}
C {devices/lab_pin.sym} 1730 220 0 0 {name=l48 lab=fbbuf}
C {devices/lab_pin.sym} 1730 240 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1910 200 0 0 {name=l50 lab=lateq}
C {devices/lab_pin.sym} 1910 220 0 0 {name=l51 lab=lateqb}
T {fb not yet seen 100 ps after refd} 1760 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2080 220 0 0 {name=xearlyinv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 220 0 0 {name=l52 lab=earlyqb}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l53 lab=early}
C {sky130_stdcells/inv_1.sym} 2340 220 0 0 {name=xlateinv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2300 220 0 0 {name=l54 lab=lateq}
C {devices/lab_pin.sym} 2380 220 0 0 {name=l55 lab=late}
C {sky130_stdcells/inv_1.sym} 2600 220 0 0 {name=xupbload1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2560 220 0 0 {name=l56 lab=upb}
C {devices/lab_pin.sym} 2640 220 0 0 {name=l57 lab=upbload1}
T {load only: three inputs slow upb and centre the net charge at zero offset over the corners, which loads on dn could not do with the extracted kit cells} 2540 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 440 0 0 {name=xupbload2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 440 0 0 {name=l58 lab=upb}
C {devices/lab_pin.sym} 40 440 0 0 {name=l59 lab=upbload2}
C {sky130_stdcells/inv_1.sym} 260 440 0 0 {name=xupbload3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 440 0 0 {name=l60 lab=upb}
C {devices/lab_pin.sym} 300 440 0 0 {name=l61 lab=upbload3}
