v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param units=1}
E {}

C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=cp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=cn}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=mip}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=min}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=p}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=fop}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=fon}
C {devices/opin.sym} -300 -190 0 0 {name=p8 lab=mop}
C {devices/opin.sym} -300 -160 0 0 {name=p9 lab=mon}
C {devices/ipin.sym} -300 -130 0 0 {name=p10 lab=en}
C {devices/ipin.sym} -300 -100 0 0 {name=p11 lab=ib}
C {devices/iopin.sym} -300 -70 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p13 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MREF L=0.5 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=ib}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {reference diode, four 5 uA units} 890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=enb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {holds the mirrors off while en is low} 1290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RTOP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l18 lab=vb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=vss}
T {clock bias at vdd/2 under the stacked pairs} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RBOT W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 0 0 {name=CC1 W=7.07 L=7.07 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 230 0 1 {name=l27 lab=ckp}
C {devices/lab_pin.sym} 400 290 0 1 {name=l28 lab=cp}
T {about 100 fF, ac coupling for the stacked clock pair} 470 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 260 0 0 {name=RB1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 230 0 1 {name=l29 lab=ckp}
C {devices/lab_pin.sym} 800 290 0 1 {name=l30 lab=vb}
C {devices/lab_pin.sym} 780 260 0 0 {name=l31 lab=vss}
T {bias resistor, corner far below the clock} 870 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=CC2 W=7.07 L=7.07 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l32 lab=ckn}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l33 lab=cn}
T {about 100 fF, ac coupling for the stacked clock pair} 1270 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 260 0 0 {name=RB2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l34 lab=ckn}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l35 lab=vb}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l36 lab=vss}
T {bias resistor, corner far below the clock} 1670 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l38 lab=pb}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l39 lab=p}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l40 lab=vdd}
T {program bit inverter, static} 2090 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 lab=pb}
C {devices/lab_pin.sym} 20 550 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l43 lab=p}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 lab=vss}
T {program bit inverter, static} 90 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 520 0 0 {name=RSHIFT W=0.35 L=8.67 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 400 490 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 400 550 0 1 {name=l46 lab=top2}
C {devices/lab_pin.sym} 380 520 0 0 {name=l47 lab=vss}
T {drops fo about 0.24 V for the lower and inputs} 470 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 520 0 0 {name=RL1P W=0.35 L=15.1 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 800 490 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 800 550 0 1 {name=l49 lab=q1p}
C {devices/lab_pin.sym} 780 520 0 0 {name=l50 lab=vss}
T {16 kohm a unit, 2 fosc near three times the input} 870 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 520 0 0 {name=RL1N W=0.35 L=15.1 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l52 lab=q1n}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l53 lab=vss}
T {matched load} 1270 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 520 0 0 {name=M1A1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l54 lab=q1n}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l55 lab=u1}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l56 lab=q4n}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l57 lab=vss}
T {upper input of the merged and gate, 2 um like every switch in the cell} 1690 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 520 0 0 {name=M1A2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l58 lab=q1p}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l59 lab=u1}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l60 lab=q4p}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l61 lab=vss}
T {matched half} 2090 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M1B1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l62 lab=u1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l63 lab=s1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l64 lab=fon}
C {devices/lab_pin.sym} 20 780 0 1 {name=l65 lab=vss}
T {lower input of the merged and gate, same size} 90 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 780 0 0 {name=M1B2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l66 lab=q1p}
C {devices/lab_pin.sym} 420 810 0 1 {name=l67 lab=s1}
C {devices/lab_pin.sym} 380 780 0 0 {name=l68 lab=fop}
C {devices/lab_pin.sym} 420 780 0 1 {name=l69 lab=vss}
T {matched half} 490 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 780 0 0 {name=M1H1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 1 {name=l70 lab=q1n}
C {devices/lab_pin.sym} 820 810 0 1 {name=l71 lab=h1}
C {devices/lab_pin.sym} 780 780 0 0 {name=l72 lab=q1p}
C {devices/lab_pin.sym} 820 780 0 1 {name=l73 lab=vss}
T {cross-coupled hold pair, same size} 890 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=M1H2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l74 lab=q1p}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l75 lab=h1}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l76 lab=q1n}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l77 lab=vss}
T {matched half} 1290 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 780 0 0 {name=M1C1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l78 lab=s1}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l79 lab=t1}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l80 lab=ckp}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l81 lab=vss}
T {clock pair behind the coupling caps, same size} 1690 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 780 0 0 {name=M1C2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l82 lab=h1}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l83 lab=t1}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l84 lab=ckn}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l85 lab=vss}
T {matched half} 2090 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M1TAIL L=0.5 W=2 nf=1 mult='5*units' model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l86 lab=t1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l88 lab=ib}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l89 lab=vss}
T {five 5 uA units per units step, 25 uA in the last cell} 90 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1040 0 0 {name=RL2P W=0.35 L=15.1 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 400 1010 0 1 {name=l90 lab=top2}
C {devices/lab_pin.sym} 400 1070 0 1 {name=l91 lab=fop}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l92 lab=vss}
T {16 kohm a unit, 2 fosc near three times the input} 470 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1040 0 0 {name=RL2N W=0.35 L=15.1 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l93 lab=top2}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l94 lab=fon}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l95 lab=vss}
T {matched load} 870 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1040 0 0 {name=M2T1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l96 lab=fon}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l97 lab=s2}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l98 lab=q1p}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l99 lab=vss}
T {track pair, 2 um like every switch in the cell} 1290 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1040 0 0 {name=M2T2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l100 lab=fop}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l101 lab=s2}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l102 lab=q1n}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l103 lab=vss}
T {matched half} 1690 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1040 0 0 {name=M2H1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l104 lab=fon}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l105 lab=h2}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l106 lab=fop}
C {devices/lab_pin.sym} 2020 1040 0 1 {name=l107 lab=vss}
T {cross-coupled hold pair, same size} 2090 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=M2H2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l108 lab=fop}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l109 lab=h2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l110 lab=fon}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l111 lab=vss}
T {matched half} 90 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1300 0 0 {name=M2C1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l112 lab=s2}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l113 lab=t2}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l114 lab=ckn}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l115 lab=vss}
T {clock pair behind the coupling caps, same size} 490 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1300 0 0 {name=M2C2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l116 lab=h2}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l117 lab=t2}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l118 lab=ckp}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l119 lab=vss}
T {matched half} 890 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M2TAIL L=0.5 W=2 nf=1 mult='5*units' model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l120 lab=t2}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l122 lab=ib}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l123 lab=vss}
T {five 5 uA units per units step, 25 uA in the last cell} 1290 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1300 0 0 {name=RL3P W=0.35 L=15.1 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1600 1330 0 1 {name=l125 lab=mop}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l126 lab=vss}
T {16 kohm a unit, 2 fosc near three times the input} 1670 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1300 0 0 {name=RL3N W=0.35 L=15.1 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2000 1330 0 1 {name=l128 lab=mon}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l129 lab=vss}
T {matched load} 2070 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=M3A1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l130 lab=mon}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l131 lab=u3}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l132 lab=mip}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l133 lab=vss}
T {upper input of the merged and gate, 2 um like every switch in the cell} 90 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1560 0 0 {name=M3A2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l134 lab=mop}
C {devices/lab_pin.sym} 420 1590 0 1 {name=l135 lab=u3}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l136 lab=min}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l137 lab=vss}
T {matched half} 490 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1560 0 0 {name=M3B1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l138 lab=u3}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l139 lab=s3}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l140 lab=fop}
C {devices/lab_pin.sym} 820 1560 0 1 {name=l141 lab=vss}
T {lower input of the merged and gate, same size} 890 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1560 0 0 {name=M3B2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l142 lab=mop}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l143 lab=s3}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l144 lab=fon}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l145 lab=vss}
T {matched half} 1290 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1560 0 0 {name=M3H1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l146 lab=mon}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l147 lab=h3}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l148 lab=mop}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l149 lab=vss}
T {cross-coupled hold pair, same size} 1690 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1560 0 0 {name=M3H2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l150 lab=mop}
C {devices/lab_pin.sym} 2020 1590 0 1 {name=l151 lab=h3}
C {devices/lab_pin.sym} 1980 1560 0 0 {name=l152 lab=mon}
C {devices/lab_pin.sym} 2020 1560 0 1 {name=l153 lab=vss}
T {matched half} 2090 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=M3C1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l154 lab=s3}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l155 lab=t3}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l156 lab=ckp}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l157 lab=vss}
T {clock pair behind the coupling caps, same size} 90 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1820 0 0 {name=M3C2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l158 lab=h3}
C {devices/lab_pin.sym} 420 1850 0 1 {name=l159 lab=t3}
C {devices/lab_pin.sym} 380 1820 0 0 {name=l160 lab=ckn}
C {devices/lab_pin.sym} 420 1820 0 1 {name=l161 lab=vss}
T {matched half} 490 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1820 0 0 {name=M3TAIL L=0.5 W=2 nf=1 mult='5*units' model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1790 0 1 {name=l162 lab=t3}
C {devices/lab_pin.sym} 820 1850 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 780 1820 0 0 {name=l164 lab=ib}
C {devices/lab_pin.sym} 820 1820 0 1 {name=l165 lab=vss}
T {five 5 uA units per units step, 25 uA in the last cell} 890 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1820 0 0 {name=RL4P W=0.35 L=15.1 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 1200 1790 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1200 1850 0 1 {name=l167 lab=q4p}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l168 lab=vss}
T {16 kohm a unit, 2 fosc near three times the input} 1270 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1820 0 0 {name=RL4N W=0.35 L=15.1 model=res_high_po spiceprefix=X mult='units'}
C {devices/lab_pin.sym} 1600 1790 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1600 1850 0 1 {name=l170 lab=q4n}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l171 lab=vss}
T {matched load} 1670 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1820 0 0 {name=M4A1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1790 0 1 {name=l172 lab=q4n}
C {devices/lab_pin.sym} 2020 1850 0 1 {name=l173 lab=u4}
C {devices/lab_pin.sym} 1980 1820 0 0 {name=l174 lab=mop}
C {devices/lab_pin.sym} 2020 1820 0 1 {name=l175 lab=vss}
T {upper input of the merged and gate, 2 um like every switch in the cell} 2090 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2080 0 0 {name=M4A2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l176 lab=q4p}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l177 lab=u4}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l178 lab=mon}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l179 lab=vss}
T {matched half} 90 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2080 0 0 {name=M4B1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2050 0 1 {name=l180 lab=u4}
C {devices/lab_pin.sym} 420 2110 0 1 {name=l181 lab=s4}
C {devices/lab_pin.sym} 380 2080 0 0 {name=l182 lab=p}
C {devices/lab_pin.sym} 420 2080 0 1 {name=l183 lab=vss}
T {lower input of the merged and gate, same size} 490 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2080 0 0 {name=M4B2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2050 0 1 {name=l184 lab=q4p}
C {devices/lab_pin.sym} 820 2110 0 1 {name=l185 lab=s4}
C {devices/lab_pin.sym} 780 2080 0 0 {name=l186 lab=pb}
C {devices/lab_pin.sym} 820 2080 0 1 {name=l187 lab=vss}
T {matched half} 890 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2080 0 0 {name=M4H1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l188 lab=q4n}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l189 lab=h4}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l190 lab=q4p}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l191 lab=vss}
T {cross-coupled hold pair, same size} 1290 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2080 0 0 {name=M4H2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l192 lab=q4p}
C {devices/lab_pin.sym} 1620 2110 0 1 {name=l193 lab=h4}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l194 lab=q4n}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l195 lab=vss}
T {matched half} 1690 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2080 0 0 {name=M4C1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2050 0 1 {name=l196 lab=s4}
C {devices/lab_pin.sym} 2020 2110 0 1 {name=l197 lab=t4}
C {devices/lab_pin.sym} 1980 2080 0 0 {name=l198 lab=ckn}
C {devices/lab_pin.sym} 2020 2080 0 1 {name=l199 lab=vss}
T {clock pair behind the coupling caps, same size} 2090 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2340 0 0 {name=M4C2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l200 lab=h4}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l201 lab=t4}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l202 lab=ckp}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l203 lab=vss}
T {matched half} 90 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2340 0 0 {name=M4TAIL L=0.5 W=2 nf=1 mult='5*units' model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2310 0 1 {name=l204 lab=t4}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 380 2340 0 0 {name=l206 lab=ib}
C {devices/lab_pin.sym} 420 2340 0 1 {name=l207 lab=vss}
T {five 5 uA units per units step, 25 uA in the last cell} 490 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2340 0 0 {name=cwire1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2310 0 1 {name=l208 lab=fop}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l209 lab=vss}
T {route to the neighbouring cell} 870 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2340 0 0 {name=cwire2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2310 0 1 {name=l210 lab=fon}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l211 lab=vss}
T {route to the neighbouring cell} 1270 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2340 0 0 {name=cwire3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2310 0 1 {name=l212 lab=mop}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l213 lab=vss}
T {route to the neighbouring cell} 1670 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2340 0 0 {name=cwire4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2310 0 1 {name=l214 lab=mon}
C {devices/lab_pin.sym} 2000 2370 0 1 {name=l215 lab=vss}
T {route to the neighbouring cell} 2070 2330 0 0 0.2 0.2 {}
