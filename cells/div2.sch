v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=ib}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=ip}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=in}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=qp}
C {devices/opin.sym} -300 -190 0 0 {name=p8 lab=qn}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable inverter, logic only} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {enable inverter, logic only} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MREF L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=ib}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {reference diode for the 20 uA bias} 890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=enb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {holds the mirrors off while en is low} 1290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RTOP W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l18 lab=vb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=vss}
T {clock bias near 1.07 V for tail headroom} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RBOT W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l20 lab=vb}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l21 lab=vbot}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vss}
T {lower leg of the clock bias divider} 2070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MDIV L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=vbot}
C {devices/lab_pin.sym} 20 290 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 20 260 0 1 {name=l26 lab=vss}
T {opens the divider while disabled} 90 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 0 0 {name=CC1 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 230 0 1 {name=l27 lab=ckp}
C {devices/lab_pin.sym} 400 290 0 1 {name=l28 lab=inp}
T {about 150 fF, ten times the clock pair gates} 470 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 260 0 0 {name=RB1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 230 0 1 {name=l29 lab=ckp}
C {devices/lab_pin.sym} 800 290 0 1 {name=l30 lab=vb}
C {devices/lab_pin.sym} 780 260 0 0 {name=l31 lab=vss}
T {bias resistor, corner far below the clock} 870 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=CC2 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l32 lab=ckn}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l33 lab=inn}
T {about 150 fF, ten times the clock pair gates} 1270 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 260 0 0 {name=RB2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l34 lab=ckn}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l35 lab=vb}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l36 lab=vss}
T {bias resistor, corner far below the clock} 1670 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 260 0 0 {name=RL1P W=1.41 L=2.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2000 290 0 1 {name=l38 lab=ip}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l39 lab=vss}
T {0.92 kohm, RC kept with the drawn wiring} 2070 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RL1N W=1.41 L=2.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 0 550 0 1 {name=l41 lab=in}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=vss}
T {matched load} 70 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 520 0 0 {name=M1T1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l43 lab=in}
C {devices/lab_pin.sym} 420 550 0 1 {name=l44 lab=s1}
C {devices/lab_pin.sym} 380 520 0 0 {name=l45 lab=qn}
C {devices/lab_pin.sym} 420 520 0 1 {name=l46 lab=vss}
T {track pair, one width for all, vsw/vov near 2} 490 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 520 0 0 {name=M1T2 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=l47 lab=ip}
C {devices/lab_pin.sym} 820 550 0 1 {name=l48 lab=s1}
C {devices/lab_pin.sym} 780 520 0 0 {name=l49 lab=qp}
C {devices/lab_pin.sym} 820 520 0 1 {name=l50 lab=vss}
T {matched half} 890 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 520 0 0 {name=M1H1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l51 lab=in}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l52 lab=h1}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l53 lab=ip}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l54 lab=vss}
T {cross-coupled hold pair, same size} 1290 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 520 0 0 {name=M1H2 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l55 lab=ip}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l56 lab=h1}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l57 lab=in}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l58 lab=vss}
T {matched half} 1690 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 520 0 0 {name=M1C1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l59 lab=s1}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l60 lab=t1}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l61 lab=ckp}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l62 lab=vss}
T {clock pair behind the coupling caps, same size} 2090 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M1C2 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l63 lab=h1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l64 lab=t1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l65 lab=ckn}
C {devices/lab_pin.sym} 20 780 0 1 {name=l66 lab=vss}
T {matched half} 90 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M1TAIL L=0.5 W=2 nf=1 mult=26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l67 lab=t1}
C {devices/lab_pin.sym} 420 810 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 380 780 0 0 {name=l69 lab=ib}
C {devices/lab_pin.sym} 420 780 0 1 {name=l70 lab=vss}
T {26 units of the diode, 0.52 mA, for the drawn wiring} 490 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 780 0 0 {name=RL2P W=1.41 L=2.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 750 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 800 810 0 1 {name=l72 lab=qp}
C {devices/lab_pin.sym} 780 780 0 0 {name=l73 lab=vss}
T {0.92 kohm, RC kept with the drawn wiring} 870 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=RL2N W=1.41 L=2.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l75 lab=qn}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l76 lab=vss}
T {matched load} 1270 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 780 0 0 {name=M2T1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l77 lab=qn}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l78 lab=s2}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l79 lab=ip}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l80 lab=vss}
T {track pair, one width for all, vsw/vov near 2} 1690 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 780 0 0 {name=M2T2 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l81 lab=qp}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l82 lab=s2}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l83 lab=in}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l84 lab=vss}
T {matched half} 2090 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M2H1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l85 lab=qn}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l86 lab=h2}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l87 lab=qp}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l88 lab=vss}
T {cross-coupled hold pair, same size} 90 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1040 0 0 {name=M2H2 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l89 lab=qp}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l90 lab=h2}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l91 lab=qn}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l92 lab=vss}
T {matched half} 490 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1040 0 0 {name=M2C1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l93 lab=s2}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l94 lab=t2}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l95 lab=ckn}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l96 lab=vss}
T {clock pair behind the coupling caps, same size} 890 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1040 0 0 {name=M2C2 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l97 lab=h2}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l98 lab=t2}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l99 lab=ckp}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l100 lab=vss}
T {matched half} 1290 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=M2TAIL L=0.5 W=2 nf=1 mult=26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l101 lab=t2}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l103 lab=ib}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l104 lab=vss}
T {26 units of the diode, 0.52 mA, for the drawn wiring} 1690 1030 0 0 0.2 0.2 {}
