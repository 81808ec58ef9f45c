Corner crossings
================

The three sign-off corners pair each process corner with the supply,
temperature and passives that push it the same way: ss_125c_1v71 with
resistors and capacitors high, ff_m40c_1v89 with them low. The crossings
pair them the other ways that the specification's ranges allow. Slow
transistors lose most overdrive when cold, fast ones run hottest at the
low supply, and the passives move the V/R tail currents, the divider's RC
and the filter's margin independently of the transistors. Each block's
shortest bench was run once at each crossing, outside CI, before the
divide-by-2 was drawn, so those figures are from the schematic. After the
layout only the divider bench at ss_125c_1v71_rclow has been run again, on
the extracted divide-by-2, in the clean-clone run of commit e94704b
(`After the layout`_).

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
and stands on the pending list as crossings_ci.

Results
-------

Oscillator
~~~~~~~~~~

vco bench at commit 93e2b4b. The specification's rows are vco_low,
vco_high and vco_overlap. Reach is the project's rule with the measured
drift, the whole-allowance figures apply the 35 MHz allowance instead.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ss_m40c_1v71
     - ff_125c_1v71
     - ss_125c_1v71_rclow
     - ff_m40c_1v89_rchigh
   * - lowest frequency (GHz, at most 3.92)
     - 3.429
     - 3.806
     - 3.825
     - 3.416
   * - highest frequency (GHz, at least 4.08)
     - 4.195
     - 4.543
     - 4.564
     - 4.135
   * - least band overlap (MHz, at least 20)
     - 135.2
     - 137.8
     - 137.9
     - 106.7
   * - settling (ns, at most 30)
     - 20.3
     - 16.7
     - 15.9
     - 18.2
   * - reach left (MHz, at least 0)
     - 31.7
     - 17.2
     - 22.6
     - -8.2, missed
   * - reach, whole allowance, up and down (MHz)
     - 15.2, 0.1
     - 11.3, -11.6
     - 0.4, 17.9
     - 31.8, -41.6
   * - centre band, frequency at vdd/2 (GHz)
     - 6, 3.972
     - 2, 4.020
     - 1, 3.996
     - 7, 3.975
   * - Kvco at vdd/2 (MHz/V)
     - 502
     - 311
     - 329
     - 294
   * - pushing (MHz/V)
     - -463
     - -310
     - -336
     - -265
   * - drift -40 to 125 C at 1.71 and 1.89 V (MHz)
     - 8.1, 17.6
     - 1.4, -6.2
     - -3.4, -12.8
     - 23.1, 24.7
   * - least tank swing reaching 3.92 to 4.08 GHz (V)
     - 0.463
     - 0.924
     - 0.875
     - 0.427
   * - tank current (mA), bias reference (uA)
     - 2.41, 12.9
     - 4.94, 28.0
     - 4.76, 28.5
     - 2.39, 11.5
   * - largest device voltage (V, rating 1.95)
     - 1.745
     - 1.815
     - 1.793
     - 1.915

Divider chain and converters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

divider bench. The fb converter is part of its chain. The specification's
rows are divider_ratio and divider_margin. The self-oscillation figures
come from the run of the divide-by-2 latch pair with its clock held.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ss_m40c_1v71
     - ff_125c_1v71
     - ss_125c_1v71_rclow
     - ff_m40c_1v89_rchigh
   * - commit
     - 93e2b4b
     - d08ecf5
     - d08ecf5
     - 93e2b4b
   * - wrong ratios, P = 8 to 15 (at most 0)
     - 0
     - 0
     - 0
     - 0
   * - sensitivity margin (dB, at least 6)
     - 15.4
     - 23.5
     - 21.0
     - 20.5
   * - least swing divided at 3.92 and 4.08 GHz (mV)
     - 50.0, 78.8
     - 62.1, 62.1
     - 62.1, 78.0
     - 32.1, 40.1
   * - least tank swing in range (mV)
     - 463
     - 924
     - 875
     - 427
   * - retimer setup and hold (ps)
     - 198, 220
     - 249, 194
     - 237, 146
     - 228, 214
   * - least latch VSW/(VGS-VTH)
     - 2.62
     - 1.42
     - 1.21
     - 3.22
   * - twice the self-oscillation frequency (GHz)
     - 3.34
     - 4.47
     - 4.15
     - 3.44
   * - self-oscillation swing at the drawn load (mV)
     - 230
     - 74
     - 66
     - 252
   * - refitted constant k (0.157 in the SiGe design)
     - 0.175
     - 0.192
     - 0.178
     - 0.182
   * - chain current (mA)
     - 1.62
     - 2.20
     - 2.05
     - 1.97

