v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -800 0 0 {name=p1 lab=vtune}
C {devices/ipin.sym} -800 -770 0 0 {name=p2 lab=b0}
C {devices/ipin.sym} -800 -740 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -800 -710 0 0 {name=p4 lab=b2}
C {devices/ipin.sym} -800 -680 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -800 -650 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -800 -620 0 0 {name=p7 lab=tp}
C {devices/iopin.sym} -800 -590 0 0 {name=p8 lab=tn}
C {devices/iopin.sym} -800 -560 0 0 {name=p9 lab=ct}
C {devices/iopin.sym} -800 -530 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -800 -500 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -400 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -430 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l4 lab=vss}
T {reference diode, 20 uA, long for matching} -540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=M2 L=1 W=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l5 lab=mirror}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l8 lab=vss}
T {five units, 100 uA into the pmos diode} -340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -550 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -580 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} -380 -520 0 1 {name=l10 lab=mirror}
C {devices/lab_pin.sym} -420 -550 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l12 lab=vss}
T {enable, in series with the mirror} -340 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -550 0 0 {name=M4 L=0.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -580 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -180 -520 0 1 {name=l14 lab=pbias}
C {devices/lab_pin.sym} -220 -550 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} -180 -550 0 1 {name=l16 lab=vdd}
T {pmos diode, one tail unit at 100 uA} -140 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=M5 L=0.5 W=10 nf=2 mult=35 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l18 lab=ct}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l20 lab=vdd}
T {tail, 35 units for 3.5 mA, L = 0.5 against flicker} 60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -730 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -180 -670 0 1 {name=l22 lab=pbias}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l24 lab=vdd}
T {turns the tail off while en is low} -140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=M7 L=0.15 W=48 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l25 lab=tp}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l27 lab=tn}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l28 lab=vss}
T {pair, wide for start-up at ss with every switch on} -540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M8 L=0.15 W=48 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l29 lab=tn}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l31 lab=tp}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l32 lab=vss}
T {matches M7} -340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l33 lab=ct}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l34 lab=vss}
T {tail-noise filter, 3.6 pF} -140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M9 L=0.8 W=70 nf=35 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l35 lab=vtune}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l36 lab=vtune}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l37 lab=gp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l38 lab=vtune}
T {varactor, sized for the reach at ss} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M10 L=0.8 W=70 nf=35 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l39 lab=vtune}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l40 lab=vtune}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l41 lab=gn}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l42 lab=vtune}
T {matches M9} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l43 lab=tp}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l44 lab=gp}
T {coupling, 1.8 pF against about 0.4 pF of varactor} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l45 lab=tn}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l46 lab=gn}
T {matches C9} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=R13 W=0.35 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l47 lab=gp}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l48 lab=vg}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l49 lab=vss}
T {about 1.7 kohm, gate settles in about 4 ns at 7 % swing cost} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=R14 W=0.35 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l50 lab=gn}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l51 lab=vg}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l52 lab=vss}
T {matches R13} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=M41 L=1 W=300 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l54 lab=vg}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l55 lab=vg}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l56 lab=vdd}
T {lvt diode, vg near 1.15 V rising 1.3 mV/K, 30 times the old width, 20 times the current, for a stiff vg} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -450 0 0 {name=R16 W=0.35 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -480 0 0 {name=l57 lab=vg}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l59 lab=vss}
T {about 320 uA through the vg diode} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -450 0 0 {name=C11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -480 0 0 {name=l60 lab=vg}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l61 lab=vss}
T {decouples vg} 860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C2 model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l62 lab=tp}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l63 lab=tn}
T {centres the band set on 4.0 GHz} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 170 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} -580 230 0 1 {name=l65 lab=sw0}
C {devices/lab_pin.sym} -620 200 0 0 {name=l66 lab=b0}
C {devices/lab_pin.sym} -580 200 0 1 {name=l67 lab=vdd}
T {gate driver, minimum size} -540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 270 0 1 {name=l68 lab=sw0}
C {devices/lab_pin.sym} -580 330 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} -620 300 0 0 {name=l70 lab=b0}
C {devices/lab_pin.sym} -580 300 0 1 {name=l71 lab=vss}
T {gate driver, minimum size} -540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 200 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 170 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} -780 230 0 1 {name=l73 lab=off0}
C {devices/lab_pin.sym} -820 200 0 0 {name=l74 lab=sw0}
C {devices/lab_pin.sym} -780 200 0 1 {name=l75 lab=vdd}
T {drain bias driver, minimum size} -740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 300 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 270 0 1 {name=l76 lab=off0}
C {devices/lab_pin.sym} -780 330 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} -820 300 0 0 {name=l78 lab=sw0}
C {devices/lab_pin.sym} -780 300 0 1 {name=l79 lab=vss}
T {drain bias driver, minimum size} -740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=C3 model=cap_mim_m3_1 W=5.95 L=5.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 170 0 0 {name=l80 lab=tp}
C {devices/lab_pin.sym} -300 230 0 0 {name=l81 lab=d0p}
T {1 unit of the bank} -240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=M13 L=0.15 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 1 {name=l82 lab=d0p}
C {devices/lab_pin.sym} -180 280 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} -220 250 0 0 {name=l84 lab=sw0}
C {devices/lab_pin.sym} -180 250 0 1 {name=l85 lab=vss}
T {switch, 20 um a unit cap} -140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 200 0 0 {name=R1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 170 0 0 {name=l86 lab=off0}
C {devices/lab_pin.sym} -100 230 0 0 {name=l87 lab=d0p}
C {devices/lab_pin.sym} -120 200 0 0 {name=l88 lab=vss}
T {100 kohm, holds the off drain near vdd/2} -40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -50 300 0 0 {name=R2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -50 270 0 0 {name=l89 lab=d0p}
C {devices/lab_pin.sym} -50 330 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} -70 300 0 0 {name=l91 lab=vss}
T {lower half of the drain bias} 10 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C4 model=cap_mim_m3_1 W=5.95 L=5.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l92 lab=tn}
C {devices/lab_pin.sym} 300 230 0 0 {name=l93 lab=d0n}
T {1 unit of the bank} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M16 L=0.15 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l94 lab=d0n}
C {devices/lab_pin.sym} 420 280 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=l96 lab=sw0}
C {devices/lab_pin.sym} 420 250 0 1 {name=l97 lab=vss}
T {switch, 20 um a unit cap} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=R3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l98 lab=off0}
C {devices/lab_pin.sym} 500 230 0 0 {name=l99 lab=d0n}
C {devices/lab_pin.sym} 480 200 0 0 {name=l100 lab=vss}
T {100 kohm, holds the off drain near vdd/2} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 300 0 0 {name=R4 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 270 0 0 {name=l101 lab=d0n}
C {devices/lab_pin.sym} 550 330 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 530 300 0 0 {name=l103 lab=vss}
T {lower half of the drain bias} 610 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 500 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 470 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} -580 530 0 1 {name=l105 lab=sw1}
C {devices/lab_pin.sym} -620 500 0 0 {name=l106 lab=b1}
C {devices/lab_pin.sym} -580 500 0 1 {name=l107 lab=vdd}
T {gate driver, minimum size} -540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 570 0 1 {name=l108 lab=sw1}
C {devices/lab_pin.sym} -580 630 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} -620 600 0 0 {name=l110 lab=b1}
C {devices/lab_pin.sym} -580 600 0 1 {name=l111 lab=vss}
T {gate driver, minimum size} -540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 500 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 470 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} -780 530 0 1 {name=l113 lab=off1}
C {devices/lab_pin.sym} -820 500 0 0 {name=l114 lab=sw1}
C {devices/lab_pin.sym} -780 500 0 1 {name=l115 lab=vdd}
T {drain bias driver, minimum size} -740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 600 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 570 0 1 {name=l116 lab=off1}
C {devices/lab_pin.sym} -780 630 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} -820 600 0 0 {name=l118 lab=sw1}
C {devices/lab_pin.sym} -780 600 0 1 {name=l119 lab=vss}
T {drain bias driver, minimum size} -740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 500 0 0 {name=C5 model=cap_mim_m3_1 W=5.95 L=5.95 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} -300 470 0 0 {name=l120 lab=tp}
C {devices/lab_pin.sym} -300 530 0 0 {name=l121 lab=d1p}
T {2 units of the bank} -240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 550 0 0 {name=M23 L=0.15 W=40 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 520 0 1 {name=l122 lab=d1p}
C {devices/lab_pin.sym} -180 580 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} -220 550 0 0 {name=l124 lab=sw1}
C {devices/lab_pin.sym} -180 550 0 1 {name=l125 lab=vss}
T {switch, 20 um a unit cap} -140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 500 0 0 {name=R5 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 470 0 0 {name=l126 lab=off1}
C {devices/lab_pin.sym} -100 530 0 0 {name=l127 lab=d1p}
C {devices/lab_pin.sym} -120 500 0 0 {name=l128 lab=vss}
T {56 kohm, drain settles with the 2-unit cap in about 5 ns} -40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -50 600 0 0 {name=R6 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -50 570 0 0 {name=l129 lab=d1p}
C {devices/lab_pin.sym} -50 630 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} -70 600 0 0 {name=l131 lab=vss}
T {lower half of the drain bias} 10 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C6 model=cap_mim_m3_1 W=5.95 L=5.95 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l132 lab=tn}
C {devices/lab_pin.sym} 300 530 0 0 {name=l133 lab=d1n}
T {2 units of the bank} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=M26 L=0.15 W=40 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 1 {name=l134 lab=d1n}
C {devices/lab_pin.sym} 420 580 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 380 550 0 0 {name=l136 lab=sw1}
C {devices/lab_pin.sym} 420 550 0 1 {name=l137 lab=vss}
T {switch, 20 um a unit cap} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=R7 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l138 lab=off1}
C {devices/lab_pin.sym} 500 530 0 0 {name=l139 lab=d1n}
C {devices/lab_pin.sym} 480 500 0 0 {name=l140 lab=vss}
T {50 kohm, as R5} 560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 600 0 0 {name=R8 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 570 0 0 {name=l141 lab=d1n}
C {devices/lab_pin.sym} 550 630 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 530 600 0 0 {name=l143 lab=vss}
T {lower half of the drain bias} 610 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 800 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 770 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} -580 830 0 1 {name=l145 lab=sw2}
C {devices/lab_pin.sym} -620 800 0 0 {name=l146 lab=b2}
C {devices/lab_pin.sym} -580 800 0 1 {name=l147 lab=vdd}
T {gate driver, minimum size} -540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 900 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 870 0 1 {name=l148 lab=sw2}
C {devices/lab_pin.sym} -580 930 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} -620 900 0 0 {name=l150 lab=b2}
C {devices/lab_pin.sym} -580 900 0 1 {name=l151 lab=vss}
T {gate driver, minimum size} -540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 800 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 770 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} -780 830 0 1 {name=l153 lab=off2}
C {devices/lab_pin.sym} -820 800 0 0 {name=l154 lab=sw2}
C {devices/lab_pin.sym} -780 800 0 1 {name=l155 lab=vdd}
T {drain bias driver, minimum size} -740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 900 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 870 0 1 {name=l156 lab=off2}
C {devices/lab_pin.sym} -780 930 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} -820 900 0 0 {name=l158 lab=sw2}
C {devices/lab_pin.sym} -780 900 0 1 {name=l159 lab=vss}
T {drain bias driver, minimum size} -740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 800 0 0 {name=C7 model=cap_mim_m3_1 W=5.95 L=5.95 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} -300 770 0 0 {name=l160 lab=tp}
C {devices/lab_pin.sym} -300 830 0 0 {name=l161 lab=d2p}
T {4 units of the bank} -240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 850 0 0 {name=M33 L=0.15 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 820 0 1 {name=l162 lab=d2p}
C {devices/lab_pin.sym} -180 880 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} -220 850 0 0 {name=l164 lab=sw2}
C {devices/lab_pin.sym} -180 850 0 1 {name=l165 lab=vss}
T {switch, 20 um a unit cap} -140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 800 0 0 {name=R9 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 770 0 0 {name=l166 lab=off2}
C {devices/lab_pin.sym} -100 830 0 0 {name=l167 lab=d2p}
C {devices/lab_pin.sym} -120 800 0 0 {name=l168 lab=vss}
T {31 kohm, drain settles with the 4-unit cap in about 5 ns} -40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -50 900 0 0 {name=R10 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -50 870 0 0 {name=l169 lab=d2p}
C {devices/lab_pin.sym} -50 930 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} -70 900 0 0 {name=l171 lab=vss}
T {lower half of the drain bias} 10 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C8 model=cap_mim_m3_1 W=5.95 L=5.95 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l172 lab=tn}
C {devices/lab_pin.sym} 300 830 0 0 {name=l173 lab=d2n}
T {4 units of the bank} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=M36 L=0.15 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 820 0 1 {name=l174 lab=d2n}
C {devices/lab_pin.sym} 420 880 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 380 850 0 0 {name=l176 lab=sw2}
C {devices/lab_pin.sym} 420 850 0 1 {name=l177 lab=vss}
T {switch, 20 um a unit cap} 460 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=R11 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 770 0 0 {name=l178 lab=off2}
C {devices/lab_pin.sym} 500 830 0 0 {name=l179 lab=d2n}
C {devices/lab_pin.sym} 480 800 0 0 {name=l180 lab=vss}
T {28 kohm, as R9} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 900 0 0 {name=R12 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 870 0 0 {name=l181 lab=d2n}
C {devices/lab_pin.sym} 550 930 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 530 900 0 0 {name=l183 lab=vss}
T {lower half of the drain bias} 610 940 0 0 0.2 0.2 {}
T {off switch drains sit at vdd/2 through res_high_po. Pulled to vdd they would swing to about 2.3 V at 1.89 V supply. The divider is fed from off0..off2, so it draws nothing while its switch is on.} -600 1100 0 0 0.3 0.3 {}
T {the varactor gates are ac coupled so that vg can track the varactor over temperature. At a fixed bias the band drifted 88 MHz from -40 to 125 C. Start-up and band changes shift the gate charge, so vg is stiff and the feeds are short: with 4 kohm feeds off a 15 uA diode the frequency took 150 ns to settle.} -600 -900 0 0 0.3 0.3 {}
C {devices/capa.sym} 600 -300 0 0 {name=cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l184 lab=tp}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l185 lab=vss}
T {tank routing} 660 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -300 0 0 {name=cwire2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l186 lab=tn}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l187 lab=vss}
T {tank routing} 760 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -300 0 0 {name=cwire3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l188 lab=ct}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l189 lab=vss}
T {centre-tap strap} 860 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -300 0 0 {name=cwire4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l190 lab=vtune}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l191 lab=vss}
T {vtune route} 960 -260 0 0 0.2 0.2 {}
