* div2, a hand-made flat netlist in the form of Magic's extraction: numbered devices, width-named
* load resistors (one in two pieces, two turned round), wire capacitors and no cwire
.subckt div2 inp inn en ib ip in qp qn vdd vss
X0 enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X1 enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X2 ib ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X3 ib enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X4 vb vdd vss sky130_fd_pr__res_high_po w=0.35 l=16 mult=1 m=1
X5 vbot vb vss sky130_fd_pr__res_high_po w=0.35 l=24 mult=1 m=1
X6 vbot en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X7 ckp inp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 MF=1 m=1
X8 vb ckp vss sky130_fd_pr__res_high_po w=0.35 l=20 mult=1 m=1
X9 ckn inn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 MF=1 m=1
X10 vb ckn vss sky130_fd_pr__res_high_po w=0.35 l=20 mult=1 m=1
X11 ip vdd vss sky130_fd_pr__res_high_po w=1.41 l=3.51
X12 vdd in vss sky130_fd_pr__res_high_po_1p41 l=3.51
X13 in qn s1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X14 ip qp s1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X15 in ip h1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X16 ip in h1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X17 s1 ckp t1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X18 h1 ckn t1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X19 t1 ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=22 m=22
X20 vdd qp vss sky130_fd_pr__res_high_po_1p41 l=3.51
X21 qn a_n1210_388# vss sky130_fd_pr__res_high_po_1p41 l=1.755
X22 vdd a_n1210_388# vss sky130_fd_pr__res_high_po_1p41 l=1.755
X23 qn ip s2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X24 qp in s2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X25 qn qp h2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X26 qp qn h2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X27 s2 ckn t2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X28 h2 ckp t2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X29 t2 ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=22 m=22
Cw0 ip vss 1.42e-14
Cw1 in vss 1.46e-14
Cw2 qp vss 1.39e-14
Cw3 qn vss 1.44e-14
Cw4 ckp vss 5.1e-15
Cw5 ckn vss 5.3e-15
Cw6 ip in 1.2e-15
Cw7 qp qn 1.1e-15
Cw8 a_n1210_388# vss 8e-16
Cw9 s1 vss 2.2e-15
Cw10 s2 vss 2.1e-15
Cw11 vb vss 3e-15
.ends div2