At ss_125c_1v71_rclow the run at 93e2b4b failed, as described below. At
ff_125c_1v71 the run at 93e2b4b gave the same chain figures with a
self-oscillation swing of 54 mV, twice the self-oscillation frequency at
4.34 GHz and k = 0.190. At ss_m40c_1v71 and ff_m40c_1v89_rchigh the
self-oscillation run took a fixed 20 uA reference (93e2b4b). The other
figures of those runs do not depend on it.

Detector
~~~~~~~~

benches/qdet.sp by hand at commit 0538490, on the detector as first added.
Its local clock buffers and transmission gates were widened in commit
e94704b, and these cases were not run again on the wider detector. Each entry is the decision at 99 ns and the
difference of the two averages (mV). The same cases at tt_27c_1v80 give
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
0.1 mV at tt_27c_1v80. These runs measure no null and no offset; that is
the work of the detector's own bench.

Pump, phase detector and filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pump bench at commit 56b1bae, which holds the repaired pump and PFD. The
specification's rows are static_phase_error (magnitude, at each vctrl)
and reference_spur. A static phase error is positive when fb lags. The
plain run (spur, hold drift and slip flags) at ff_125c_1v71 and
ss_125c_1v71_rclow is from the same commit, and took 16 minutes at
ss_125c_1v71_rclow. At ss_m40c_1v71 and ff_m40c_1v89_rchigh it is from
commit acbc6aa, one run of ``signoff sim signoff/crossings.toml pump`` at
each crossing, with the cells of 56b1bae. That bench runs three
simulations at once and holds for 2 us in place of 2.2 us. On a loaded
machine its plain run took 13 minutes at ss_m40c_1v71 and 21 minutes
at ff_m40c_1v89_rchigh, where the hold run alone took as long.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ss_m40c_1v71
     - ff_125c_1v71
     - ss_125c_1v71_rclow
     - ff_m40c_1v89_rchigh
   * - static phase error at vctrl 0.5, 0.9, 1.3 V (ps, magnitude at most 40)
     - -16.7, -29.5, -19.6
     - -13.0, -20.1, -7.6
     - -5.0, -15.2, +6.1
     - -10.1, -23.1, -22.4
   * - UP and DN current at vctrl 0.9 V (uA)
     - 248, 252
     - 312, 311
     - 315, 313
     - 279, 283
   * - UP against DN over vctrl 0.5 to 1.3 V (%)
     - -4.8 to -0.7
     - -3.1 to +4.0
     - -4.2 to +2.5
     - -2.9 to +0.9
   * - UP and DN overlap at vctrl 0.9 V (ps)
     - 564
     - 391
     - 593
     - 313
   * - buffer tracking error over vctrl 0.5 to 1.3 V (mV)
     - -5.7 to +12.0
     - +2.2 to +28.4
     - -0.6 to +24.0
     - +4.4 to +21.0
   * - reference spur (dBc, at most -45)
     - -67.8
     - -66.3
     - -62.8
     - -79.0
   * - vctrl ripple (uV), Kvco (MHz/V)
     - 432, 474
     - 761, 317
     - 1055, 343
     - 204, 275
   * - hold drift (mV), slip flag lag, lead, clear
     - 0.0001, 1, 1, 1
     - 0.0001, 1, 1, 1
     - 0.0002, 1, 1, 1
     - 0.0001, 1, 1, 1


After the layout
~~~~~~~~~~~~~~~~

