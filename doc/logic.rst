Control logic
=============

The logic (rtl/, top farq_logic) starts the PLL, chooses the oscillator band,
watches lock and trims the four output converters. It runs on clk, a quarter of
the 250 MHz reference, and counts fb in one extra domain: a 3-bit Gray counter
clocked by fb and read in the clk domain through a two-flop synchroniser. The
slip flag and the detector decision also pass through two flops. rst_n resets
every flip-flop at once, and the clk domain leaves reset two clk edges after
rst_n rises.

Start-up and band search
------------------------

After reset, or when run is set again, the logic enables the bias, oscillator
and dividers with hold asserted and waits 64 clk. A window counts fb for 128 clk
after 8 clk of settling, so a locked loop counts 512 and one count is 0.2 %
(7.8 MHz at the oscillator). The search is a 3-step binary search from band 4,
keeping a band whose count is below 512, followed by one window on the
neighbouring band across the target. The band whose count lies nearer 512 is
kept, the band of the binary search on a tie, and the other one becomes the
alternate. Every band change happens while hold is asserted, and the chosen
band stays under hold for 16 clk before release.

Hold and lock
-------------

The logic releases hold by driving hold low. The analog side opens the vdd/2
switch and the pump at once, and the PFD leaves reset on the next reference edge
by itself. Lock detection starts 64 clk after release and runs windows back to
back. Lock is asserted after two successive windows within 1 count of 512 with
no slip. It is lost on a count more than 2 away from 512 or on slip in two
successive windows. slip_clr is asserted during hold and the settling part of
every window, so each window sees only its own slips.

On loss of lock the search runs again when auto_recal is set. Otherwise the loop
gets eight windows to lock again at the same band and fails if it does not. Acquisition gives up
after eight windows, tries the alternate band once, and then asserts cal_fail
and returns to the nearer band with the loop closed 64 clk later. Every state
has a bound. The longest path, two full acquisitions, asserts cal_fail 3056 clk
(48.9 us) after reset in the stalled case of the logic bench.

Trim
----

The trim starts once the loop is locked when trim_en is set and neither codes
nor detector are forced. It trims each output's duty first (det_sel[2] low,
output against vdd/2), then the skews of ck90, ck180 and ck270 (det_sel[2] high,
two adjacent spacings), and repeats the skew pass until no code moves, at most
six passes. ck0 is the reference and keeps its skew code. For each code the
logic runs a 5-step binary search in each chop state, so it finds the code where
det flips twice, and sets the midpoint of the two, which cancels the detector's
offset. Each decision waits 32 clk, and 64 clk after a change of output or
chop state, because the averaging ladder settles with a time constant near
170 ns. A trim abandoned on loss of lock restores the code it was searching.
det high means the output is late or its duty above half, and a higher code
delays the output or raises its duty.

Ports
-----

Every output leaves the logic from a flip-flop, with no gate between the flop
and the port, so no output can glitch at a clk edge. en, hold, slip_clr and
lock are decoded from the sequencer's next state and the window's next settling
flag into their own flops, so they change on the clk edge that changes the
state and every timing above holds to the clk. det_sel and det_chop are
registered after the choice between the trim and the detector register, so they
follow the trim one clk later. That is the edge on which the trim's code loads
reach the code registers, and the trim's waits of 32 and 64 clk still count
from the last change the detector sees. A forced selection reaches the port one
clk after its write.

======== ===== ============================================================
port     width function
======== ===== ============================================================
clk      in    62.5 MHz control clock, ref/4
rst_n    in    asynchronous reset, active low
addr     in 4  register address
wdata    in 8  register write data
we       in    write strobe, sampled on the rising clk edge
rdata    out 8 register read data, registered (valid one clk after addr)
lock     out   lock status
fb       in    feedback clock from the divider chain
det      in    detector decision
slip     in    sticky slip flag of the PFD
en       out   bias, oscillator and divider enable
band     out 3 oscillator band
hold     out   vctrl to vdd/2, PFD in reset, pump open
slip_clr out   clears the slip flag
icp      out 2 pump current setting
p        out 3 divider setting, P = 8 + p
skew0-3  out 5 skew trim of ck0 to ck270
duty0-3  out 5 duty trim of ck0 to ck270
det_sel  out 3 detector output (bits 1:0) and mode (bit 2 high for skew)
det_chop out   detector chop state
======== ===== ============================================================

Registers
---------

Writes take effect on the clk edge that samples we. A write from the host wins
over the logic's own update in the same cycle. The band, codes and detector
select can be forced: with the force bit set, the logic stops writing that
register and the host's value drives the port. force_band also skips the search.

======= =========== ====== ======= =====================================================
address name        access reset   contents
======= =========== ====== ======= =====================================================
0x0     control     RW     0x07    bit 0 run, 1 auto_recal, 2 trim_en, 3 force_band,
                                   4 force_trim, 5 force_det, 7:6 spare
