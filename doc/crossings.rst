Corner crossings
================

The three sign-off corners pair each process corner with the supply,
temperature and passives that push it the same way: ss_125c_1v71 with
resistors and capacitors high, ff_m40c_1v89 with them low. The crossings
pair them the other ways that the specification's ranges allow. Slow
transistors lose most overdrive when cold, fast ones run hottest at the
low supply, and the passives move the V/R tail currents, the divider's RC
and the filter's margin independently of the transistors. Each block's
shortest bench runs once at each crossing, outside CI. The vco and divider
figures below are from ``make crossings`` on commit ff6b131, after the
layout, so each of these benches simulates the extracted divide-by-2
(capacitance only) with every other cell from its schematic. The pump
figures are from commit 91e335c, which also simulates the phase detector's
kit cells from their extracted layouts. The
detector's cases were not run again after the layout, and their figures
are from the schematic divide-by-2 at commit 0538490.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 14 36

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - Res, cap
     - Case
   * - ss_m40c_1v71
     - ss
     - 1.71
     - -40
     - high
     - slow and cold, least overdrive
   * - ff_125c_1v71
     - ff
     - 1.71
     - 125
     - low
     - fast and hot at low supply
   * - ss_125c_1v71_rclow
     - ss
     - 1.71
     - 125
     - low
     - V/R tails high on slow transistors, shortest divider RC
   * - ff_m40c_1v89_rchigh
     - ff
     - 1.89
     - -40
     - high
     - V/R tails low on fast transistors, longest divider RC

The slow and fast crossings keep the passives of their process corner's
own corner. The passive crossings keep the supply and temperature of
their process corner's own corner, which are already the slow and the
fast ends of both ranges, so no other pairing was searched.

Running them
------------

``make crossings`` runs the vco, divider and pump benches of
long/crossings.toml at every crossing, one bench at a time, and the
pump bench once more at vctrl 0.5, 0.9 and 1.3 V. Each run leaves its
folder in build/crossings/BENCH/CORNER and its printout beside it. A
failed run is reported and the target goes on, then exits non-zero.

On commit ff6b131 the target ran without a failure in 81 minutes of wall
time, beside other runs. The vco bench took 233 to 302 s of wall time and
431 to 452 s of CPU a crossing, the divider bench 557 to 708 s of wall
time, the pump bench's plain run 124 to 359 s of wall time and 224 to
469 s of CPU, and each of its runs at one vctrl 38 to 49 s of CPU.

The detector's own bench (qdet) runs in signoff/farq.toml at the three
sign-off corners, but long/crossings.toml holds no detector bench and
``make crossings`` does not run it. Before that bench existed, the
detector's development deck (now benches/dev_qdet.sp) was run by hand on each
crossing's model header with the kit's standard cells, in four cases: ck90
at 88 and 92 degrees (spacing select 5) and ck0 at 49 and 51 % duty (duty
select 4), chop 0. A case pair that gives opposite decisions shows the
detector working at that corner.

``make crossings-check`` runs ``signoff run long/crossings.toml``. It holds
only the rows of cases mended at a crossing, with the specification's
limits, at the crossing where each failed. These are divider_ratio and
divider_margin at ss_125c_1v71_rclow, one divider bench run. Until commit
7d88fd2 it ran in ``make check`` beside the main configuration. In the
clean-clone run of e94704b it took 2272 s of wall time and both rows were
met. In the clean-clone run of 7d88fd2 the divider bench had not finished
after its 45 minutes and the configuration failed, while the whole CI run
came near its two-hour limit, so the configuration left CI for this target
and stands on the pending list as crossings_ci. The divider bench of
``make crossings`` at ss_125c_1v71_rclow judges the same two rows, and on
commit ff6b131 it met both (0 wrong ratios, 18.94 dB of margin).

Results
-------

Oscillator
~~~~~~~~~~