The clean-clone run of commit e94704b ran ``signoff run
signoff/crossings.toml`` with the layout key of the divide-by-2, so its
divider bench at ss_125c_1v71_rclow simulated the extracted cell
(capacitance only) with every other cell from its schematic. Both rows were
met and the configuration passed. Its sensitivity runs load the
divide-by-2 with the biased chain and retimer on their own phase, as in the
IP, where the run at d08ecf5 put unbiased twins on both phases.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure at ss_125c_1v71_rclow
     - schematic, d08ecf5
     - extracted, e94704b
   * - wrong ratios, P = 8 to 15 (at most 0)
     - 0
     - 0
   * - sensitivity margin (dB, at least 6)
     - 21.0
     - 18.9
   * - least swing divided at 3.92 and 4.08 GHz (mV)
     - 62.1, 78.0
     - 77.2, 96.9
   * - least tank swing in range (mV)
     - 875
     - 858 (band 2, 3.923 GHz)
   * - retimer setup and hold (ps)
     - 237, 146
     - 205, 178
   * - least latch VSW/(VGS-VTH)
     - 1.21
     - 1.21 (first 2/3 cell, output latch)
   * - divide-by-2 latches VSW/(VGS-VTH)
     -
     - 1.49
   * - twice the self-oscillation frequency (GHz)
     - 4.15
     - 4.26
   * - self-oscillation swing at the drawn load (mV)
     - 66
     - 61.7
   * - refitted constant k, simulated netlist
     - 0.178
     - 0.176 (0.174 on the schematic)
   * - chain current (mA)
     - 2.05
     - 2.19

The self-oscillation swing is from the log of the bench's first
self-oscillation run (divider_fosc0), since the bench does not print it in
its summary. The divide-by-2 run free still clears the bench's 50 mV floor
by little, as it did on the schematic.

The vco and pump benches at all four crossings, the divider bench at
ss_m40c_1v71, ff_125c_1v71 and ff_m40c_1v89_rchigh, and the detector cases
were not rerun after the layout. Their figures above are from the schematic
divide-by-2 at the commits named, and no run of ``make crossings`` after
the layout is recorded.

Failures
--------

Divide-by-2 self-oscillation at ss_125c_1v71_rclow
   The divider bench stopped at ss_125c_1v71_rclow because the
   divide-by-2 latch pair, with its clock held, did not oscillate
   (49.6 mV against the bench's 50 mV), so the Fosc refit had no point at
   the drawn load. The chain itself divided at every ratio there. The
   self-oscillation run fed the cell a fixed 20 uA, while in the chain the
   bias cell's V/R branch sets the tail, so with short resistors and slow
   hot transistors the pair ran at less swing and loop gain than in use.
   The run now takes every current from the bias cell as the chain does,
   which gives 66 mV at that crossing and 74 mV at ff_125c_1v71 (54 mV
   before). The divider rows are kept at this crossing in
   signoff/crossings.toml. At the three sign-off corners the divider bench
   at d08ecf5 gives 0 wrong ratios and margins of 24.9, 9.5 and 27.5 dB
   (tt_27c_1v80, ss_125c_1v71, ff_m40c_1v89), with self-oscillation swings
   of 191, 116 and 221 mV.

Oscillator reach at ff_m40c_1v89_rchigh
   With capacitors high and the bias reference at 11.5 uA, the band
   nearest 4.0 GHz at vdd/2 is band 7, the highest, at 3.975 GHz. Its
   downward reach with the band kept from -40 to 125 C falls 8.2 MHz short
   of the project's reach rule, which the specification's rows do not
   hold. The case stays on the pending list with the reach rule.

Every other figure meets its row at every crossing. Two figures sit close
to their bounds and are worth watching as the design changes. The
divide-by-2 pair run free swings only 66 and 74 mV at the two hot
crossings with resistors low, so its latch loop gain there is little
above one, although the chain divides with over 20 dB of margin. The
oscillator's bias reference, and with it the tank current, spans 11.5 to
28.5 uA (2.4 to 4.9 mA) over the crossings, its lowest with resistors
high and cold, where the tank swing in range falls to 0.43 V.