0x1     ratio       RW     0x00    bits 2:0 p
0x2     band        RW     0x04    bits 2:0 band in use
0x3     icp         RW     0x01    bits 1:0 icp
0x4     status      R      0x00    bit 0 lock, 1 cal_fail, 2 slip in the last window,
                                   3 trim_done, 7:4 state
0x5     count_low   R      0x00    bits 7:0 of the last window's count
0x6     count_high  R      0x00    bits 1:0 hold bits 9:8 of the count
0x7-0xa skew0-3     RW     0x10    bits 4:0 skew code of ck0 to ck270
0xb-0xe duty0-3     RW     0x10    bits 4:0 duty code of ck0 to ck270
0xf     detector    RW     0x00    bits 2:0 det_sel and bit 3 det_chop when forced;
                                   bit 4 reads det
======= =========== ====== ======= =====================================================

The state field reads 0 off, 1 start, 2 search, 3 release, 4 acquire, 5 locked,
6 hold before a retry or failure, and 7 failed. Clearing run stops the PLL
(state 0) and clears cal_fail, and setting it again starts from the beginning.

Verification
------------

The logic bench (farq/benches/logic.py, `make logic`) runs the cases of
tests/logic/logic_cases.py in cocotb on Icarus at 1 ps resolution, around the
testbench tests/logic/logic_bench.sv. cocotb writes one word each clk period
that tells the testbench where the fb rises of that period fall, and reads
every output on one 64-bit bus, so it wakes once a period. The plant
(farq/plant.py, stepped on plain floats) draws fb from the cycle-by-cycle loop of the model with the band
tables and oscillator figures of the vco bench at each corner
(tests/cases/logic), imposes the pump's range of 0.2 V to vdd - 0.2 V on the
filter, and draws det from the detector model (farq/model/detector.py), whose
averaging ladder and chopping follow the qdet schematic. Every case also
checks that no output is unknown after reset and that the band never moves
without hold. The same bench runs the Icarus reset test (tests/logic/reset_tb.sv),
Verilator lint, a Yosys synthesis and a check of the output registers. For the
check Yosys synthesises the logic flat, and every bit of every output port must
be driven by a flip-flop's Q or a constant. Any other driver is listed and
counts as one failed check of the bench. pytest runs the same check on a small
planted module (tests/cases/logic/decoded_output.sv), where it must report an
output decoded from a counter and an input passed straight to an output. The
results below are from a development run of
`signoff sim signoff/farq.toml logic --corner tt_27c_1v80` on commit e41ad03,
with band tables from the repaired oscillator's vco bench runs at commit 92de5ef.
Every outcome is the same as at commit 0665277, before the outputs were
registered.

========================== =============================================================================== ======
case                       outcome                                                                         result
========================== =============================================================================== ======
cold_start_tt_27c_1v80     lock on band 4 after 976 clk (15.6 us), vctrl 0.994 V                           pass
cold_start_ss_125c_1v71    lock on band 6 after 976 clk, vctrl 0.916 V                                     pass
cold_start_ff_m40c_1v89    lock on band 2 after 976 clk, vctrl 0.951 V                                     pass
between_bands_upper        target 75 MHz above band 3 and 15 MHz below band 4, lock on band 4              pass
between_bands_lower        target 15 MHz above band 3 and 75 MHz below band 4, lock on band 3              pass
no_band_reaches            cal_fail after 1672 clk, loop closed at band 7                                  pass
dead_oscillator            cal_fail after 1672 clk, loop closed at band 7                                  pass
stalled_high               band 4 counts 514 to 515, band 3 tried, cal_fail after 3056 clk, back at band 4 pass
slip_recalibrates          lock lost on slip with counts of 511, new search, lock again                    pass
slip_without_recalibration lock lost on slip with counts of 511, no search, cal_fail                       pass
drift_after_lock           lock lost after 265 MHz of drift with vctrl at 1.6 V, lock again on band 7      pass
trim_with_offset           15 mV offset, spacing error 0.60 to 0.20 deg, duty error 1.20 to 0.10 %         pass
trim_wide                  spacing error 6.00 to 0.70 deg, duty error 3.50 to 0.20 %                       pass
registers                  reset values, write and read back, forced band, codes and detector select       pass
reset_during_search        outputs at their reset values at once, then lock on band 4                      pass
========================== =============================================================================== ======

The reset test found 0 unknown output bits in 592 checks, Verilator gave no
warning, Yosys mapped the logic to 1297 generic cells and every output bit came
from a flip-flop. The bench took 154 s on commit e41ad03, and 46 s with the
testbench word and the float plant in the clean-clone run of f28dbfd, with
every case note the same line for line.

The registered logic was also compared in Icarus with the logic of commit
bfe922a, whose controls were decoded after the flops, over 438936 clk of
random fb frequencies, slips, detector decisions, register writes and resets
that reached all eight states. Every output agreed in every clk cycle, except
det_sel and det_chop, which came exactly one clk later. This comparison is a
development run and is not kept as a test. The planted fault of the neighbour
window (tests/faults/neighbour_keeps_farther.patch), applied to a copy of
commit e41ad03, made 7 of the 15 cases fail in a development run of the bench.

Layout and timing
-----------------