vco bench at commit ff6b131. The specification's rows are vco_low,
vco_high and vco_overlap. Reach is the project's rule with the measured
drift, the whole-allowance figures apply the 35 MHz allowance instead.
Drift is the frequency at 125 C less that at -40 C with the band and
vctrl held.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ss_m40c_1v71
     - ff_125c_1v71
     - ss_125c_1v71_rclow
     - ff_m40c_1v89_rchigh
   * - lowest frequency (GHz, at most 3.92)
     - 3.414
     - 3.782
     - 3.803
     - 3.400
   * - highest frequency (GHz, at least 4.08)
     - 4.171
     - 4.523
     - 4.530
     - 4.109
   * - least band overlap (MHz, at least 20)
     - 136.8
     - 145.2
     - 141.3
     - 109.4
   * - settling (ns, at most 30)
     - 21.0
     - 17.5
     - 16.5
     - 18.9
   * - reach left, up and down (MHz, at least 0)
     - 57.0, 35.9
     - 50.4, 24.5
     - 32.7, 58.3
     - 76.2, -7.8, missed
   * - reach, whole allowance, up and down (MHz)
     - 22.0, 11.2
     - 15.4, -10.5
     - 1.2, 23.3
     - 41.2, -38.8
   * - centre band, frequency at vdd/2 (GHz)
     - 7, 4.024
     - 2, 3.995
     - 1, 3.975
     - 7, 3.936
   * - Kvco at vdd/2 (MHz/V)
     - 530
     - 328
     - 334
     - 340
   * - pushing (MHz/V)
     - -488
     - -314
     - -338
     - -310
   * - drift -40 to 125 C at 1.71 and 1.89 V (MHz)
     - 12.9, 25.1
     - 13.2, 12.4
     - 1.9, -3.5
     - 28.5, 32.6
   * - least tank swing reaching 3.92 to 4.08 GHz (V)
     - 0.485
     - 0.916
     - 0.858
     - 0.461
   * - tank current (mA), bias reference (uA)
     - 2.43, 12.9
     - 4.94, 28.0
     - 4.76, 28.5
     - 2.39, 11.5
   * - largest device voltage (V, rating 1.95)
     - 1.746
     - 1.845
     - 1.794
     - 1.916

Every row of the specification and the settling row are met at every
crossing. The reach rule
misses by 7.8 MHz downward at ff_m40c_1v89_rchigh (`Failures`_).

Against the schematic run at commit 93e2b4b, which drove vtune directly
and loaded the tank with the divide-by-2 as it was before the layout, every
band runs lower. The lowest and highest frequencies fell by 15 to 34 MHz.
The extracted cell's clock wiring alone lowers the tank by 15 to 18 MHz at
ss_125c_1v71 (design notes, divide-by-2 layout), and the rest of the fall
was not separated. The highest frequency at ff_m40c_1v89_rchigh is now
4.109 GHz, 29 MHz above its row's 4.08 GHz, where it was 4.135. The drift
over temperature rose by 5 to 19 MHz at every crossing and supply end,
Kvco at vdd/2 by 5 to 46 MHz/V, and the pushing grew by up to 45 MHz/V
(at ff_m40c_1v89_rchigh, from -265 to -310). The reach left improved at
every crossing, by 4.2 to 10.1 MHz where it was met and from -8.2 to
-7.8 MHz at ff_m40c_1v89_rchigh. The whole-allowance reach improved as
well, and stays negative downward at ff_125c_1v71 and
ff_m40c_1v89_rchigh. At ss_m40c_1v71 the band nearest 4.0 GHz at vdd/2 is
now band 7 (4.024 GHz) in place of band 6 (3.972 GHz). The least tank
swing in range rose by 22 and 34 mV at the two cold crossings and fell by
8 and 17 mV at the two hot ones. The least band overlap and the settling
moved by less than 8 MHz and 1 ns, and the tank current and bias
reference by 0.02 mA and 0.1 uA at most. The largest device voltage at
ff_125c_1v71 rose from 1.815 to 1.845 V.

Divider chain and converters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

divider bench at commit ff6b131. The fb converter is part of its chain.
The specification's rows are divider_ratio and divider_margin. The
self-oscillation figures come from the run of the divide-by-2 latch pair
with its clock held, and its swing from the log of the bench's first such
run (divider_fosc0), since the bench does not print it in its summary.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ss_m40c_1v71
     - ff_125c_1v71
     - ss_125c_1v71_rclow
     - ff_m40c_1v89_rchigh
   * - wrong ratios, P = 8 to 15 (at most 0)
     - 0
     - 0
     - 0
     - 0
   * - sensitivity margin (dB, at least 6)
     - 17.9
     - 21.5
     - 18.9
     - 23.2
   * - least swing divided at 3.92 and 4.08 GHz (mV)
     - 49.4, 61.8
     - 77.2, 61.3
     - 77.2, 96.9
     - 25.5, 31.8
   * - least tank swing in range (mV)
     - 485
     - 916
     - 858
     - 461
   * - retimer setup and hold (ps)
     - 205, 216
     - 255, 195
     - 205, 178
     - 235, 208
   * - least latch VSW/(VGS-VTH), all latches
     - 2.62
     - 1.42
     - 1.21
     - 3.22
   * - divide-by-2 latches VSW/(VGS-VTH)
     - 3.15
     - 1.62
     - 1.49
     - 3.70
   * - twice the self-oscillation frequency (GHz)
     - 3.63
     - 4.67
     - 4.26
     - 3.77
   * - self-oscillation swing at the drawn load (mV)
     - 188.8
     - 79.0
     - 61.7
     - 239.7
   * - refitted constant k, extracted and schematic (0.157 in the SiGe design)
     - 0.183, 0.179
     - 0.192, 0.190
     - 0.176, 0.174
     - 0.192, 0.185
   * - chain current (mA)
     - 1.75
     - 2.36
     - 2.19
     - 2.11

