* div2, flat as Magic extracts it, cut down to the devices the divider bench looks for
.subckt div2 inp inn en ib ip in qp qn vdd vss
X0 t1 ckp s1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 s1 ckp t1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X2 s2 ckn t2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X3 h1 ckn t1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X4 vdd qp vss sky130_fd_pr__res_high_po_1p41 l=2.96
X5 vdd in vss sky130_fd_pr__res_high_po_1p41 l=2.96
X6 vdd ip vss sky130_fd_pr__res_high_po_1p41 l=2.96
X7 vdd qn vss sky130_fd_pr__res_high_po_1p41 l=2.96
X8 ckp vb vss sky130_fd_pr__res_high_po_0p35 l=20
X9 ckp inp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
Cw0 ip in 7.4e-15
Cw1 ip vss 5.2e-15
.ends
