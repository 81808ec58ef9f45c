v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2000 -1970 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -2000 -1940 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -2000 -1910 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -2000 -1880 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -2000 -1850 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} -2000 -1820 0 0 {name=p6 lab=icp0}
C {devices/ipin.sym} -2000 -1790 0 0 {name=p7 lab=icp1}
C {devices/ipin.sym} -2000 -1760 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} -2000 -1730 0 0 {name=p9 lab=vctrl}
C {devices/iopin.sym} -2000 -1700 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -2000 -1670 0 0 {name=p11 lab=vss}
T {Icp = (1 + code)/2 of 305 uA: icp 00 152 uA, 01 305 uA, 10 457 uA, 11 610 uA} 0 -500 0 0 0.3 0.3 {}
T {ib is the bias cell's V/R output (vdd/3 across four R1 units), so Icp R1 holds with vdd} 0 -460 0 0 0.3 0.3 {}
T {hold ties vctrl to vdd/2 through RHT and RHB, and the PFD held in reset keeps every switch off, so the mirrors stay biased and the pump works at once on release} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode, long for matching} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS0 L=1 W=7.625 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=sd0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {base segment, 7.625/8 of ib sets 305 uA at code 01} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MW0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=pref}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=sd0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {always-on twin of the code switches} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS1 L=1 W=7.625 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=sd1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {icp0 segment, one unit} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MW1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=pref}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=icp0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=sd1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {code switch, drop under 10 mV} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS2 L=1 W=15.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=sd2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {icp1 segment, two units} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MW2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 lab=pref}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=icp1}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l27 lab=sd2}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {code switch} 2460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l29 lab=vcp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
T {10 uA for the pmos cascode bias} 2860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB2 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {20 uA into the pmos bias diode} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MT1 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l37 lab=tna}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 420 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
T {replica amp nmos tail, 20 uA} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MT2 L=1 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=tnb}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {buffer nmos tail, 60 uA, so a few uA of pump mismatch moves vbuf little} 860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPB L=1 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=pb}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
T {pmos bias diode} 1260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MT3 L=1 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l49 lab=tpa}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l52 lab=vdd}
T {replica amp pmos tail, 20 uA} 1660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MT4 L=1 W=45 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l53 lab=tpb}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l56 lab=vdd}
T {buffer pmos tail, 60 uA} 2060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MB3 L=1 W=7.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l57 lab=vcn}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l60 lab=vdd}
T {10 uA for the nmos cascode bias} 2460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MCP L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l61 lab=vcp}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 lab=vcp}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l64 lab=vdd}
T {low w/l sets about 0.2 V across the pmos sources} 2860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCN L=1.2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=vcn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=vcn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {low w/l sets about 0.2 V across the nmos sinks} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPR L=0.5 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l69 lab=xr}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=pref}
C {devices/lab_pin.sym} 420 570 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
T {pmos reference, 8 fingers against 64 in the source} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPRC L=0.3 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l73 lab=pref}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 lab=vcp}
C {devices/lab_pin.sym} 820 570 0 0 {name=l75 lab=xr}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 lab=vdd}
T {reference cascode copies the source's vds} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MSRC L=0.5 W=256 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l77 lab=xs}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=pref}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 lab=vdd}
T {up source, vov about 0.14 V for headroom at 1.3 V} 1260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MSRCC L=0.3 W=256 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l81 lab=sp}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l82 lab=vcp}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l83 lab=xs}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l84 lab=vdd}
T {source cascode, always on, so the switches never wait for it} 1660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MUP L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l85 lab=vctrl}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l86 lab=upb}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l87 lab=sp}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l88 lab=vdd}
T {up switch, wide for 60 mV drop at vctrl 1.3 V} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MUPI L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l89 lab=vbuf}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l90 lab=up}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l91 lab=sp}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l92 lab=vdd}
T {idle branch switch, twin of MUP} 2460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MDN L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l93 lab=vctrl}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l94 lab=dn}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l95 lab=sn}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l96 lab=vss}
T {dn switch, channel charge near that of MUP} 2860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MDNI L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 lab=vbuf}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=dnb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l99 lab=sn}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {idle branch switch, twin of MDN} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MSNKC L=0.3 W=80 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l101 lab=sn}
C {devices/lab_pin.sym} 380 900 0 0 {name=l102 lab=vcn}
C {devices/lab_pin.sym} 420 930 0 0 {name=l103 lab=xn}
C {devices/lab_pin.sym} 420 900 0 0 {name=l104 lab=vss}
T {sink cascode, always on} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MSNK L=0.5 W=80 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 lab=xn}
C {devices/lab_pin.sym} 780 900 0 0 {name=l106 lab=vn}
C {devices/lab_pin.sym} 820 930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l108 lab=vss}
T {dn sink, vov about 0.12 V} 860 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MRS L=0.5 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l109 lab=xrs}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l110 lab=pref}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l112 lab=vdd}
T {replica source, a quarter of MSRC} 1260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MRSC L=0.3 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l113 lab=spr}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l114 lab=vcp}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l115 lab=xrs}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l116 lab=vdd}
T {replica source cascode, a quarter of MSRCC} 1660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MRSW L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l117 lab=rep}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l119 lab=spr}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l120 lab=vdd}
T {always-on copy of MUP at a quarter} 2060 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MRNW L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l121 lab=rep}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l123 lab=snr}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l124 lab=vss}
T {always-on copy of MDN at a quarter} 2460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MRNC L=0.3 W=20 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l125 lab=snr}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l126 lab=vcn}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l127 lab=xrn}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l128 lab=vss}
T {replica sink cascode, a quarter of MSNKC} 2860 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MRN L=0.5 W=20 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 lab=xrn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=vn}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
T {replica sink, a quarter of MSNK} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CR model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l133 lab=rep}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l134 lab=vss}
T {dominant pole of the replica loop, about 4 pF} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MVN L=0.5 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l135 lab=xv}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l136 lab=vn}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l138 lab=vss}
T {sink reference, 1/16 of MSNK} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MVNC L=0.3 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l139 lab=vn}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l140 lab=vcn}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l141 lab=xv}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l142 lab=vss}
T {sink reference cascode, 1/16 of MSNKC} 1260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MBASE L=0.5 W=7.6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l143 lab=vn}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l144 lab=pref}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l146 lab=vdd}
T {half the sink bias from the code-scaled reference} 1660 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=MA1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l147 lab=pa}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l148 lab=rep}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l149 lab=tna}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l150 lab=vss}
T {lvt pair works from about 0.7 V up} 2060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MA2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l152 lab=vq}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l153 lab=tna}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l154 lab=vss}
T {reads vctrl through RQ and CQ, since a replica held to vbuf can latch with vbuf near a rail} 2460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1200 0 0 {name=MA3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l155 lab=pa}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l156 lab=pa}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l158 lab=vdd}
T {folds the nmos pair current into vn, lvt for headroom} 2860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MA4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l159 lab=vn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l160 lab=pa}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l162 lab=vdd}
T {mirror output into vn} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MA5 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l164 lab=rep}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l165 lab=tpa}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l166 lab=vdd}
T {lvt pair works up to about 0.9 V at 1.71 V} 460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MA6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l167 lab=vn}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l168 lab=vq}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l169 lab=tpa}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l170 lab=vdd}
T {twin of MA5, drain into vn} 860 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=MB5 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l171 lab=pc}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l172 lab=vctrl}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l173 lab=tnb}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l174 lab=vss}
T {nmos half covers the upper range, long against dibl offset} 1260 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1500 0 0 {name=MB6 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l175 lab=vbuf}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l176 lab=vbuf}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l177 lab=tnb}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l178 lab=vss}
T {twin of MB5, unity feedback} 1660 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=MB7 L=1 W=24 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l179 lab=pc}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l180 lab=pc}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l182 lab=vdd}
T {lvt mirror leaves the nmos pair vds at 1.3 V in} 2060 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1500 0 0 {name=MB8 L=1 W=24 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l183 lab=vbuf}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l184 lab=pc}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l186 lab=vdd}
T {twin of MB7} 2460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1500 0 0 {name=MB9 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l187 lab=nc}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l188 lab=vctrl}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l189 lab=tpb}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l190 lab=vdd}
T {pmos half covers the lower range} 2860 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MB10 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l191 lab=vbuf}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l192 lab=vbuf}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l193 lab=tpb}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l194 lab=vdd}
T {twin of MB9, unity feedback} 60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MB11 L=1 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l195 lab=nc}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l196 lab=nc}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l198 lab=vss}
T {mirror load, three times the tail at the same vgs} 460 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MB12 L=1 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l199 lab=vbuf}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l200 lab=nc}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l202 lab=vss}
T {twin of MB11} 860 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CB model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l203 lab=vbuf}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l204 lab=vss}
T {holds vbuf through a switching edge, about 2 pF} 1260 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MHI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l205 lab=holdb}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l206 lab=hold}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l208 lab=vdd}
T {hold inverter} 1660 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MHJ L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l209 lab=holdb}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l210 lab=hold}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l212 lab=vss}
T {hold inverter pull-down} 2060 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MHT L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l221 lab=dtop}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l222 lab=holdb}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l224 lab=vdd}
T {divider switches, on only in hold} 60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 2100 0 0 {name=RHT L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l225 lab=dtop}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l226 lab=vctrl}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l227 lab=vss}
T {vdd/2 divider, 40 kohm keeps its time constant with C1 near 0.2 us} 460 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 2100 0 0 {name=RHB L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l228 lab=vctrl}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l229 lab=dbot}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l230 lab=vss}
T {twin of RHT} 860 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MHB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l231 lab=dbot}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l232 lab=hold}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l234 lab=vss}
T {divider switch, twin drop of MHT} 1260 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2100 0 0 {name=cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l235 lab=vctrl}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l236 lab=vss}
T {route to the filter} 1660 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2100 0 0 {name=cwire2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l237 lab=vbuf}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l238 lab=vss}
T {route between the idle switches and the buffer} 2060 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 2100 0 0 {name=RQ L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 2070 0 0 {name=l239 lab=vctrl}
C {devices/lab_pin.sym} 2400 2130 0 0 {name=l240 lab=vq}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l241 lab=vss}
T {about 190 kohm into CQ, a pole near 250 kHz} 2460 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2100 0 0 {name=CQ model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2070 0 0 {name=l242 lab=vq}
C {devices/lab_pin.sym} 2800 2130 0 0 {name=l243 lab=vss}
T {amplifier reference, so the replica loop never follows vctrl within a reference cycle or near the loop crossover} 2860 2150 0 0 0.2 0.2 {}