Both rows are met at every crossing. At ss_125c_1v71_rclow every figure
repeats the clean-clone run of commit e94704b, the first on the extracted
cell, within its last printed digit.

Against the schematic runs at commits 93e2b4b and d08ecf5, the divide-by-2
was resized for its drawn wiring (26 tail units, 0.92 kohm loads) and the
sensitivity runs now load it with the biased chain and retimer on their own
phase, as in the IP, where those runs put unbiased twins on both phases.
The margin rose at the two cold crossings (15.4 to 17.9 dB and 20.5 to
23.2 dB) and fell at the two hot ones (23.5 to 21.5 dB and 21.0 to
18.9 dB). Twice the self-oscillation frequency rose by 0.11 to 0.33 GHz,
the chain current by 0.13 to 0.16 mA, and the refitted k moved by up to
0.010. The least swing that divides fell at both cold crossings (to
25.5 mV at ff_m40c_1v89_rchigh) and rose at 3.92 GHz at the hot ones.
The self-oscillation swing fell at the cold crossings (230 to 189 mV and
252 to 240 mV) and at ss_125c_1v71_rclow (66 to 61.7 mV), and rose at
ff_125c_1v71 (74 to 79.0 mV). The least latch ratio did not move, and the
retimer's setup and hold moved by 32 ps at most.

Detector
~~~~~~~~

The development deck (now benches/dev_qdet.sp) by hand at commit 0538490, on the detector as first added
and before the layout. These are the only figures on this page from the
schematic divide-by-2. The detector has changed three times since (wider
local buffers and transmission gates in commit e94704b, the third
detector, and the comparator with the lvt input pair), and these cases
were not run again on any of them. Each entry is the decision at 99 ns and
the difference of the two averages (mV). The same cases at tt_27c_1v80 give
low -5.3, high +7.1, high +3.4 and low -3.7.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Case
     - ss_m40c_1v71
     - ff_125c_1v71
     - ss_125c_1v71_rclow
     - ff_m40c_1v89_rchigh
   * - spacing, ck90 at 88 degrees
     - low, -5.6
     - low, -6.9
     - low, -7.0
     - low, -4.4
   * - spacing, ck90 at 92 degrees
     - high, +2.9
     - high, +8.3
     - high, +6.2
     - high, +6.1
   * - duty, ck0 at 49 %
     - high, +9.7
     - high, +3.0
     - high, +8.9
     - high, +1.5
   * - duty, ck0 at 51 %
     - low, -23.4
     - low, -3.6
     - low, -12.7
     - low, -1.5
   * - supply current (mA)
     - 1.07
     - 1.30
     - 1.18
     - 1.35

Every pair gives opposite decisions at every crossing. The duty pair is
lopsided at ss_m40c_1v71, with its midpoint 6.9 mV below zero, against
0.1 mV at tt_27c_1v80. These runs measure no null and no offset, which
the detector's own bench measures.

Pump, phase detector and filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pump bench at commit 91e335c, with the phase detector's kit cells extracted
from their layouts, the plain run (spur, hold drift and slip flag) and the
run at each vctrl (``signoff sim`` of long/crossings.toml, as ``make
crossings`` runs it for the pump). The specification's rows are
static_phase_error (magnitude, at each vctrl) and reference_spur, and the
crossings' configuration holds the slip flag at every crossing (row
slip_flag). A static phase error is positive when fb lags. The UP and DN
currents and their overlap are from the runs at each vctrl.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ss_m40c_1v71
     - ff_125c_1v71
     - ss_125c_1v71_rclow
     - ff_m40c_1v89_rchigh
   * - static phase error at vctrl 0.5, 0.9, 1.3 V (ps, magnitude at most 40)
     - +8.2, -0.3, +9.0
     - +1.0, -3.8, +8.6
     - +10.1, +3.6, +24.8
     - +1.6, -7.5, -6.2
   * - UP and DN current at vctrl 0.9 V (uA)
     - 250, 251
     - 318, 312
     - 317, 314
     - 282, 284
   * - UP against DN over vctrl 0.5 to 1.3 V (%)
     - -4.2 to +0.2
     - -1.9 to +5.5
     - -4.0 to +3.2
     - -2.5 to +1.3
   * - UP and DN overlap at vctrl 0.9 V (ps)
     - 655
     - 424
     - 668
     - 345
   * - buffer tracking error over vctrl 0.5 to 1.3 V (mV)
     - +0.4 to +18.6
     - +5.5 to +32.4
     - +4.4 to +29.1
     - +7.2 to +24.2
   * - reference spur (dBc, at most -45)
     - -74.6
     - -71.6
     - -71.5
     - -94.1
   * - vctrl ripple (uV), Kvco (MHz/V)
     - 199, 468
     - 418, 313
     - 391, 339
     - 36, 272
   * - hold drift (mV)
     - 0.00002
     - 0.00007
     - 0.00005
     - 0.00003
   * - slip flag right in every case (1), least time from a slip sample
       clock to its input rising in lock (ps)
     - 1, 634
     - 1, 371
     - 1, 621
     - 1, 314

