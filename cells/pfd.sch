v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2000 -1970 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -2000 -1940 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -2000 -1910 0 0 {name=p3 lab=hold}
C {devices/ipin.sym} -2000 -1880 0 0 {name=p4 lab=slip_clr}
C {devices/opin.sym} -2000 -1850 0 0 {name=p5 lab=up}
C {devices/opin.sym} -2000 -1820 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -2000 -1790 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -2000 -1760 0 0 {name=p8 lab=dnb}
C {devices/opin.sym} -2000 -1730 0 0 {name=p9 lab=slip}
C {devices/iopin.sym} -2000 -1700 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -2000 -1670 0 0 {name=p11 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=qup}
T {phase flop on ref, d tied high; four flops drive qup together, so their timing mismatch averages} 60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 -20 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} 310 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 310 20 0 0 {name=l7 lab=rstb}
C {devices/lab_pin.sym} 490 -20 0 0 {name=l8 lab=qdn}
T {phase flop on fb, twin of xup} 460 50 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 800 0 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 -20 0 0 {name=l9 lab=qup}
C {devices/lab_pin.sym} 740 20 0 0 {name=l10 lab=qdn}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 lab=both}
T {both flops set; this gate, xrst and the flops' reset-to-Q are the reset delay against the dead zone} 860 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 2000 0 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l16 lab=both}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l17 lab=hold}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l18 lab=rstb}
T {hold keeps both flops in reset, nor2_2 for the eight reset pins} 2060 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2400 0 0 0 {name=xupi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l19 lab=qup}
C {devices/lab_pin.sym} 2440 0 0 0 {name=l20 lab=nup}
T {light load on the flop output} 2460 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2800 0 0 0 {name=xupo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l21 lab=nup}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l22 lab=up}
T {drives the idle pmos switch, twice the gate of the nmos one} 2860 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 300 0 0 {name=xupbi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 300 0 0 {name=l23 lab=qup}
C {devices/lab_pin.sym} 40 300 0 0 {name=l24 lab=nupb}
T {three stages to upb, so the pmos switch turns on with the nmos one} 60 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 400 300 0 0 {name=xupbj VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 300 0 0 {name=l25 lab=nupb}
C {devices/lab_pin.sym} 440 300 0 0 {name=l26 lab=pupb}
T {middle stage of upb, inv_2 for speed} 460 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 800 300 0 0 {name=xupbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 300 0 0 {name=l27 lab=pupb}
C {devices/lab_pin.sym} 840 300 0 0 {name=l28 lab=upb}
T {drives the pmos output switch} 860 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 300 0 0 {name=xdni VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l29 lab=qdn}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l30 lab=ndn}
T {mirror of the up path} 1260 350 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1600 300 0 0 {name=xdno VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l31 lab=ndn}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l33 lab=dn}
T {with xdno1, a nand2 of three units: its dn edges balance the up switch's charge at zero offset} 1660 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2000 300 0 0 {name=xdnbi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l34 lab=qdn}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l35 lab=ndnb}
T {three stages, so the idle switch opens after dn closes} 2060 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2400 300 0 0 {name=xdnbj VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l36 lab=ndnb}
C {devices/lab_pin.sym} 2440 300 0 0 {name=l37 lab=pdnb}
T {middle stage of dnb, matches xupbj} 2460 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2800 300 0 0 {name=xdnbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 300 0 0 {name=l38 lab=pdnb}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l39 lab=dnb}
T {drives the idle nmos switch} 2860 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=xclr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 600 0 0 {name=l40 lab=slip_clr}
C {devices/lab_pin.sym} 40 600 0 0 {name=l41 lab=clrb}
T {slip_clr active high} 60 650 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1600 600 0 0 {name=xany VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l48 lab=qup}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l50 lab=slip}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l51 lab=upany}
T {slip feeds back, so the flag sticks} 1660 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2000 600 0 0 {name=xslate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1910 580 0 0 {name=l52 lab=fb}
C {devices/lab_pin.sym} 1910 600 0 0 {name=l53 lab=upany}
C {devices/lab_pin.sym} 1910 620 0 0 {name=l54 lab=clrb}
C {devices/lab_pin.sym} 2090 580 0 0 {name=l55 lab=slate}
T {fb finds qup set: ref led by more than a clock-to-Q and an or2} 2060 650 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 2400 600 0 0 {name=xearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 580 0 0 {name=l56 lab=qdn}
C {devices/lab_pin.sym} 2340 620 0 0 {name=l57 lab=slip}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l58 lab=dnany}
T {slip feeds back into the early sample too} 2460 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2800 600 0 0 {name=xsearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 580 0 0 {name=l59 lab=ref}
C {devices/lab_pin.sym} 2710 600 0 0 {name=l60 lab=dnany}
C {devices/lab_pin.sym} 2710 620 0 0 {name=l61 lab=clrb}
C {devices/lab_pin.sym} 2890 580 0 0 {name=l62 lab=searly}
T {ref finds qdn set: the twin of xslate for an fb lead} 2860 650 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 900 0 0 {name=xslip VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 880 0 0 {name=l63 lab=slate}
C {devices/lab_pin.sym} -60 920 0 0 {name=l64 lab=searly}
C {devices/lab_pin.sym} 60 900 0 0 {name=l65 lab=slip}
T {sticky flag out} 60 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 900 0 0 {name=cwire1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l75 lab=ref}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l76 lab=vss}
T {ref route into the pfd} 1660 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 900 0 0 {name=cwire2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l77 lab=fb}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l78 lab=vss}
T {fb route into the pfd} 2060 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 900 0 0 {name=cwire3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l79 lab=up}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l80 lab=vss}
T {route to the pump} 2460 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 900 0 0 {name=cwire4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 870 0 0 {name=l81 lab=upb}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l82 lab=vss}
T {route to the pump} 2860 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=cwire5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l83 lab=dn}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l84 lab=vss}
T {route to the pump} 60 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1200 0 0 {name=cwire6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l85 lab=dnb}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l86 lab=vss}
T {route to the pump} 460 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 1500 0 0 {name=xup1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 1480 0 0 {name=l87 lab=ref}
C {devices/lab_pin.sym} -90 1500 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} -90 1520 0 0 {name=l89 lab=rstb}
C {devices/lab_pin.sym} 90 1480 0 0 {name=l90 lab=qup}
T {twin of xup, output shorted to qup} 60 1550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 1500 0 0 {name=xup2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 1480 0 0 {name=l91 lab=ref}
C {devices/lab_pin.sym} 310 1500 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 310 1520 0 0 {name=l93 lab=rstb}
C {devices/lab_pin.sym} 490 1480 0 0 {name=l94 lab=qup}
T {twin of xup, output shorted to qup} 460 1550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 1500 0 0 {name=xup3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 1480 0 0 {name=l95 lab=ref}
C {devices/lab_pin.sym} 710 1500 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 710 1520 0 0 {name=l97 lab=rstb}
C {devices/lab_pin.sym} 890 1480 0 0 {name=l98 lab=qup}
T {twin of xup, output shorted to qup} 860 1550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 1500 0 0 {name=xdn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 1480 0 0 {name=l99 lab=fb}
C {devices/lab_pin.sym} 1110 1500 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1110 1520 0 0 {name=l101 lab=rstb}
C {devices/lab_pin.sym} 1290 1480 0 0 {name=l102 lab=qdn}
T {twin of xdn, output shorted to qdn} 1260 1550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 1500 0 0 {name=xdn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 1480 0 0 {name=l103 lab=fb}
C {devices/lab_pin.sym} 1510 1500 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1510 1520 0 0 {name=l105 lab=rstb}
C {devices/lab_pin.sym} 1690 1480 0 0 {name=l106 lab=qdn}
T {twin of xdn, output shorted to qdn} 1660 1550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2000 1500 0 0 {name=xdn3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1910 1480 0 0 {name=l107 lab=fb}
C {devices/lab_pin.sym} 1910 1500 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1910 1520 0 0 {name=l109 lab=rstb}
C {devices/lab_pin.sym} 2090 1480 0 0 {name=l110 lab=qdn}
T {twin of xdn, output shorted to qdn} 2060 1550 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 800 1200 0 0 {name=xdno1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l111 lab=ndn}
C {devices/lab_pin.sym} 740 1220 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l113 lab=dn}
T {third unit of the dn driver, output shorted to dn} 860 1250 0 0 0.2 0.2 {}
