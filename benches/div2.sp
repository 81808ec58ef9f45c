* div2 bench, {run}
** by hand: give each braced field a value and each .param that farq/benches/div2.py sets
** (fraction, tankcm, fin, amp and the c_ load capacitances), and include a corner's
** header.spice and its cells.spice below the title
* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}

* tail reference: the current of a copy of the bias cell's res_high_po string, held at the
* bias cell's fraction of vdd, is copied into ib
vfraction fraction 0 {fraction*vdd}
vcopy fraction copy 0
fcopy vdd reference vcopy 1
vmeter_ib reference ib 0

* tank drive: 250 ohm a side, the coil's parallel loss at 4 GHz (Q = 10 on 2 nH, about 500 ohm
* across the tank), which is what the coupling capacitors see at resonance
vtankp tankp 0 sin({tankcm} {amp} {fin})
vtankn tankn 0 sin({tankcm} {-amp} {fin})
rtankp tankp inp 250
rtankn tankn inn 250
xdiv2 inp inn en ib ip in qp qn vdd vss div2

* clock inputs that each output drives in the IP, as measured capacitances
cload_ip_mmd ip vss {c_mmd}
cload_ip_retime_twin ip vss {c_retime_twin}
cload_ip_c2c0 ip vss {c_c2c}
cload_ip_c2c180 ip vss {c_c2c}
cload_in_mmd in vss {c_mmd}
cload_in_retime_twin in vss {c_retime_twin}
cload_in_c2c0 in vss {c_c2c}
cload_in_c2c180 in vss {c_c2c}
cload_qp_mmd_twin qp vss {c_mmd_twin}
cload_qp_retime qp vss {c_retime}
cload_qp_c2c90 qp vss {c_c2c}
cload_qp_c2c270 qp vss {c_c2c}
cload_qn_mmd_twin qn vss {c_mmd_twin}
cload_qn_retime qn vss {c_retime}
cload_qn_c2c90 qn vss {c_c2c}
cload_qn_c2c270 qn vss {c_c2c}

* the master latch starts in one state, as noise would leave it, not balanced
.ic v(ip)={vdd} v(in)={vdd-0.3}

{copy}
.control
set num_threads=1
{analysis}
.endc
