Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the specification and the plan. Each fault was shown
with a failing case worked by reading and arithmetic, and each was fixed in
the plan with no limit eased. A second review of the revised plan found six
further cases. Later changes to the architecture are reviewed the same way.

Where a bench is said to come with later work, the fault is covered in the plan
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
     - The loop-gain tests in pytest hold both filters and the spreads to
       these figures. The model bench measures the filter's impedance, the
       vtune capacitance and the pump at each corner and holds
       loop_bandwidth and phase_margin there.
   * - R2
     - Band search lands a full step away
     - A 3-step binary search can end on a band 80 MHz from the target while
       its neighbour is 10 MHz away, for about 29 % of target positions at tt.
     - high
     - One more count window on the neighbouring band, keeping the band whose
       count is nearer 512. Kvco is sized by the reach rule.
     - The logic bench cases between_bands_upper and between_bands_lower
       (75 MHz above one band and 15 MHz below the next, both ways). The vco
       bench prints the drift from -40 to 125 °C at fixed band and vtune.
   * - R3
     - Hold leaves the loop closed
     - With fb 5 to 10 % off, the PFD drives about Icp/2 into the vdd/2
       divider, so holding one count would need 245 ohm and the search
       decides on noise.
     - high
     - Hold also keeps the PFD in reset and the pump open. On release the
       switch opens first and the PFD is freed on the next reference edge.
     - The pump bench holds vctrl within 10 mV for 2 µs with fb 5 % off. In
       the logic bench the plant keeps the PFD in reset under hold, and every
       case checks that the band never moves without hold.
   * - R4
     - Lock detection misses a pinned vctrl
     - A loop stalled 20 MHz high counts 514 to 515 in every window, which is
       neither lock nor failure, and acquisition waits forever.
     - high
     - A sticky slip flag is sampled from UP or DN 1 ns after the reference
       edge. Lock requires no slip, and loss of lock is slip in two windows
       or a count beyond ±2. Acquisition times out after 8 windows, tries the
       other neighbour, then raises cal_fail.
     - The logic bench cases stalled_high, no_band_reaches,
       dead_oscillator, slip_recalibrates, slip_without_recalibration and
       drift_after_lock, each ending in a defined state with no unknown
       output. The pump bench tests the slip flag.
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
     - The logic bench cases trim_with_offset and trim_wide run the trim on
       the detector model. The qdet bench feeds known skews (88, 89, 91 and
       92 degrees) and duties (49 and 51 %) through 300 ohm in both input
       orders, with a copy that adds a 10 mV comparator offset, at three
       corners (rows qdet_null, qdet_offset_null, qdet_decisions and
       qdet_offset_decisions). The quad bench runs the trim on the cells in
       8 mismatch samples and prints all four spacings.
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
     - Every bench logs its wall time, and the pump, model and vco benches
       their CPU time. The loop bench records its CPU time a microsecond. The
       quad bench prints wall_s a sample.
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

Review of the first loop
------------------------

