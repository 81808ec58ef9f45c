v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_high_po_0p69 is about 526 ohm of heads plus 471 ohm/um, res_high_po_1p41 about 278 ohm plus 230 ohm/um} 0 -500 0 0 0.3 0.3 {}
T {cap_mim_m3_1 is about 2.06 fF/um2 with its edges, and C1 is resized by MF} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -2000 -1970 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -2000 -1940 0 0 {name=p2 lab=vtune}
C {devices/iopin.sym} -2000 -1910 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=8.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=nz}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {4.46 kohm, sized with the measured Kvco, the pump's V/R reference uses this resistor type} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30.1 L=30.1 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=nz}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=vss}
T {37 pF, 20 plates keep each near 1.9 pF} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 800 30 0 0 {name=l7 lab=vss}
T {0.5 pF ripple shunt} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=R3 L=1.38 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l8 lab=vctrl}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l9 lab=vtune}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=vss}
T {595 ohm, the wide body keeps it short} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C3 model=cap_mim_m3_1 W=15.3 L=15.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l11 lab=vtune}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l12 lab=vss}
T {0.48 pF, the varactor adds about 0.53 pF} 1660 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 0 0 0 {name=cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l13 lab=vtune}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l14 lab=vss}
T {route to the varactors} 2060 50 0 0 0.2 0.2 {}
