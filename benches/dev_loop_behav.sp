* FARQ behavioural loop: lock from a 200 ps phase offset
** development deck of the behavioural loop, which no bench runs (the loop bench's
** --top behavioural writes its own): run it from benches/ as it stands
.include ../netlist/farq_behav.spice
.param vdd=1.8 vpreset=0.8231
.temp 27
.options method=trap

* supply and static controls: band 4, icp 01, P = 8, trims at mid code
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
ven en 0 {vdd}

* hold resets the phase detector at the start
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* reference and control clock through 50 ohm
* The first reference crossing comes 200 ps ahead of the first fb edge, which the loop
* bench's pre-run finds at 2.66471 ns on these models.
vref ref_source 0 pulse(0 {vdd} 2.414713n 100p 100p 1.9n 4n)
vclk clk_source 0 pulse(0 {vdd} 2.414713n 100p 100p 7.9n 16n)
rref ref_source ref 50
rclk clk_source clk 50

x1 ref en hold 0 hi 0 0 0 hi 0 0 0
+ 0 0 0 0 hi 0 0 0 0 hi
+ 0 0 0 0 hi 0 0 0 0 hi
+ 0 0 0 0 hi 0 0 0 0 hi
+ 0 0 0 0 hi 0 0 0 0 hi
+ 0 0 0 0 clk
+ ck0 ck90 ck180 ck270 fb slip det vdd 0 farq

* loads
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f
cfb fb 0 10f
cslip slip 0 10f
cdet det 0 10f

* filter preset
.ic v(x1.vctrl)={vpreset} v(x1.vtune)={vpreset} v(x1.xlpf.n1)={vpreset}

.save v(ref) v(fb) v(x1.tp) v(x1.tn) v(x1.vctrl) v(x1.vtune) v(x1.up) v(x1.dn) i(vdd)
.control
set num_threads=1
tran 1p 602.414713n 0 5p
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.dat v(ref) v(fb) v(x1.tp) v(x1.tn) v(x1.vctrl) v(x1.vtune) v(x1.up) v(x1.dn) i(vdd)
quit
.endc
.end
