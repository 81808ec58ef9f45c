* div2 as xschem writes it, cut down to the devices the divider bench looks for
.subckt div2 inp inn en ib ip in qp qn vdd vss
XRB1 vb ckp vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRL1P ip vdd vss sky130_fd_pr__res_high_po W=1.41 L=2.96 mult=1 m=1
XRL1N in vdd vss sky130_fd_pr__res_high_po W=1.41 L=2.96 mult=1 m=1
XRL2P qp vdd vss sky130_fd_pr__res_high_po W=1.41 L=2.96 mult=1 m=1
XRL2N qn vdd vss sky130_fd_pr__res_high_po W=1.41 L=2.96 mult=1 m=1
XM1C1 s1 ckp t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 mult=1 m=1
XM2C1 s2 ckn t2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 mult=1 m=1
.ends