Every row is met at every crossing. The largest static phase error is
24.8 ps at ss_125c_1v71_rclow and vctrl 1.3 V, 15.2 ps inside the row. The
slip flag is clear in lock with fb 40 ps early, on time and 40 ps late and
set on 1.5 ns slips of either sign at every crossing, and the least time
from a sample clock to its input is 314 ps, at ff_m40c_1v89_rchigh.

Failures
--------

Slip flag in lock at the slow crossing
   With the kit's cells extracted from their layouts, the slip flag set in
   lock with fb 40 ps early, on time and 40 ps late at ss_m40c_1v71, as at
   ss_125c_1v71 (the pump bench's slip runs of commit f3a72a1), because its
   late sample came inside the phase detector's own reset pulse. The
   detector was mended at all corners (design notes, slip sample inside
   the reset pulse), and the configuration keeps the slip flag's row at
   every crossing.

Divide-by-2 self-oscillation at ss_125c_1v71_rclow
   The divider bench stopped at ss_125c_1v71_rclow because the
   divide-by-2 latch pair, with its clock held, did not oscillate
   (49.6 mV against the bench's 50 mV), so the Fosc refit had no point at
   the drawn load. The chain itself divided at every ratio there. The
   self-oscillation run fed the cell a fixed 20 uA, while in the chain the
   bias cell's V/R branch sets the tail, so with short resistors and slow
   hot transistors the pair ran at less swing and loop gain than in use.
   The run now takes every current from the bias cell as the chain does,
   which gave 66 mV at that crossing and 74 mV at ff_125c_1v71 (54 mV
   before) on the schematic at d08ecf5, and gives 61.7 and 79.0 mV on the
   extracted cell at ff6b131. The divider rows are kept at this crossing in
   long/crossings.toml. At the three sign-off corners the divider bench
   at d08ecf5 gives 0 wrong ratios and margins of 24.9, 9.5 and 27.5 dB
   (tt_27c_1v80, ss_125c_1v71, ff_m40c_1v89), with self-oscillation swings
   of 191, 116 and 221 mV.

Oscillator reach at ff_m40c_1v89_rchigh
   With capacitors high and the bias reference at 11.5 uA, the band
   nearest 4.0 GHz at vdd/2 is band 7, the highest, at 3.936 GHz. Its
   downward reach with the band kept from -40 to 125 C falls 7.8 MHz short
   of the project's reach rule (8.2 MHz in the schematic run at 93e2b4b),
   which the specification's rows do not hold. The drift there, 28.5 and
   32.6 MHz at the two supply ends, is the largest of the crossings. Band 7
   is the centre band at ss_m40c_1v71 as well, where the rule holds with
   35.9 MHz left. The case stays on the pending list with the reach rule,
   because mending it needs a wider tuning range at the top band, which
   moves every oscillator row.

Every other figure meets its row at every crossing. These sit closest to
their bounds and are worth watching as the design changes:

* The highest frequency at ff_m40c_1v89_rchigh is 4.109 GHz, 29 MHz above
  the vco_high row.
* The largest device voltage at ff_m40c_1v89_rchigh is 1.916 V against the
  kit's 1.95 V rating, which the vco bench checks.
* The divide-by-2 pair run free swings only 61.7 and 79.0 mV at the two
  hot crossings with resistors low, against the bench's 50 mV floor, so
  its latch loop gain there is little above one, although the chain
  divides with 18.9 and 21.5 dB of margin.
* The static phase error at ss_m40c_1v71 and vctrl 0.9 V is -29.5 ps
  against the row's 40 ps.
* The oscillator's bias reference, and with it the tank current, spans
  11.5 to 28.5 uA (2.4 to 4.9 mA) over the crossings, its lowest with
  resistors high and cold, where the tank swing in range falls to 0.46 V.
