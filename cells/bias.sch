v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2000 -1970 0 0 {name=p1 lab=en}
C {devices/opin.sym} -2000 -1940 0 0 {name=p2 lab=ib_cp}
C {devices/opin.sym} -2000 -1910 0 0 {name=p3 lab=ib_vco}
C {devices/opin.sym} -2000 -1880 0 0 {name=p4 lab=ib_div2}
C {devices/opin.sym} -2000 -1850 0 0 {name=p5 lab=ib_mmd1}
C {devices/opin.sym} -2000 -1820 0 0 {name=p6 lab=ib_mmd2}
C {devices/opin.sym} -2000 -1790 0 0 {name=p7 lab=ib_mmd3}
C {devices/opin.sym} -2000 -1760 0 0 {name=p8 lab=ib_ret}
C {devices/opin.sym} -2000 -1730 0 0 {name=p9 lab=ib_c2c0}
C {devices/opin.sym} -2000 -1700 0 0 {name=p10 lab=ib_c2c1}
C {devices/opin.sym} -2000 -1670 0 0 {name=p11 lab=ib_c2c2}
C {devices/opin.sym} -2000 -1640 0 0 {name=p12 lab=ib_c2c3}
C {devices/opin.sym} -2000 -1610 0 0 {name=p13 lab=ib_c2cfb}
C {devices/opin.sym} -2000 -1580 0 0 {name=p14 lab=ib_qdet}
C {devices/iopin.sym} -2000 -1550 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -2000 -1520 0 0 {name=p16 lab=vss}
T {outputs from vpg are constant-gm: ib_vco ib_qdet} 0 -400 0 0 0.3 0.3 {}
T {outputs from vpr are V/R, vdd/3 across 30 kohm of the filter's R1 unit: ib_cp ib_div2 ib_mmd1..3 ib_ret ib_c2c0..3 ib_c2cfb} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MEJ L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {enable inverter pull-down} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=vng}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vpg}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {core mirror, long against vds mismatch} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=vpg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vpg}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {twin of MP1, diode side} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vng}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vng}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {unit device} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN2 L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vpg}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vng}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=ns}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {four units sets the gm ratio} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 0 0 0 {name=RS L=24.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l25 lab=ns}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l27 lab=vss}
T {sets 10 uA in each core branch at tt} 2460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MSU1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l28 lab=st}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l31 lab=vdd}
T {weak pull-up, about 1 uA} 2860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSU2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l32 lab=st}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=vng}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l35 lab=vss}
T {core running pulls st low} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MSU3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l36 lab=vpg}
C {devices/lab_pin.sym} 380 300 0 0 {name=l37 lab=st}
C {devices/lab_pin.sym} 420 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l39 lab=vss}
T {pulls vpg low to leave the zero state} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MSU4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l40 lab=st}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=enb}
C {devices/lab_pin.sym} 820 330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l43 lab=vss}
T {no start-up kick while disabled} 860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MOF1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l44 lab=vpg}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l47 lab=vdd}
T {en low turns every pmos output off} 1260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MOF2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l48 lab=vng}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l51 lab=vss}
T {en low pulls the nmos core gate down} 1660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MOF3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l52 lab=vpr}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l55 lab=vdd}
T {en low turns every V/R output off} 2060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MOF4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l56 lab=vg}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l59 lab=vss}
T {en low turns the follower off} 2460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 300 0 0 {name=RD0 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l60 lab=vdd_sw}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l61 lab=dv1}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 lab=vss}
T {divider, four units over two, ratio set by count} 2860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RD1 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l63 lab=dv1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l64 lab=dv2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l65 lab=vss}
T {divider unit} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 600 0 0 {name=RD2 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l66 lab=dv2}
C {devices/lab_pin.sym} 400 630 0 0 {name=l67 lab=dv3}
C {devices/lab_pin.sym} 380 600 0 0 {name=l68 lab=vss}
T {divider unit} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 600 0 0 {name=RD3 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l69 lab=dv3}
C {devices/lab_pin.sym} 800 630 0 0 {name=l70 lab=vfr}
C {devices/lab_pin.sym} 780 600 0 0 {name=l71 lab=vss}
T {divider unit} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=RD4 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l72 lab=vfr}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l73 lab=dv5}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 lab=vss}
T {divider unit} 1260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 600 0 0 {name=RD5 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l75 lab=dv5}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l76 lab=dsw}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l77 lab=vss}
T {divider unit} 1660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MDS1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l78 lab=vdd_sw}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l79 lab=enb}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l81 lab=vdd}
T {divider off while disabled} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MDS2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l82 lab=dsw}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l83 lab=en}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l85 lab=vss}
T {divider off while disabled} 2460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 600 0 0 {name=RV0 L=14.81 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l86 lab=vrs}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l87 lab=rv1}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l88 lab=vss}
T {same unit as the filter's R1, so Icp R1 tracks vdd} 2860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 900 0 0 {name=RV1 L=14.81 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l89 lab=rv1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l90 lab=rv2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l91 lab=vss}
T {R1 unit} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 900 0 0 {name=RV2 L=14.81 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l92 lab=rv2}
C {devices/lab_pin.sym} 400 930 0 0 {name=l93 lab=rv3}
C {devices/lab_pin.sym} 380 900 0 0 {name=l94 lab=vss}
T {R1 unit} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 900 0 0 {name=RV3 L=14.81 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l95 lab=rv3}
C {devices/lab_pin.sym} 800 930 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 780 900 0 0 {name=l97 lab=vss}
T {R1 unit} 860 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l98 lab=va}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l99 lab=vfr}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l100 lab=tail}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l101 lab=vss}
T {lvt pair at 0.6 V common mode} 1260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l102 lab=vg}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l103 lab=vrs}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l104 lab=tail}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l105 lab=vss}
T {twin of MA1, feedback side} 1660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MA3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l106 lab=va}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l107 lab=va}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l109 lab=vdd}
T {mirror load} 2060 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MA4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l110 lab=vg}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l111 lab=va}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l113 lab=vdd}
T {twin of MA3} 2460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MA5 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l114 lab=tail}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l115 lab=vng}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l117 lab=vss}
T {10 uA tail from the core} 2860 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CA model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l118 lab=vg}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l119 lab=vss}
T {dominant pole of the V/R loop} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNV L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l120 lab=vpr}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l121 lab=vg}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l122 lab=vrs}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l123 lab=vss}
T {follower carries the V/R current} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MPR L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l124 lab=vpr}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l125 lab=vpr}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l127 lab=vdd}
T {lvt keeps vpr high enough for the follower at 1.71 V} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MO_ib_cp L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l128 lab=ib_cp}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l129 lab=vpr}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l131 lab=vdd}
T {V/R output, 20 uA} 1260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MO_ib_div2 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l132 lab=ib_div2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l133 lab=vpr}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l135 lab=vdd}
T {V/R output, 20 uA} 1660 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MO_ib_mmd1 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l136 lab=ib_mmd1}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l137 lab=vpr}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l139 lab=vdd}
T {V/R output, 20 uA} 2060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1200 0 0 {name=MO_ib_mmd2 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l140 lab=ib_mmd2}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l141 lab=vpr}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l143 lab=vdd}
T {V/R output, 20 uA} 2460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1200 0 0 {name=MO_ib_mmd3 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l144 lab=ib_mmd3}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l145 lab=vpr}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l147 lab=vdd}
T {V/R output, 20 uA} 2860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MO_ib_ret L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l148 lab=ib_ret}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l149 lab=vpr}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l151 lab=vdd}
T {V/R output, 20 uA} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MO_ib_c2c0 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l152 lab=ib_c2c0}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l153 lab=vpr}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l155 lab=vdd}
T {V/R output, 20 uA} 460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MO_ib_c2c1 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l156 lab=ib_c2c1}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l157 lab=vpr}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l159 lab=vdd}
T {V/R output, 20 uA} 860 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MO_ib_c2c2 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l160 lab=ib_c2c2}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l161 lab=vpr}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l163 lab=vdd}
T {V/R output, 20 uA} 1260 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MO_ib_c2c3 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l164 lab=ib_c2c3}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l165 lab=vpr}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l167 lab=vdd}
T {V/R output, 20 uA} 1660 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=MO_ib_c2cfb L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l168 lab=ib_c2cfb}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l169 lab=vpr}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l171 lab=vdd}
T {V/R output, 20 uA} 2060 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MO_ib_vco L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l172 lab=ib_vco}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l173 lab=vpg}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l175 lab=vdd}
T {constant-gm output, 20 uA} 2460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=MO_ib_qdet L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l176 lab=ib_qdet}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l177 lab=vpg}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l179 lab=vdd}
T {constant-gm output, 20 uA} 2860 1550 0 0 0.2 0.2 {}
