Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the specification and the plan. Each fault was shown
with a failing case worked by reading and arithmetic, and each was fixed in
the plan with no limit eased. A second review of the revised plan found six
further cases. Later changes to the architecture are reviewed the same way.

Where a bench is marked as not yet built, the fault is covered in the plan
only, and the bench stands on the pending list until it runs.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 6 30 26

   * - Case
     - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop filter margin
     - The earlier filter (Icp 400 uA, R1 8 kohm, C1 16 pF, C2 1 pF, R3
       10 kohm, C3 0.5 pF, 160 MHz/V) crosses at 4.5 MHz with 49.8 degrees,
       46.5 with the sampling delay and 40.6 with 0.3 pF of varactor on vtune.
     - high
     - The filter is resized with the vtune capacitance and the sampling
       delay counted (Icp 305 uA, R1 7.5 kohm, C1 22 pF, C2 0.3 pF, R3
       1 kohm, C3 0.1 pF), which gives 63 degrees at 4.8 MHz and at least 59
       degrees over the R, C, Kvco and varactor spreads. Icp is a fraction of
       vdd across a res_high_po matched to R1. The bandwidth is the open-loop
       unity-gain frequency.
     - tests/test_loopgain.py holds both filters and the spreads to these
       figures. The model bench at three corners, with the vtune capacitance
       measured by the vco bench, is not yet built.
   * - R2
     - Band search lands a full step away
     - A 3-step binary search can end on a band 80 MHz from the target while
       its neighbour is 10 MHz away, for about 29 % of target positions at tt.
     - high
     - One more count window on the neighbouring band, keeping the band whose
       count is nearer 512. Kvco is sized by the reach rule.
     - The logic bench case (a grid 75 MHz above and 15 MHz below the target)
       is not yet built. The vco bench prints the drift from -40 to 125 °C
       at fixed band and vtune.
   * - R3
     - Hold leaves the loop closed
     - With fb 5 to 10 % off, the PFD drives about Icp/2 into the vdd/2
       divider, so holding one count would need 245 ohm and the search
       decides on noise.
     - high
     - Hold also keeps the PFD in reset and the pump open. On release the
       switch opens first and the PFD is freed on the next reference edge.
     - The pump bench holds vctrl within 10 mV for 2 µs with fb 5 % off. The
       logic bench check that hold implies PFD reset is not yet built.
   * - R4
     - Lock detection misses a pinned vctrl
     - A loop stalled 20 MHz high counts 514 to 515 in every window, which is
       neither lock nor failure, and acquisition waits forever.
     - high
     - A sticky slip flag is sampled from UP or DN 1 ns after the reference
       edge. Lock requires no slip, and loss of lock is slip in two windows
       or a count beyond ±2. Acquisition times out after 8 windows, tries the
       other neighbour, then raises cal_fail.
     - The logic bench cases (band reachable only outside the vctrl window,
       slow drift after lock, dead VCO) are not yet built. The pump bench
       tests the slip flag.
   * - R5
     - Detector offset and sign
     - The xor2_1 arcs differ by up to 90 ps, so XOR of I and Q against vdd/2
       reads exact quadrature 17 to 49 degrees off, and a pair 180 degrees
       apart gives no sign.
     - high
     - Two identical XOR paths compare adjacent spacings with the earlier
       phase on the same pin, and every decision is chopped. Duty is each
       output's average against vdd/2. No output is trimmed against the
       opposite phase, and the skew pass repeats until no code moves.
     - The qdet bench (known skews and duties in both input orders, with a
       10 mV comparator offset copy) and the quad bench are not yet built.
   * - R6
     - PFD on-time
     - The UP and DN overlap is 0.39 to 0.49 ns at tt and 0.82 to 0.96 ns at
       ss, so 8 % pump mismatch gives 39 to 85 ps of static phase error
       against 40 ps.
     - high
     - The reset delay is kept no longer than the dead-zone check needs at
       ss, and a replica loop holds pump mismatch within 3 % over vctrl 0.5
       to 1.3 V. The budget is 21.5 ps at tt and 33.5 ps at ss.
     - The pump bench prints the overlap beside the static phase error at
       vctrl 0.5, 0.9 and 1.3 V, at three corners and in 8 mismatch samples.
   * - R7
     - CI time
     - The planned trim transient takes about 3 hours a sample, and the loop
       run is likely over 30 minutes a corner.
     - high
     - The quad bench is split into short runs with the full trim transient
       as a make target. The whole IP on transistors ran at about 7300 s of
       CPU a simulated microsecond in a development run of the loop bench
       at tt_27c_1v80 (74 minutes for 0.6 µs), and at 6300 to 6500 s in the
       CI run, so
       the loop bench splits as the specification allows: a settling run from
       200 ps with the oscillator and dividers fitted at the corner, and 40
       reference cycles of the whole IP from a 20 ps offset.
     - Every bench logs its wall time. The loop bench records its CPU time a
       microsecond. The quad bench is not yet built.
   * - R8
     - Band overlap at the low bands
     - A 3.62 to 4.38 GHz span at 160 MHz/V leaves 23 MHz of least overlap
       at cap high and 13 MHz at hot ss against the 20 MHz row.
     - medium
     - The span is 3.70 to 4.30 GHz in 60 MHz steps with Kvco of about
       220 MHz/V (raised further in S4), for about 110 MHz of overlap.
     - The vco bench prints every adjacent overlap at three corners and at
       ss_125c_1v71.
   * - R9
     - Pump buffer range
     - At 1.71 V no single-type input pair follows vctrl from 0.5 to 1.3 V,
       and a 0.15 V buffer offset adds 20 to 30 ps of static phase error.
     - medium
     - The idle-branch buffer has a complementary input pair.
     - The pump bench prints the buffer's tracking error at vctrl 0.5 and
       1.3 V at ss_125c_1v71.
   * - R10
     - Stacked CML clock inputs
     - DC-coupled from the divide-by-2, the clock pair of a stacked latch
       has about 0.08 V across it and the off device leaks 4 to 8 %.
     - low
     - Clock inputs are level-shifted or AC-coupled where latches stack.
     - The divider bench margin row at three corners.
   * - R11
     - Power arithmetic
     - The retimer and fb converter were listed at 2.5 mW for 2.0 mA, which
       is 3.6 mW.
     - low
     - The power table is corrected to 29.8 mW against 36 mW.
     - loop.power_mw at tt from the loop bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 32 32 26

   * - Case
     - Name
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Divider chain delay
     - The delay through the 2/3 chain can spread over more than one
       retimer period, so the retimer can sample the wrong cycle.
     - The MMD output is the first cell's modulus output, which is latched
       on the 2 GHz clock, and the retimer samples it on the falling Q edge.
     - The divider bench prints the setup and hold margin (246 and 204 ps in the CI run at
       tt_27c_1v80). A development sweep of R by +-20 % and C by +-11.5 % at tt kept
       at least 203 ps of setup and 189 ps of hold.
   * - S2
     - XOR averages align pulse centres
     - An XOR average measures the spacing between pulse centres, so a duty
       error reads as a spacing error.
     - The detector gates each XOR with the earlier clock, and quadrature is
       measured on rising edges.
     - The quad bench is not yet built.
   * - S3
     - Bank switch drains above vdd
     - The drains of bank switches that are off swing above vdd.
     - Off drains are biased at vdd/2 through res_high_po.
     - The vco bench fails when a drain exceeds the PDK's voltage rating.
   * - S4
     - Band reach at low Kvco and supply
     - At the lowest Kvco and supply a band cannot move by the reach rule's
       ±80 MHz within vtune 0.5 to 1.3 V.
     - Kvco is raised. The vco bench measures 326 to 392 MHz/V at the three
       corners, and the varactor bias tracks temperature, which holds the
       drift within 14 MHz there. With the full 35 MHz drift allowance the
       upward reach at ss_125c_1v71 is 80.5 MHz against 91 MHz, and at two
       crossings of the corner ranges the rule fails even with the measured
       drift. The case stays open on the pending list.
     - The vco bench prints the reach and the temperature drift.
   * - S5
     - Chopped one-bit decisions
     - Chopping single-bit decisions does not cancel the comparator offset.
     - The trim finds the flip code in each chop state and sets the
       midpoint of the two.
     - The logic is not yet built.
   * - S6
     - Slip flag misses a leading fb
     - A slip flag sampled 1 ns after the reference edge misses fb leading
       by up to 3 ns.
     - A second flop samples DN on the undelayed reference edge.
     - The pump bench tests slip of both signs.