The landed first loop was read as a designer reads it (netlists of every
leaf cell, the lock and settling plots, the bench logs of a clean-clone CI
run and the pending list), with one probe run of the vco cell and two runs
of the ss settling deck. Each case was mended at its cause, and its test
stays in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 16 32 6 30 26

   * - Case
     - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Oscillator drifting after start-up
     - The varactor gate bias recovered with a time constant of about 37 ns
       through 4 kohm feeds, and the tank frequency fell 25 MHz over
       150 ns, so the whole-IP run at tt ended tracking it with 144 ps of
       phase error.
     - high
     - A stiff lvt gate bias (300 um at about 320 uA), 1.76 kohm feeds and
       off-drain bias resistors scaled to each bank bit, for about 7 % of
       tank swing.
     - vco_settling (at most 30 ns, worse of start-up and a band change) at
       every corner, and the settling tests in pytest.
   * - L2
     - A lock that is not phase lock
     - A flat phase error counted as lock wherever it lay, 144 ps included.
     - high
     - A locked cycle also lies within 40 ps of zero, the static phase
       error row's bound, besides counting 16 periods with the pump opposing
       any deviation.
     - pytest: flat trajectories at 144 and 42 ps of either sign are not
       locked, and ones at 38 and 0 ps are.
   * - L3
     - No lock at ss_125c_1v71
     - The whole-IP run ended with 0 locked cycles, its phase error climbing
       to 141 ps in a loop that rang. The loop bench's oscillator runs took a
       fixed 20 uA in place of the bias cell's current.
     - high
     - The oscillator's drift (L1) and the replica loop's ringing (L5) are
       mended, and the loop bench takes the oscillator, pump and filter from
       the model's characterisation at the corner with the bias cell's own
       currents. The whole IP then still ran 15 to 20 MHz below the
       characterised preset, because the varactors pump about 45 mV at twice
       the oscillation frequency onto vtune, which a stiff bench source had
       hidden. Every oscillator characterisation now reaches vtune through
       the loop filter cell. The run near lock lasts 36 cycles, past the
       oscillator's start-up kick.
     - lock and lock_typical at every corner.
   * - L4
     - A cycle of 15 oscillator periods
     - One cycle of the whole-IP run at tt counted 15 periods while its
       phase error moved by 5 ps.
     - medium
     - A tank edge that drifts across a reference edge gives 15 or 17 edges
       in a cycle with no slip. The periods of a cycle are the tank's phase
       advance between reference edges, which must agree with 16 times fb's
       own advance within a quarter period, or the run is rejected with the
       cycle named.
     - pytest: a trace with one tank crossing removed raises an error, a
       tank drifting across the reference edge still counts 16, and an fb
       edge dropped by the divider raises an error.
   * - L5
     - Replica loop takes the margin
     - The replica amplifier followed the spiky vctrl and moved the DN
       current with it, a path of about -2 pF and -24 uS at 5 MHz, so the
       settling run rang near 11 MHz at ss where the loop-gain function
       gave 64 degrees.
     - high
     - The replica amplifier reads vctrl through a 250 kHz low-pass. What
       remains, a plain 0.16 to 0.26 pF from 5 to 20 MHz, is in the model.
     - The model bench measures the vctrl path at 5 to 20 MHz at the lock
       vctrl and puts it in the loop, and the pump bench prints the charge
       against offset within 20 ps, at every corner. model_agreement.
   * - L6
     - Static phase error under mismatch
     - Mismatch sample 1 gave 56.9 ps at vctrl 1.3 V, fb leading.
     - high
     - Four flip-flops drive each of qup and qdn, so their mismatch
       averages, and the idle buffer runs at three times its current.
     - static_phase_error_mismatch, worst 30.1 ps in the pump bench's
       8 samples at tt.
   * - L7
     - Reach with drift
     - The upward reach at ss was 80.5 MHz against 91 MHz needed with the
       full 35 MHz drift allowance, and no bench kept a band over
       temperature.
     - medium
     - The bank and gate bias as changed for L1. The vco bench keeps the
       centre band from -40 to 125 °C at both supply ends.
     - vco_reach (least reach left at least 0 MHz) at every corner. With
       the plan's full 35 MHz allowance in place of the measured drift the
       rule still misses downward by 7.0 MHz at tt and 9.5 MHz at ff
       (clean-clone run of 92ae276), which the vco bench prints.
   * - L8
     - Supply pushing
     - The varactor gate bias follows vdd, so the oscillator moves by about
       its own Kvco with the supply.
     - medium
     - Not lowered. A ground-referred bias with the varactor's temperature
       coefficient is a new block (design notes, supply pushing).
     - The vco bench prints the pushing at every corner, and the model
       bench the jitter of a stated supply noise apart from the jitter
       row. Listed as vco_pushing on the pending list.
   * - L9
     - Divider margin against the wrong swing
     - divider_margin took band 4's swing at vdd/2, which at ss runs at
       3.87 GHz.
     - low
     - The margin is taken against the least swing of every band and vtune
       that reaches 3.92 to 4.08 GHz.
     - divider_margin at every corner.
   * - L10
     - Typed tank load
     - The vco and pump benches loaded the tank with a typed 100 fF into
       20 fF a side.
     - medium
     - The div2 cell loads the tank in every bench that holds the
       oscillator.
     - The vco, pump, model and loop benches list div2 among their cells.
   * - L11
     - No transistor run to compare the model with
     - The only whole-IP run started 20 ps from lock.
     - high
     - A whole-IP step run of 40 cycles from 300 ps runs beside the run near
       lock at each corner, and the model starts from the same band, vctrl
       and phase error. The settling run never serves. The comparison is
       printed only when the run near lock ends within a tenth of the step.
     - model_agreement at every corner.
   * - L12
     - Crossings crossed the wrong parameters
     - The crossings crossed resistors against capacitors, where passives
       against transistors move the V/R tails, the divider's RC and the
       filter's margin furthest, and mended cases were not kept.
     - medium
     - ss_m40c_1v71, ff_125c_1v71, ss_125c_1v71_rclow and
       ff_m40c_1v89_rchigh are run. The divide-by-2's self-oscillation run
       failed at ss_125c_1v71_rclow because it took a fixed 20 uA, and now
       takes its currents from the bias cell.
     - make crossings and the corner crossings reference. The divider rows
       at ss_125c_1v71_rclow stay in the crossings configuration, which
       make crossings-check runs outside CI (met in the clean-clone run of
       e94704b; on the pending list as crossings_ci).
   * - L13
     - Fixed tail reference in the drawn divider's own bench
     - The drawn divider's own bench can hold no undrawn cell, so the bias
       cell is out, and a fixed current would keep its tt value at every
       corner, about 5 % high at ss where the divider is slowest.
     - medium
     - The div2 bench reads the bias cell's V/R branch from its netlist and
       feeds ib the current of the same res_high_po string held at the same
       fraction of vdd (one third). It prints that current beside the bias
       cell's ib_div2 from the divider bench at the same corner: 20.00
       against 20.02 uA at tt_27c_1v80, 16.03 against 16.14 at ss_125c_1v71
       and 24.88 against 24.95 at ff_m40c_1v89.
     - div2_sensitivity at every corner, and the bias law tests in pytest.
   * - L14
     - A detector transient for every trim decision
     - The trim takes 70 to 220 decisions a sample, and a detector transient
       for each takes hours a sample.
     - high
     - The quad bench measures the converters' edges at mid codes and with
       each skew bit flipped, the detector's gate averages in every
       selection and chop state, and the comparator's flip point with forced
       inputs, all in short runs that keep the sample's mismatch. The
       logic's trim rule runs on decisions built from those, and one run of
       the whole path at the final codes gives the figures.
     - The quad bench's wall time a sample (wall_s), and its check that the
       predicted spacings agree with the confirming run (prediction_error_deg).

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
     - The quad bench judges the four rising-edge spacings, and the spacing
       measurement's pytest cases feed synthetic edges of known skew in both
       orders and fail on a swapped edge.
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
       upward reach at ss_125c_1v71 is 80.5 MHz against 91 MHz, and at one
       crossing of the corner ranges (ff_m40c_1v89_rchigh, 7.8 MHz short
       downward in the crossings run of commit ff6b131) the rule fails even
       with the measured drift. The case stays open on the pending list.
     - The vco bench prints the reach and the temperature drift.
   * - S5
     - Chopped one-bit decisions
     - Chopping single-bit decisions does not cancel the comparator offset.
     - The trim finds the flip code in each chop state and sets the
       midpoint of the two.
     - The logic bench case trim_with_offset (a 15 mV comparator offset
       and adjacent spacings 1.2 degrees apart).
   * - S6
     - Slip flag misses a leading fb
     - A slip flag sampled 1 ns after the reference edge misses fb leading
       by up to 3 ns.
     - A second flop samples DN on the undelayed reference edge.
     - The pump bench tests slip of both signs.

