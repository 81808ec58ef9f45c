v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -1170 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=s0}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=s1}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=s2}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=s3}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=s4}
C {devices/ipin.sym} -400 -990 0 0 {name=p8 lab=d0}
C {devices/ipin.sym} -400 -960 0 0 {name=p9 lab=d1}
C {devices/ipin.sym} -400 -930 0 0 {name=p10 lab=d2}
C {devices/ipin.sym} -400 -900 0 0 {name=p11 lab=d3}
C {devices/ipin.sym} -400 -870 0 0 {name=p12 lab=d4}
C {devices/ipin.sym} -400 -840 0 0 {name=p13 lab=en}
C {devices/iopin.sym} -400 -810 0 0 {name=p14 lab=ib}
C {devices/opin.sym} -400 -780 0 0 {name=p15 lab=out}
C {devices/iopin.sym} -400 -750 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 -720 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB1 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {ib diode, ten 2 uA units, L=1 for mirror matching} 50 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l5 lab=ib}
C {devices/lab_pin.sym} 240 400 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 280 430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 400 0 1 {name=l8 lab=vss}
T {en low: ib pulled to vss, every tail and trim sink off} 310 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MB3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 540 430 0 1 {name=l11 lab=enb}
C {devices/lab_pin.sym} 540 400 0 1 {name=l12 lab=vdd}
T {enable inverter, minimum} 570 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l13 lab=enb}
C {devices/lab_pin.sym} 760 400 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 800 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l16 lab=vss}
T {enable inverter, minimum} 830 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l17 lab=a}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l20 lab=vss}
T {en low: a held low, out low, no crowbar current} 1090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M1 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l21 lab=pn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l23 lab=t1}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l24 lab=vss}
T {input pair, L=0.3 against flicker, regular vt since the cml common mode near vdd leaves headroom} 1350 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=M2 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l25 lab=pp}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l26 lab=inn}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l27 lab=t1}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l28 lab=vss}
T {matches M1} 1610 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 400 0 0 {name=R1 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l30 lab=pn}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l31 lab=vss}
T {load, about 2.3k: tail x R sets the swing, so the duty step is a current ratio} 1870 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R2 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 0 690 0 0 {name=l33 lab=pp}
C {devices/lab_pin.sym} -20 660 0 0 {name=l34 lab=vss}
T {matches R1} 50 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MT1 L=1 W=1 nf=1 mult=100 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 1 {name=l35 lab=t1}
C {devices/lab_pin.sym} 240 660 0 0 {name=l36 lab=ib}
C {devices/lab_pin.sym} 280 690 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 280 660 0 1 {name=l38 lab=vss}
T {preamp tail, 100 units, 200 uA} 310 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MD0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 1 {name=l39 lab=dk0}
C {devices/lab_pin.sym} 500 660 0 0 {name=l40 lab=ib}
C {devices/lab_pin.sym} 540 690 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 540 660 0 1 {name=l42 lab=vss}
T {duty bit 0: 1 x 2 uA offset into the pn load} 570 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 1 {name=l43 lab=pn}
C {devices/lab_pin.sym} 760 660 0 0 {name=l44 lab=d0}
C {devices/lab_pin.sym} 800 690 0 1 {name=l45 lab=dk0}
C {devices/lab_pin.sym} 800 660 0 1 {name=l46 lab=vss}
T {duty bit 0 switch, minimum} 830 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MD1 L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l47 lab=dk1}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l48 lab=ib}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l50 lab=vss}
T {duty bit 1: 2 x 2 uA offset into the pn load} 1090 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l51 lab=pn}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l52 lab=d1}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l53 lab=dk1}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l54 lab=vss}
T {duty bit 1 switch, minimum} 1350 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MD2 L=1 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l55 lab=dk2}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l56 lab=ib}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l58 lab=vss}
T {duty bit 2: 4 x 2 uA offset into the pn load} 1610 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l59 lab=pn}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l60 lab=d2}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l61 lab=dk2}
C {devices/lab_pin.sym} 1840 660 0 1 {name=l62 lab=vss}
T {duty bit 2 switch, minimum} 1870 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MD3 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l63 lab=dk3}
C {devices/lab_pin.sym} -20 920 0 0 {name=l64 lab=ib}
C {devices/lab_pin.sym} 20 950 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 920 0 1 {name=l66 lab=vss}
T {duty bit 3: 8 x 2 uA offset into the pn load} 50 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 920 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 890 0 1 {name=l67 lab=pn}
C {devices/lab_pin.sym} 240 920 0 0 {name=l68 lab=d3}
C {devices/lab_pin.sym} 280 950 0 1 {name=l69 lab=dk3}
C {devices/lab_pin.sym} 280 920 0 1 {name=l70 lab=vss}
T {duty bit 3 switch, minimum} 310 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 920 0 0 {name=MD4 L=1 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 890 0 1 {name=l71 lab=dk4}
C {devices/lab_pin.sym} 500 920 0 0 {name=l72 lab=ib}
C {devices/lab_pin.sym} 540 950 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 540 920 0 1 {name=l74 lab=vss}
T {duty bit 4: 16 x 2 uA offset into the pn load} 570 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 920 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 890 0 1 {name=l75 lab=pn}
C {devices/lab_pin.sym} 760 920 0 0 {name=l76 lab=d4}
C {devices/lab_pin.sym} 800 950 0 1 {name=l77 lab=dk4}
C {devices/lab_pin.sym} 800 920 0 1 {name=l78 lab=vss}
T {duty bit 4 switch, minimum} 830 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 920 0 0 {name=MDR L=1 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l79 lab=dkr}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l80 lab=ib}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l82 lab=vss}
T {fixed 20 units on the other load, centres code 10000} 1090 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 920 0 0 {name=MSR L=0.15 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 890 0 1 {name=l83 lab=pp}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 1320 950 0 1 {name=l85 lab=dkr}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l86 lab=vss}
T {matches the code switches} 1350 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 920 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 890 0 1 {name=l87 lab=x}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l88 lab=pp}
C {devices/lab_pin.sym} 1580 950 0 1 {name=l89 lab=t2}
C {devices/lab_pin.sym} 1580 920 0 1 {name=l90 lab=vss}
T {second pair, minimum length for the 2 GHz edge} 1610 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 920 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 890 0 1 {name=l91 lab=a}
C {devices/lab_pin.sym} 1800 920 0 0 {name=l92 lab=pn}
C {devices/lab_pin.sym} 1840 950 0 1 {name=l93 lab=t2}
C {devices/lab_pin.sym} 1840 920 0 1 {name=l94 lab=vss}
T {matches M3} 1870 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MW L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l96 lab=enb}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l97 lab=vm}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l98 lab=vdd}
T {en low: mirror cut from vdd, since the idle pair joins x to a while a is held low; 24 um so the mirror source barely moves} 50 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1180 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1150 0 1 {name=l99 lab=vm}
C {devices/lab_pin.sym} 240 1180 0 0 {name=l100 lab=x}
C {devices/lab_pin.sym} 280 1210 0 1 {name=l101 lab=x}
C {devices/lab_pin.sym} 280 1180 0 1 {name=l102 lab=vdd}
T {mirror diode, minimum length keeps the mirror pole above 5 GHz} 310 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1180 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l103 lab=vm}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l104 lab=x}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l105 lab=a}
C {devices/lab_pin.sym} 540 1180 0 1 {name=l106 lab=vdd}
T {matches M5} 570 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1180 0 0 {name=MT2 L=1 W=1 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l107 lab=t2}
C {devices/lab_pin.sym} 760 1180 0 0 {name=l108 lab=ib}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 800 1180 0 1 {name=l110 lab=vss}
T {second tail, 60 units, 120 uA} 830 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1180 0 0 {name=M3b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l111 lab=y}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l112 lab=pn}
C {devices/lab_pin.sym} 1060 1210 0 1 {name=l113 lab=t2b}
C {devices/lab_pin.sym} 1060 1180 0 1 {name=l114 lab=vss}
T {second pair, minimum length for the 2 GHz edge} 1090 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1180 0 0 {name=M4b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1150 0 1 {name=l115 lab=ab}
C {devices/lab_pin.sym} 1280 1180 0 0 {name=l116 lab=pp}
C {devices/lab_pin.sym} 1320 1210 0 1 {name=l117 lab=t2b}
C {devices/lab_pin.sym} 1320 1180 0 1 {name=l118 lab=vss}
T {matches M3} 1350 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1180 0 0 {name=MWb L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l120 lab=enb}
C {devices/lab_pin.sym} 1580 1210 0 1 {name=l121 lab=vmb}
C {devices/lab_pin.sym} 1580 1180 0 1 {name=l122 lab=vdd}
T {en low: mirror cut from vdd, since the idle pair joins x to a while a is held low; 24 um so the mirror source barely moves} 1610 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1180 0 0 {name=M5b L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1150 0 1 {name=l123 lab=vmb}
C {devices/lab_pin.sym} 1800 1180 0 0 {name=l124 lab=y}
C {devices/lab_pin.sym} 1840 1210 0 1 {name=l125 lab=y}
C {devices/lab_pin.sym} 1840 1180 0 1 {name=l126 lab=vdd}
T {mirror diode, minimum length keeps the mirror pole above 5 GHz} 1870 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M6b L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l127 lab=vmb}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l128 lab=y}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l129 lab=ab}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l130 lab=vdd}
T {matches M5} 50 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=MT2b L=1 W=1 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l131 lab=t2b}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l132 lab=ib}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l134 lab=vss}
T {second tail, 60 units, 120 uA} 310 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=MB7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l136 lab=en}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l137 lab=ab}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l138 lab=vdd}
T {en low: ab held high, opposite to a} 570 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l139 lab=b}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l140 lab=a}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l142 lab=vss}
T {inverter 1, small: a is a high impedance node} 830 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l144 lab=a}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l145 lab=b}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l146 lab=vdd}
T {p three times n for equal edges} 1090 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1440 0 0 {name=MN1b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l147 lab=bb}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l148 lab=ab}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1320 1440 0 1 {name=l150 lab=vss}
T {complement chain, matches the main chain} 1350 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1440 0 0 {name=MP1b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1410 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l152 lab=ab}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l153 lab=bb}
C {devices/lab_pin.sym} 1580 1440 0 1 {name=l154 lab=vdd}
T {complement chain, matches the main chain} 1610 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1440 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1410 0 1 {name=l155 lab=c}
C {devices/lab_pin.sym} 1800 1440 0 0 {name=l156 lab=b}
C {devices/lab_pin.sym} 1840 1470 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1840 1440 0 1 {name=l158 lab=vss}
T {inverter 2, fanout 2} 1870 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MP2 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l160 lab=b}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l161 lab=c}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l162 lab=vdd}
T {p three times n for equal edges} 50 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1700 0 0 {name=MN2b L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1670 0 1 {name=l163 lab=cb}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l164 lab=bb}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 280 1700 0 1 {name=l166 lab=vss}
T {complement chain, matches the main chain} 310 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1700 0 0 {name=MP2b L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l168 lab=bb}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l169 lab=cb}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l170 lab=vdd}
T {complement chain, matches the main chain} 570 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1700 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1670 0 1 {name=l171 lab=e}
C {devices/lab_pin.sym} 760 1700 0 0 {name=l172 lab=c}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 800 1700 0 1 {name=l174 lab=vss}
T {inverter 3, fanout 2, minimum length for speed} 830 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1700 0 0 {name=MP3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1670 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l176 lab=c}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l177 lab=e}
C {devices/lab_pin.sym} 1060 1700 0 1 {name=l178 lab=vdd}
T {p three times n for equal edges} 1090 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1700 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1670 0 1 {name=l179 lab=out}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l180 lab=e}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1320 1700 0 1 {name=l182 lab=vss}
T {output inverter, 50 fF load at 2 GHz with about 40 ps edges} 1350 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1700 0 0 {name=MP4 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1670 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l184 lab=e}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l185 lab=out}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l186 lab=vdd}
T {p three times n for equal edges} 1610 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1700 0 0 {name=MXNb L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1670 0 1 {name=l187 lab=bb}
C {devices/lab_pin.sym} 1800 1700 0 0 {name=l188 lab=b}
C {devices/lab_pin.sym} 1840 1730 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1840 1700 0 1 {name=l190 lab=vss}
T {cross coupling, half of inverter 2: the two chains cross together, so n and p asymmetry cancels in the duty} 1870 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=MXPb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l192 lab=b}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l193 lab=bb}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l194 lab=vdd}
T {cross coupling, matches the other side} 50 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1960 0 0 {name=MXNbb L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1930 0 1 {name=l195 lab=b}
C {devices/lab_pin.sym} 240 1960 0 0 {name=l196 lab=bb}
C {devices/lab_pin.sym} 280 1990 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 280 1960 0 1 {name=l198 lab=vss}
T {cross coupling, half of inverter 2: the two chains cross together, so n and p asymmetry cancels in the duty} 310 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1960 0 0 {name=MXPbb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1930 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 500 1960 0 0 {name=l200 lab=bb}
C {devices/lab_pin.sym} 540 1990 0 1 {name=l201 lab=b}
C {devices/lab_pin.sym} 540 1960 0 1 {name=l202 lab=vdd}
T {cross coupling, matches the other side} 570 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1960 0 0 {name=MXNc L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1930 0 1 {name=l203 lab=cb}
C {devices/lab_pin.sym} 760 1960 0 0 {name=l204 lab=c}
C {devices/lab_pin.sym} 800 1990 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 800 1960 0 1 {name=l206 lab=vss}
T {cross coupling, half of inverter 2: the two chains cross together, so n and p asymmetry cancels in the duty} 830 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1960 0 0 {name=MXPc L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1930 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1020 1960 0 0 {name=l208 lab=c}
C {devices/lab_pin.sym} 1060 1990 0 1 {name=l209 lab=cb}
C {devices/lab_pin.sym} 1060 1960 0 1 {name=l210 lab=vdd}
T {cross coupling, matches the other side} 1090 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1960 0 0 {name=MXNcb L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1930 0 1 {name=l211 lab=c}
C {devices/lab_pin.sym} 1280 1960 0 0 {name=l212 lab=cb}
C {devices/lab_pin.sym} 1320 1990 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1320 1960 0 1 {name=l214 lab=vss}
T {cross coupling, half of inverter 2: the two chains cross together, so n and p asymmetry cancels in the duty} 1350 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1960 0 0 {name=MXPcb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1930 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1540 1960 0 0 {name=l216 lab=cb}
C {devices/lab_pin.sym} 1580 1990 0 1 {name=l217 lab=c}
C {devices/lab_pin.sym} 1580 1960 0 1 {name=l218 lab=vdd}
T {cross coupling, matches the other side} 1610 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1960 0 0 {name=MKc0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1930 0 1 {name=l219 lab=c}
C {devices/lab_pin.sym} 1800 1960 0 0 {name=l220 lab=s0}
C {devices/lab_pin.sym} 1840 1990 0 1 {name=l221 lab=skc0}
C {devices/lab_pin.sym} 1840 1960 0 1 {name=l222 lab=vss}
T {skew bit 0, one unit on c: the switch channel and source junction are the load, and bits 1 to 4 split over c and e so the edge asymmetry of an nmos switch cancels} 1870 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2220 0 0 {name=MKc1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l223 lab=c}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l224 lab=s1}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l225 lab=skc1}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l226 lab=vss}
T {skew bit 1, 1 units on c, as bit 0} 50 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2220 0 0 {name=MKe1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2190 0 1 {name=l227 lab=e}
C {devices/lab_pin.sym} 240 2220 0 0 {name=l228 lab=s1}
C {devices/lab_pin.sym} 280 2250 0 1 {name=l229 lab=ske1}
C {devices/lab_pin.sym} 280 2220 0 1 {name=l230 lab=vss}
T {skew bit 1, 1 units on e, as bit 0} 310 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2220 0 0 {name=MKc2 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2190 0 1 {name=l231 lab=c}
C {devices/lab_pin.sym} 500 2220 0 0 {name=l232 lab=s2}
C {devices/lab_pin.sym} 540 2250 0 1 {name=l233 lab=skc2}
C {devices/lab_pin.sym} 540 2220 0 1 {name=l234 lab=vss}
T {skew bit 2, 2 units on c, as bit 0} 570 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2220 0 0 {name=MKe2 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2190 0 1 {name=l235 lab=e}
C {devices/lab_pin.sym} 760 2220 0 0 {name=l236 lab=s2}
C {devices/lab_pin.sym} 800 2250 0 1 {name=l237 lab=ske2}
C {devices/lab_pin.sym} 800 2220 0 1 {name=l238 lab=vss}
T {skew bit 2, 2 units on e, as bit 0} 830 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2220 0 0 {name=MKc3 L=0.15 W=0.44 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2190 0 1 {name=l239 lab=c}
C {devices/lab_pin.sym} 1020 2220 0 0 {name=l240 lab=s3}
C {devices/lab_pin.sym} 1060 2250 0 1 {name=l241 lab=skc3}
C {devices/lab_pin.sym} 1060 2220 0 1 {name=l242 lab=vss}
T {skew bit 3, 4 units on c, 0.44 um: about 4 % over binary, since mismatch left the step from code 7 to 8 at 0.13 to 0.79 ps} 1090 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2220 0 0 {name=MKe3 L=0.15 W=0.44 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2190 0 1 {name=l243 lab=e}
C {devices/lab_pin.sym} 1280 2220 0 0 {name=l244 lab=s3}
C {devices/lab_pin.sym} 1320 2250 0 1 {name=l245 lab=ske3}
C {devices/lab_pin.sym} 1320 2220 0 1 {name=l246 lab=vss}
T {skew bit 3, 4 units on e, 0.44 um as on c} 1350 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2220 0 0 {name=MKc4 L=0.15 W=0.46 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2190 0 1 {name=l247 lab=c}
C {devices/lab_pin.sym} 1540 2220 0 0 {name=l248 lab=s4}
C {devices/lab_pin.sym} 1580 2250 0 1 {name=l249 lab=skc4}
C {devices/lab_pin.sym} 1580 2220 0 1 {name=l250 lab=vss}
T {skew bit 4, 8 units on c, 0.46 um: about 7 % over binary, so mismatch cannot reverse the step from code 15 to 16 (-0.15 to 1.51 ps at 0.42 um)} 1610 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2220 0 0 {name=MKe4 L=0.15 W=0.46 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2190 0 1 {name=l251 lab=e}
C {devices/lab_pin.sym} 1800 2220 0 0 {name=l252 lab=s4}
C {devices/lab_pin.sym} 1840 2250 0 1 {name=l253 lab=ske4}
C {devices/lab_pin.sym} 1840 2220 0 1 {name=l254 lab=vss}
T {skew bit 4, 8 units on e, 0.46 um as on c} 1870 2160 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2480 0 0 {name=cwire1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2450 0 0 {name=l255 lab=a}
C {devices/lab_pin.sym} 0 2510 0 0 {name=l256 lab=vss}
T {amplifier to chain} 50 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 2480 0 0 {name=cwire2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 2450 0 0 {name=l257 lab=c}
C {devices/lab_pin.sym} 260 2510 0 0 {name=l258 lab=vss}
T {trim bank wiring} 310 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2480 0 0 {name=cwire3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 2450 0 0 {name=l259 lab=out}
C {devices/lab_pin.sym} 520 2510 0 0 {name=l260 lab=vss}
T {output stage wiring} 570 2420 0 0 0.2 0.2 {}