The logic is placed and routed on sky130hd by the stock OpenROAD flow
(OpenROAD-flow-scripts in ``$FLOW_HOME``). flow/run.sh runs it from synthesis to
the finished block with the design configuration flow/config.mk and the
constraints flow/constraint.sdc, and keeps its work and results in build/flow,
which is never committed. Synthesis reads the RTL through the flow's slang front
end, which calls the read_slang command built into Yosys. The core is filled to
30 %. The flow repairs at the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95)
Liberty with 0.1 ns of setup and hold margin. Timing repair waits until the clock
tree is built (flow/post_cts.tcl), where the SDC is read again, because the port
delays count from the mean clock arrival at the registers (``at_mean_arrival`` of
signoff's sdc.tcl). Before global routing, flow/global_route.tcl keeps 90 %
of metal 1 free and routes signals on metal 1 to 4 and the clock on metal 3
and 4, because with the platform's 20 % the detailed router spent seven
iterations, the last two on 14 metal 1 shorts in one spot. Detailed routing
reuses the pin access points that global routing found. The flow's OpenMP
threads sleep when idle, because on a loaded machine global placement's
spinning threads tripled its CPU time.

The flow bench (farq/benches/flow.py, ``make flow``) runs the script and then
times the routed block at each corner alone, in one OpenROAD session a corner
(flow/timing.tcl). Each session extracts the wiring with OpenRCX and the kit's
max rules at slow or min rules at fast, reads the SDC and sets a 5 % derate,
early and late, on cells and nets. The routing violations are the entries of
the detailed router's DRC report, which must agree with the count in its log,
plus the nets that break the antenna rules in check_antennas on the final
block. Cells, area and utilisation come from the flow's final metrics. The bench
fails when the flow stops, when a report is missing or when a line cannot be
read.

======================= ======================= ===========================================================
ports or clock          budget                  reason
======================= ======================= ===========================================================
clk                     16 ns period            the reference over 4
fb                      3.5 ns period           the highest band at ff, 4.54 GHz, over 16
fb to clk               at most 3.5 ns, no hold the Gray counter is read through a two-flop synchroniser,
                                                and one fb period keeps its bits within one count
addr, wdata, we         0 to 8 ns in            the register port has no budget of its own, so the host
                                                takes half the period
rdata, lock             0 to 8 ns out           as the inputs
controls to the analog  0 to 12 ns out          hold and slip_clr must reach the PFD by the next
                                                reference edge, 4 ns after clk
det, slip               at most 4 ns, no hold   both enter through two-flop synchronisers
rst_n                   at most 4 ns, no hold   released through the reset synchroniser, and to the fb
                                                counter while the oscillator is stopped
======================= ======================= ===========================================================

The input and output delays count from the mean clock arrival at the
registers. Inputs are driven by a buf_2 and every output carries 20 fF, both
estimates.

The figures below are from a development run of ``signoff sim
signoff/farq.toml flow --corner tt_27c_1v80`` on commit e41ad03, the first with
every output registered.

============================ ========= ======== ========
figure                       limit     slow     fast
============================ ========= ======== ========
setup slack (flow_setup)     ≥ 0 ns    1.984    3.047
hold slack (flow_hold)       ≥ 0 ns    0.334    0.146
antenna violations, nets               0        0
============================ ========= ======== ========

================================== ====== ==========
figure                             limit  value
================================== ====== ==========
violations (flow_violations)       0      0
routing DRC violations                    0
cells, 511 of them tap cells              2078
area of the cells                         14046 um2
utilisation of the core                   37.1 %
================================== ====== ==========

Every path to an output port now starts at a flip-flop. The least setup slack
at slow is on duty1[4] (1.984 ns), whose flop resets to one (dfstp_1, 1.34 ns
from clock to output) and drives the port through the output buffer within the
4 ns budget, and the fb counter's own loop (1.985 ns) and the det and slip
synchronisers (1.992 ns) follow. With the controls decoded after the flops, at
commit dae1ada, slip_clr set it at 0.355 ns through the timer's compare. The
least hold slack at the fast corner is on the removal checks of the reset
synchroniser's output (0.146 ns) and then on wdata into the ratio register
(0.167 ns). The block is about 199 um square. The run took 294 s of wall time
on 2 cores beside other work (a load average of 4 to 5 on 8 cores), of which
the flow took 292 s, global routing 36 s and detailed routing 201 s in seven
iterations. doc/img/logic_routed.png shows metal 1 to metal 5 of the block
routed in that run and is drawn by ``make flow-plot`` from the flow's GDS.

With the routing hook above, the flow bench of the clean-clone run of f28dbfd
gave the same placement, cells, area and utilisation, with 1.965 and 3.046 ns
of setup slack and 0.335 and 0.147 ns of hold slack at slow and fast. The
least setup slack is now on the slip input into its synchroniser, whose wire
from the port follows the new global routes. Detailed routing took four
iterations (357, 109, 73 and 11 violations, then none), and the flow 226 s of
the bench's 230 s of wall time on 2 threads. The plot above was not drawn
again.