Review of the landed IP
-----------------------

The landed IP (commit 1190426) was read by four reviewers, each on one part,
from the netlists, the bench code and the traces and logs of one clean-clone
CI run on an 8-core machine. The cases below are those repaired so far. The
other cases of that review (V2 to V19, W1, W2, W4 and W5) are not repaired
yet, and the rows that they bear on keep their pending entries.

.. list-table::
   :header-rows: 1
   :widths: 4 16 32 6 30 26

   * - Case
     - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI time
     - The clean-clone run took 113 of CI's 120 minutes (769 CPU minutes),
       with the loop at about 3000 CPU s a corner, eight quad samples, the
       vco and model benches, 36 pump static runs and three 2 us hold runs,
       and faults that rerun the model and the pump's static rows, so a
       slower or smaller machine cannot land it.
     - high
     - Every ngspice run reports its own accounting, signoff runs one job a
       core and each bench at most two simulations, one whole-IP run serves
       the lock rows and the model comparison, and the pump, model, quad,
       qdet, divider, logic and flow benches were cut with every row, sample,
       corner and fault kept. The clean-clone run after took 34.0
       minutes and 14245 s of CPU on 8 cores, 0.80 of the run before by
       ngspice's work; the third that the fix aims at is not reached, and
       ci_time stays open.
     - make check prints its wall and CPU time; the design notes (CPU of the
       sign-off) compare the clean-clone runs before and after.
   * - V20
     - A test that cannot fail, and cocotb on a fresh machine
     - tests/test_plant.py asserted that slip is 0 or 1, which cannot fail;
       cocotb loads libpython, which .ci/run neither installed nor checked,
       and was not pinned though the bench uses its 2.x interface.
     - low
     - The test checks that slip stays set under hold until slip_clr and then
       stays clear; .ci/run installs the libpython of the interpreter that
       the venv is made from and checks that the loader finds it;
       requirements.txt pins cocotb to 2.x.
     - test_slip_is_sticky_until_cleared; .ci/run on a clean clone with an
       empty HOME.
   * - W3
     - Two whole-IP runs a corner
     - A whole-IP run from 200 ps needs about 300 ns, some 50 CPU minutes a
       corner on a slow machine, and the lock and step runs each simulated
       the start-up again.
     - high
     - One whole-IP run a corner: the pre-run stops at the first fb edge, the
       run reads 18 reference cycles from 20 ps for the lock rows and power,
       then steps the reference by 200 ps and reads 32 cycles for the model
       comparison (about 215 ns). The settling run from a phase error stays.
       Ten cycles started after the oscillator settles with the pump held did
       not lock at ss and ff (design notes, CPU of the sign-off).
     - The loop bench's rows at three corners; tests/test_loop_runner.py.

Found in later runs
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 32 6 30 26

   * - Case
     - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Slip sample in the reset pulse
     - With extracted kit cells the flag set in every locked cycle at
       ss_125c_1v71.
     - high
     - fb samples qup and ref samples qdn, before the reset they start.
     - Rows slip_flag and slip_flag_cold.
