FARQ datasheet
==============

FARQ is a 4.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130.
It delivers four 2.0 GHz sampling clocks, 90 degrees apart (ck0, ck90, ck180
and ck270), to a four-way time-interleaved ADC. A 250 MHz reference is
compared with the divided oscillator in a tri-state PFD, whose UP and DN pulses
drive a cascoded pump into a third-order passive filter. The filter sets the
varactor voltage of an NMOS cross-coupled LC oscillator with eight bands. A CML
divide-by-2 gives the I and Q phases at 2.0 GHz, three CML 2/3 cells divide by
P = 8 (8 to 15), and a CML flip-flop clocked by the Q phase retimes the chain's
output before a CML-to-CMOS converter returns it to the PFD as fb, so N is 16.
Four CML-to-CMOS converters with 5-bit skew and duty trim drive the outputs,
and a detector strobed by the logic measures spacing and duty for the trim
loop. The logic, clocked at 62.5 MHz, starts the PLL, searches the band,
detects lock and runs the trim.

The design is a port of the SiGe radar synthesizer paper to SKY130 CMOS. It
keeps that design's loop and its divider technique, in which every CML cell
of the divider chain is sized from its own self-oscillation frequency, with
each latch delay taken as 1.594 RC, so the self-oscillation period is 6.38 RC and
Fosc = 0.157/RC (the SiGe radar synthesizer paper, section II.B). What changed
in the port, and why, is listed under `Port from the SiGe design`_.

::

    ref 250M ─►┌─────┐ up/dn ┌────┐ vctrl ┌─────┐ vtune ┌────────────┐ 4.0G ┌────┐ I,Q 2.0G ┌──────────┐
               │ PFD ├──────►│ CP ├──────►│ LPF ├──────►│ VCO + coil ├─────►│ ÷2 ├────┬────►│ cml2cmos ├─► ck0..ck270
        fb ───►└─────┘       └────┘       └─────┘       └─────▲──────┘      └────┘    │     │ ×4, trim │
         ▲                                                band │                      │     └────┬─────┘
         │  ┌──────────┐  ┌────────┐  ┌───────────────────┐    │                      │          ▼
         └──┤ cml2cmos │◄─┤ retime │◄─┤ 2/3 ► 2/3 ► 2/3   │◄───┼──────────────────────┘     ┌──────────┐
            └──────────┘  └────────┘  └───────────────────┘    │                            │   qdet   │
                                                               └── logic, 62.5 MHz ◄───────┴──────────┘

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Quantity
     - Value
     - Note
   * - Supply vdd
     - 1.8 V ±5 % (1.71 to 1.89 V)
     - the IP's only supply
   * - Temperature
     - -40 to 125 °C
     -
   * - Reference ref
     - 250 MHz, CMOS, rail to rail
     - driven through 50 ohm with 100 ps edges in the loop bench
   * - Control clock clk
     - 62.5 MHz (ref/4), CMOS
     - from the host, also strobes the detector
   * - Oscillator
     - 4.0 GHz, band chosen at start-up
     - vctrl designed for 0.5 to 1.3 V in lock
   * - Outputs ck0 to ck270
     - 2.0 GHz CMOS, 0, 90, 180 and 270 degrees
     - each into 50 fF
   * - Corners of sign-off
     - tt_27c_1v80, ss_125c_1v71, ff_m40c_1v89
     - ss with resistors and capacitors high, ff with both low

The crossings of these ranges (slow and cold, fast and hot at low supply, and
passives against transistors) are described in doc/crossings.rst.

Ports
-----

FARQ is delivered as two views, the analog top level (netlist/farq.spice,
subcircuit farq, every block as transistors with the coil as its pi model) and
the logic (rtl/, top farq_logic, SystemVerilog). The IP's ports are these.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Dir
     - Function
   * - vdd, vss
     -
     - 1.8 V supply and ground
   * - ref
     - in
     - 250 MHz reference
   * - clk
     - in
     - 62.5 MHz control clock (ref/4), to the logic and the detector
   * - rst_n
     - in
     - asynchronous reset of the logic, active low
   * - addr[3:0], wdata[7:0], we
     - in
     - register port in the clk domain, we sampled on the rising clk edge
   * - rdata[7:0]
     - out
     - register read data, registered, valid one clk after addr
   * - ck0, ck90, ck180, ck270
     - out
     - 2.0 GHz sampling clocks, each into 50 fF
   * - lock
     - out
     - lock status

The logic and the analog top level are joined by the signals below. Buses of
the logic map to numbered pins of the subcircuit (band[2:0] to b0 to b2, skew1
to sk90_0 to sk90_4, and so on, bit 0 first).

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 28 40

   * - Signal
     - Width
     - Direction
     - Pins of farq
     - Function
   * - en
     - 1
     - logic to analog
     - en
     - enables the bias, oscillator, dividers, converters and detector
   * - band
     - 3
     - logic to analog
     - b0, b1, b2
     - oscillator band, MIM bank code
   * - hold
     - 1
     - logic to analog
     - hold
     - ties vctrl to a vdd/2 divider, holds the PFD in reset and opens the pump
   * - slip_clr
     - 1
     - logic to analog
     - slip_clr
     - clears the PFD's slip flag
   * - icp
     - 2
     - logic to analog
     - icp0, icp1
     - pump current setting (icp0 switches one unit of the output segments,
       icp1 two)
   * - p
     - 3
     - logic to analog
     - p0, p1, p2
     - chain ratio, P = 8 + p
   * - skew0 to skew3
     - 5 each
     - logic to analog
     - sk0_*, sk90_*, sk180_*, sk270_*
     - skew trim of ck0 to ck270
   * - duty0 to duty3
     - 5 each
     - logic to analog
     - du0_*, du90_*, du180_*, du270_*
     - duty trim of ck0 to ck270
   * - det_sel
     - 3
     - logic to analog
     - det_sel0 to det_sel2
     - detector output select (bits 1:0) and mode (bit 2 high for skew)
   * - det_chop
     - 1
     - logic to analog
     - det_chop
     - detector chop state
   * - fb
     - 1
     - analog to logic
     - fb
     - feedback clock, CMOS, 250 MHz in lock
   * - det
     - 1
     - analog to logic
     - det
     - comparator decision, strobed by clk
   * - slip
     - 1
     - analog to logic
     - slip
     - sticky phase-slip flag of the PFD

The loop and pump benches drive icp at code 1, the reset value. The other
codes are not characterised.

Registers
---------

The register port works in the clk domain. Writes take effect on the clk edge
that samples we, and a host write wins over the logic's own update in the same
cycle. With a force bit set, the logic stops writing that register and the
host's value drives the port. force_band also skips the search.

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 8 60

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x0
     - control
     - RW
     - 0x07
     - bit 0 run, 1 auto_recal, 2 trim_en, 3 force_band, 4 force_trim,
       5 force_det, 7:6 spare
   * - 0x1
     - ratio
     - RW
     - 0x00
     - bits 2:0 p
   * - 0x2
     - band
     - RW
     - 0x04
     - bits 2:0 band in use
   * - 0x3
     - icp
     - RW
     - 0x01
     - bits 1:0 icp
   * - 0x4
     - status
     - R
     - 0x00
     - bit 0 lock, 1 cal_fail, 2 slip in the last window, 3 trim_done,
       7:4 state
   * - 0x5
     - count_low
     - R
     - 0x00
     - bits 7:0 of the last window's fb count
   * - 0x6
     - count_high
     - R
     - 0x00
     - bits 1:0 hold bits 9:8 of the count
   * - 0x7 to 0xa
     - skew0 to skew3
     - RW
     - 0x10
     - bits 4:0 skew code of ck0 to ck270
   * - 0xb to 0xe
     - duty0 to duty3
     - RW
     - 0x10
     - bits 4:0 duty code of ck0 to ck270
   * - 0xf
     - detector
     - RW
     - 0x00
     - bits 2:0 det_sel and bit 3 det_chop when forced, bit 4 reads det

The state field reads 0 off, 1 start, 2 search, 3 release, 4 acquire,
5 locked, 6 hold before a retry or failure, and 7 failed. Clearing run stops
the PLL and clears cal_fail, and setting it again starts from the beginning.
The reset value of control sets run, auto_recal and trim_en, so the PLL starts,
locks and trims by itself after rst_n is released. doc/logic.rst describes the
logic in full.

Start-up and calibration
------------------------

The clk domain leaves reset two clk edges after rst_n rises. The sequence then
runs as follows, with every band change made under hold.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Step
     - Action
     - Duration
   * - start
     - en high, hold asserted, bias and oscillator start
     - 64 clk (1.0 us)
   * - search
     - a 3-step binary search from band 4, then one window on the
       neighbouring band across the target, keeping the count nearer 512
     - 4 windows of 8 clk settling and 128 clk counting
   * - release
     - the chosen band is held under hold, then hold is released and the PFD
       leaves reset on the next reference edge
     - 16 clk under hold, then 64 clk before lock detection
   * - acquire
     - windows back to back, lock after two successive windows within
       1 count of 512 with no slip
     - at most 8 windows, then the alternate band once
   * - trim
     - each output's duty, then the skews of ck90, ck180 and ck270 until no
       code moves (at most six passes), each code by a 5-step binary search
       in both chop states
     - 32 clk a decision, 64 clk after a change of output or chop state

One fb count is 0.2 % of the frequency (7.8 MHz at the oscillator). Lock is
lost on a count more than 2 from 512 or on slip in two successive windows, and
the search runs again when auto_recal is set. If no band locks, cal_fail is
set and the loop is closed at the nearer band.

The timing below is from the logic bench (Icarus, with the plant drawn from the
model's cycle-by-cycle loop and the band tables of the vco bench at commit
92de5ef) and from the model bench's cold start, both in the clean-clone run of
92ae276.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Case
     - Result
   * - cold start, model bench
     - lock after 15.36 us at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89,
       on band 5, 6 and 3
   * - cold start, logic bench, band tables of the three corners
     - lock after 976 clk (15.6 us) on band 4, 6 and 2 at tt, ss and ff,
       vctrl at lock 0.994, 0.916 and 0.951 V
   * - no band reaches the target, or dead oscillator
     - cal_fail after 1672 clk (26.8 us)
   * - loop stalled with counts of 514 to 515, both bands tried
     - cal_fail after 3056 clk (48.9 us), the longest bounded path
   * - trim with a 15 mV detector offset
     - 3952 clk, spacing error 0.60 to 0.20 degrees, duty error 1.20 to
       0.10 %
   * - wide trim
     - 5136 clk, spacing error 6.00 to 0.70 degrees, duty error 3.50 to
       0.20 %

The trim figures of the logic bench come from the detector's model. The
transistor figures of the trim are under `Quadrature outputs`_.

Performance
-----------

Every figure in this section is from a clean-clone run (``make check``
started by .ci/run, which runs ``signoff run`` on signoff/farq.toml and
signoff/div2.toml with their planted faults, and pytest beside them), as each
subsection names. In every bench that holds the divide-by-2 it is simulated
from its extracted layout (capacitance only). The kit's standard cells inside
the phase detector and the quadrature detector are simulated from the kit's
own cell layouts, extracted with junction areas and wiring capacitance, from
the clean-clone run of 8d8bcd4 on, and every other cell from its schematic
with estimated wire loads. "Transistors" below means that view. "Model"
figures come from the phase-domain model with parameters from block
simulations that the model bench made at the same corner. Every jitter and
phase-noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. Rows marked "project" are
the project's own rows, the others are the specification's. Rows are judged
at every corner unless a corner is named.

In the clean-clone run of 8d8bcd4 signoff/div2.toml passed, pytest passed its
662 tests, and every row of signoff/farq.toml was met except quadrature after
trim, which stands in signoff/pending. Its specification check took 1882 s on
8 cores. The run was stopped during its fault runs, because the duty row,
now met over the eight samples, still had a pending entry, which is removed.
The oscillator, divider, flow and logic figures of this section are the same
to their last digit as in the clean-clone run of f28dbfd. In the clean-clone
run of 92ae276 each planted fault was caught by the row that it aims at: the
filter's C1 at half its plates by the phase margin (47.0 degrees at
ff_m40c_1v89), the replica source short of a finger by the static phase error
(91.0 ps at ss_125c_1v71 and 1.3 V), and the logic's neighbour window keeping
the farther band by 7 failed checks of the logic bench. With the mended phase
detector the replica fault gives 40.7 to 66.4 ps at ss_125c_1v71 (development
runs of the pump bench's static deck). The rows of signoff/pending are listed
under `Open rows`_.

The clean-clone run of commit f28dbfd took 34.0 minutes and 14245 s of CPU on
8 cores from the start of .ci/run to its last line, against the
specification's aim of 30 minutes and CI's own limit of 120 minutes (ci_time,
open). Its specification check took 1622 s and its faults check 396 s. The
crossings' configuration runs outside CI (``make crossings-check``).

Oscillator
~~~~~~~~~~

vco bench, transistors.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 18

   * - Row
     - Limit
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
     - Range, status
   * - lowest frequency of all bands, vctrl 0.5 to 1.3 V (GHz)
     - at most 3.92
     - 3.584
     - 3.423
     - 3.770
     - 3.423 to 3.770, met
   * - highest frequency of all bands (GHz)
     - at least 4.08
     - 4.324
     - 4.151
     - 4.476
     - 4.151 to 4.476, met
   * - least overlap of adjacent bands (MHz)
     - at least 20
     - 149.3
     - 116.4
     - 151.1
     - 116.4 to 151.1, met
   * - settling within 1 MHz after start-up or a band change (ns), project
     - at most 30
     - 20.0
     - 24.0
     - 15.4
     - 15.4 to 24.0, met
   * - reach left with the band kept from -40 to 125 °C (MHz), project
     - at least 0
     - 19.5
     - 36.3
     - 24.4
     - 19.5 to 36.3, met
   * - centre band, frequency at vdd/2 (GHz)
     -
     - 5, 4.003
     - 7, 4.037
     - 3, 4.015
     -
   * - Kvco at vdd/2 in the centre band (MHz/V)
     -
     - 409.8
     - 374.3
     - 373.1
     -
   * - least tank swing between 3.92 and 4.08 GHz (V, differential peak)
     -
     - 0.696
     - 0.758
     - 0.679
     -
   * - largest device terminal voltage (V, rating 1.95)
     -
     - 1.854
     - 1.788
     - 1.927
     -

The tuning curves of the eight bands at tt_27c_1v80 are in
doc/img/tuning_tt.png (the sweep of ``make tuning-plot`` on the corner files of
the vco bench in the clean-clone run of commit 22a9e26, on the schematic
divide-by-2). With the drawn divide-by-2 the bands sit 12 to 26 MHz lower than
in the clean-clone run of b883597 on its schematic, mostly from the drawn
cell's clock wiring.

Divider chain
~~~~~~~~~~~~~

divider bench, transistors. The margin is the least tank swing that reaches
3.92 to 4.08 GHz against the least swing that the divide-by-2 divides at
3.92 and 4.08 GHz, with the chain and retimer loading it as in the IP.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 18

   * - Row
     - Limit
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
     - Range, status
   * - wrong counts, P = 8 to 15
     - 0
     - 0
     - 0
     - 0
     - met
   * - divide-by-2 sensitivity margin (dB)
     - at least 6
     - 26.9
     - 9.9
     - 23.0
     - 9.9 to 26.9, met
   * - least swing divided at 3.92 / 4.08 GHz (mV)
     -
     - 25.1 / 31.4
     - 193.7 / 243.1
     - 47.8 / 38.1
     -
   * - least tank swing in range (mV)
     -
     - 695.6
     - 757.3
     - 678.8
     -
   * - retimer setup / hold (ps)
     -
     - 253 / 202
     - 160 / 215
     - 296 / 184
     -
   * - least latch VSW/(VGS-VTH), first 2/3 cell's output latch
     - above 1
     - 2.11
     - 1.45
     - 2.72
     - 1.45 to 2.72
   * - divide-by-2 latches VSW/(VGS-VTH)
     - above 1
     - 2.44
     - 1.74
     - 3.12
     - 1.74 to 3.12
   * - refitted Fosc constant, extracted / schematic divide-by-2
     -
     - 0.1858 / 0.1825
     - 0.1812 / 0.1802
     - 0.1900 / 0.1847
     -
   * - twice the divide-by-2's self-oscillation frequency (GHz)
     -
     - 4.118
     - 3.368
     - 4.995
     -

The VSW/(VGS-VTH) figures are printed by the divider bench for every latch,
with VSW read as I·R at the operating point. Every CML latch is designed to
VSW/(VGS-VTH) > 1, which is not a row of its own. The criterion is explained in
the port table.

Drawn divide-by-2
~~~~~~~~~~~~~~~~~

signoff/div2.toml (kind analog) holds the drawn divide-by-2 alone. Its DRC
found no violation, LVS matched 29 devices and 10 ports, and the extraction
holds 201.5 fF of wiring. The cell covers 3738.8 um2. Its planted fault, with
the load resistors' via2 left out of the layout script, was caught by LVS. Its
row is measured by the div2 bench on the extracted cell, driven by a
differential sine through 250 ohm a side, loaded by capacitors equal to the
input capacitance of its next stages in the IP, with ib from a copy of the
bias cell's V/R string.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 18

   * - Row
     - Limit
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
     - Range, status
   * - least swing at the clock inputs divided, worse of 3.92 and 4.08 GHz
       (mV), extracted layout
     - at most 360
     - 33.3
     - 243.2
     - 32.2
     - 32.2 to 243.2, met
   * - least swing at 3.92 GHz (mV)
     -
     - 21.4
     - 182.8
     - 32.2
     -
   * - tail reference from the copy of the V/R string (uA)
     -
     - 20.00
     - 16.03
     - 24.88
     -

The load capacitors (9.92 and 6.02 fF for the chain and its twin, 9.86 and
5.92 fF for the retimer and its twin, 13.82 fF for each output converter) come
from the divider bench's input run at tt_27c_1v80 on commit 7ce8c0d, run alone
through ``signoff sim``. The layout is drawn by layout/div2.tcl in Magic, and
doc/img/div2_layout.png shows it (drawn by ``make layout-plot`` from the GDS
of ``make layout``). The rest of the IP is not drawn, so no other area exists.

Pump, phase detector and filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pump bench, transistors, in the clean-clone run of commit 8d8bcd4. The
phase detector's kit cells are simulated from their extracted layouts. The
static phase error is the offset at which the pump's net charge a cycle is
zero, given as a magnitude. The spur follows from the vctrl ripple at lock and
the measured Kvco.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 18

   * - Row
     - Limit
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
     - Range, status
   * - static phase error at vctrl 0.5 / 0.9 / 1.3 V (ps)
     - at most 40
     - 6.0 / 3.2 / 1.5
     - 9.7 / 1.8 / 16.4
     - 3.2 / 6.0 / 5.5
     - 1.5 to 16.4, met
   * - static phase error, 8 mismatch samples at each vctrl (ps)
     - at most 40
     - 0.9 to 36.5
     -
     -
     - worst sample 6 at 0.9 V, met
   * - reference spur (dBc)
     - at most -45
     - -80.0
     - -75.4
     - -92.6
     - -92.6 to -75.4, met
   * - slip flag clear in lock with fb 40 ps early, on time and 40 ps late,
       set on 1.5 ns slips of either sign (project)
     - 1
     - 1
     - 1
     - 1
     - met, and 1 at ss, 1.71 V and -40 °C (row slip_flag_cold)

The static phase error is +6.0, -3.2 and +1.5 ps at tt_27c_1v80 (positive
when fb lags). At vctrl 0.9 V the pump gives 299.1 uA UP and 300.1 uA DN
(-0.33 %), the UP and DN pulses overlap for 466 ps (667 ps at ss_125c_1v71,
345 ps at ff_m40c_1v89), and the vctrl ripple is 136 uV with Kvco
370 MHz/V. Under hold, with fb 5 % off, vctrl moved by less than 0.1 uV at
every corner.

The slip flag is two kit flip-flops. fb clocks one, which samples qup, and
the reference clocks the other, which samples qdn, each through an or2 that
feeds the flag back so that it sticks until slip_clr. A sample is taken ahead
of the reset that its own edge starts, so the flag sets when one input leads
the other by more than a phase flop's clock-to-Q and an or2. In the slip runs
slip_clr is released 1.1 ns after a reference edge, fb is held 40 ps early, on
time or 40 ps late for four cycles, then 1.5 ns late and, after a second
clear, 1.5 ns early. In lock the sampled input rises at least 422, 621 and
314 ps after its sample clock at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89,
and 634 ps at ss, 1.71 V and -40 °C. The flag needs fb edges to see a lag, so
a stopped oscillator is caught by the fb count instead.

The mismatch row is met on the eight samples of CI, whose worst is 36.5 ps
with fb leading (sample 6 at 0.9 V). In 100 samples at each vctrl (``make
pump-mismatch`` on commit 8c9c92f, outside CI, tt_27c_1v80), 6 of the 300
static phase errors exceed 40 ps, the worst 51.1 ps at vctrl 0.5 V in sample
19 (pump_mismatch_yield, open).

Loop on transistors
~~~~~~~~~~~~~~~~~~~

loop bench, in the clean-clone run of commit 8d8bcd4. The whole IP on
transistors ran at 4954 to 5629 s of CPU a simulated microsecond, so a lock
from 200 ps over 0.6 us would take some 55 CPU minutes a corner. The bench
splits as the specification allows, and every corner has two runs:

- The whole-IP run starts from the band and vctrl preset of the oscillator's
  characterisation at the corner. A pre-run with the reference held low
  stops at the first fb edge, and the run starts the reference ahead of that
  edge by the pump's zero-charge offset at the preset plus 40 ps, which the
  oscillator's start-up kick takes off in the first cycles. Its first 18
  reference cycles serve the lock rows, the
  first correction and power. Every reference and control-clock edge is
  then delayed by 200 ps, and the 32 cycles that follow serve the model's
  agreement.
- The settling run has the pump, filter, phase detector and bias as
  transistors and the oscillator and dividers fitted at the corner. It starts
  200 ps from lock, runs for 600 ns with a 10 ps time step, and serves the
  lock_settling row.

A cycle counts as locked when it holds exactly 16 oscillator periods (the
tank's phase advance, which must agree with 16 times that of fb), its phase
error lies within 10 ps of the final value of its cycles and within 40 ps
of zero, and the pump's net charge opposes any deviation.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 18

   * - Row
     - Limit
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
     - Range, status
   * - reference cycles locked at the end of the lock cycles (of 18)
     - at least 10
     - 16
     - 13
     - 15
     - 13 to 16, met (also the row at tt alone)
   * - first correction has the sign of the phase error
     - 1
     - 1
     - 1
     - 1
     - met
   * - model against transistors, 200 ps phase step over 32 cycles (%)
     - at most 20
     - 6.2
     - 4.5
     - 5.2
     - 4.5 to 6.2, met
   * - power of the whole IP in lock (mW)
     - at most 36, tt
     - 24.6
     - 21.1
     - 28.9
     - met at tt, ss and ff are not rows
   * - settling run, locked cycles of 149
     - at least 10
     - 84
     - 69
     - 81
     - 69 to 84, met
   * - phase error at the end of the lock cycles (ps)
     -
     - -1.1
     - -2.4
     - -3.8
     -
   * - vctrl at the end of the lock cycles (V)
     -
     - 0.895
     - 0.993
     - 0.905
     -
   * - settling run, final phase error (ps)
     -
     - +3.5
     - +6.3
     - +0.9
     - no row
   * - settling run, within 10 ps of its final value after (ns)
     -
     - 260
     - 320
     - 272
     - no row
   * - whole-IP run, CPU a simulated microsecond (s)
     -
     - 5358
     - 4954
     - 5629
     -

A negative phase error means that fb leads. The model's agreement is the
largest difference between the model's and the transistors' phase error,
cycle by cycle over the 32 cycles after the step, as a percentage of the
step. Both trajectories are taken less the static phase error of the lock
cycles (the mean of their last 8). The model's cycle-by-cycle loop starts
from the same band, vctrl and first phase error, with the parameters
measured at the same corner and its oscillator linear about the settled lock
point. The figure is printed only when the ripple of the lock cycles about
their static phase error stays under a tenth of the step. The oscillator
starts about 25 MHz fast and settles over some 20 ns, which kicks the phase
error by 30 to 45 ps in the first cycles, and the lock cycles still return
from that kick when the step comes.

The settling run ends 0.9 to 6.3 ps with fb lagging, within 4.6, 8.8 and
4.7 ps of the whole IP's lock cycles at tt, ss and ff, which end while still
returning from the start-up kick. Before commit 6e59358 it ended 35 to 42 ps
with fb ahead and 0, 2 and 13 locked cycles (clean-clone run of e94704b),
because its deck let ngspice take steps of up to 200 ps. The fitted fb source
follows time and the oscillator's phase, so ngspice stepped across most of
each fb edge, and the phase detector was timed on a distorted edge. The deck
now steps at 10 ps, and the fitted fb edge (a tanh of sharpness 27) rises like
the whole IP's fb converter at tt_27c_1v80. The run undershoots its final value
near 110 ns and then follows the slow tail through R1 and C1, as the
loop-gain model does.

The lock transients are in doc/img/lock_tt.png, lock_ss.png and lock_ff.png,
drawn by farq.plots (the command of ``make lock-plots``) from the loop folders
of the clean-clone run of 8d8bcd4, and the settling run at tt in
lock_settle_tt.png, from the same run.

The whole lock from 200 ps was run once on transistors at tt_27c_1v80, outside
CI (``make lock-long`` on commit 7d88fd2, 150 reference cycles). The phase
error came within 40 ps after 236 ns, and the run ended with 91 locked cycles,
a final phase error of -11.4 ps and 27.5 mW (doc/img/lock_long_tt.png).

Loop model
~~~~~~~~~~

model bench. The loop gain, phase margin and cold start come from the
phase-domain model with the pump, oscillator, filter and paths measured at
the corner. The bench computes noise and jitter at tt_27c_1v80 alone, where
the jitter rows stand (``FARQ_MODEL_NOISE=all`` computes them at every
corner).

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 18

   * - Row
     - Limit
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
     - Range, status
   * - loop bandwidth, open-loop unity gain (MHz)
     - 3.5 to 6.5
     - 5.10
     - 3.84
     - 4.52
     - 3.84 to 5.10, met
   * - phase margin (degrees)
     - at least 55
     - 60.8
     - 63.7
     - 59.9
     - 59.9 to 63.7, met
   * - jitter, 10 kHz to 100 MHz, rms (ps), estimate
     - at most 1.5, tt
     - 0.948
     -
     -
     - met
   * - jitter, stretch (ps), estimate
     - at most 1.2, tt
     - 0.948
     -
     -
     - met
   * - cold start including band search (us), stretch
     - at most 20
     - 15.36
     - 15.36
     - 15.36
     - met
   * - band at lock in the cold start
     -
     - 5
     - 6
     - 3
     -
   * - reference spur, model (dBc)
     -
     - -69.5
     - -64.5
     - -74.8
     -
   * - pump gain near lock (uA), Kvco at lock (MHz/V)
     -
     - 306.2, 404.4
     - 246.2, 322.3
     - 384.7, 324.5
     -
   * - vtune capacitance (fF)
     -
     - 644
     - 468
     - 725
     -

The loop bench's own loop-gain figure, from the fitted filter elements and the
same block runs, gives 5.20, 3.98 and 4.57 MHz with 61.7, 64.4 and 60.5
degrees at tt, ss and ff. The model bench's row uses the response measured at
vctrl with the pump connected, which adds the pump's own conductance and
capacitance there (2.8 uS and 171 fF at tt) and reads 0.1 MHz lower at tt. The
filter's measured response alone gives the element values' figures. The
clean-clone run of 7d88fd2, which computed noise at every corner, gave a
jitter of 2.15 ps at ss_125c_1v71 and 0.723 ps at ff_m40c_1v89 (estimates, not
rows).

Jitter by source
~~~~~~~~~~~~~~~~

The model bench's jitter is the sum of edge terms, each the node noise from
.noise at a bias point at the crossing divided by the slew there in a
transient, with the oscillator's own phase noise from its impulse sensitivity.
The feedback edge leaves the divide-by-2 on the Q clock and passes the
retimer, the fb converter and the fb flip-flop, each with its own term. The
2/3 chain has no term, because the retimer samples its output on the Q clock.
The tt column is from the clean-clone run of 8d8bcd4, with the phase
detector's kit cells extracted from their layouts. The ff column is from the
clean-clone run of e94704b, on the second detector and the kit's plain cell
netlists, since the model bench no longer computes noise at ff in CI.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source, estimate
     - tt (ps)
     - tt share
     - ff, e94704b (ps)
     - ff share
   * - pump
     - 0.838
     - 60.7 %
     - 0.613
     - 72.1 %
   * - retimer, output and clock
     - 0.344
     - 10.2 %
     - 0.162
     - 5.1 %
   * - reference path and PFD flip-flop
     - 0.388
     - 13.0 %
     - 0.152
     - 4.5 %
   * - fb flip-flop
     - 0.389
     - 13.1 %
     - 0.152
     - 4.5 %
   * - output path
     - 0.112
     - 1.1 %
     - 0.075
     - 1.1 %
   * - filter
     - 0.084
     - 0.6 %
     - 0.059
     - 0.7 %
   * - oscillator
     - 0.077
     - 0.5 %
     - 0.246
     - 11.6 %
   * - fb converter
     - 0.075
     - 0.5 %
     - 0.050
     - 0.5 %
   * - divide-by-2 on the feedback path
     - 0.052
     - 0.2 %
     - 0.032
     - 0.2 %
   * - total
     - 1.075
     -
     - 0.722
     -
   * - reference source at -150 dBc/Hz, apart from the total
     - 0.094
     -
     - 0.091
     -

The free-running oscillator's phase noise, estimated by the same bench, is
-91.0, -113.2 and -133.6 dBc/Hz at 0.1, 1 and 10 MHz at tt_27c_1v80, and
-72.0, -99.9 and -125.7 dBc/Hz at ff_m40c_1v89 in the run of e94704b. The plot
of phase noise by source (doc/img/phase_noise_tt.png) is from the clean-clone
run of commit b883597, on the schematic divide-by-2.

The pump's term follows its on-time, the UP and DN overlap and the static
offset (469 ps at tt_27c_1v80 in this run). The two flip-flop terms were
0.216 ps each on the kit's plain cell netlists. On the extracted cells their
sensed clock node slews at 14.5 V/ns with 1.35 uV/rtHz of node noise at
3.16 MHz, which gives 0.388 ps each.

The retimer's term is mostly the noise of its master latch. At the balanced
bias point of its .noise run both latches are half on, so that noise reaches
the output through the slave, while at the real edge the master holds a full
swing. The term therefore overstates the retimer, most at ss_125c_1v71 (2.07
of 2.36 ps in the clean-clone run of b883597), and every jitter figure here is
an upper estimate in that term. A bias point with the master held at full
swing is not built.

Supply pushing and supply noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The varactor gate bias is one lvt diode drop below vdd, so the oscillator moves
with the supply at close to its Kvco. The vco bench reads the pushing in the
centre band at vdd/2, and the model bench at its lock band and vtune. Each
bench also gives the jitter that a supply noise of 100 nV/√Hz adds through the
pushing, apart from the jitter row. The model bench computes this at
tt_27c_1v80 alone, with its other noise figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, estimate for the jitter
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
   * - pushing, vco bench (MHz/V)
     - -371.5
     - -338.4
     - -334.7
   * - pushing, model bench at its lock band (MHz/V)
     - -341.9
     - not computed
     - not computed
   * - jitter of 100 nV/√Hz on vdd, model bench, jitter_supply_ps (ps)
     - 0.888
     - not computed
     - not computed
   * - the same, vco bench (fs)
     - 815
     - 742
     - 734

In the clean-clone run of e94704b the model bench gave -284.3 and
-268.5 MHz/V at ss_125c_1v71 and ff_m40c_1v89, and 0.731 ps of supply jitter
at ff_m40c_1v89. A ground-referred varactor bias that keeps its temperature
tracking is not built (vco_pushing, open). The supply noise must therefore be
kept well below 100 nV/√Hz, above all beyond the loop bandwidth, where the
loop does not correct the oscillator. At 100 nV/√Hz the supply adds about as
much jitter as the whole jitter row's figure.

Quadrature outputs
~~~~~~~~~~~~~~~~~~

quad bench at tt_27c_1v80, 8 mismatch samples, transistors (extracted
divide-by-2, converters, detector and bias, the detector's kit cells from
their extracted layouts), in the clean-clone run of 8d8bcd4. The detector's null is measured
with real edges in short runs, the converter edges at each code that the search
visits in short runs, and the search run on those decisions. The spacing error
is the worst of the four spacings from 90 degrees, the duty error the worst
output's distance from 50 %. The comparator flip points are those of the
sample's own comparator (lvt input pair and NAND latch) at the skew and duty
common modes, found by the bench's flip search.

.. list-table::
   :header-rows: 1
   :widths: 8 13 13 13 13 13 13 14

   * - Sample
     - Spacing before trim (deg)
     - Spacing after trim (deg)
     - Duty before trim (%)
     - Duty after trim (%)
     - Decisions, passes
     - Flip points, skew / duty (mV)
     - Drift (ps)
   * - 1
     - 4.75
     - 1.59
     - 4.03
     - 0.15
     - 130, 3
     - 10.7 / 5.5
     - 0.154
   * - 2
     - 8.84
     - 1.05
     - 1.48
     - 0.47
     - 190, 5
     - 21.0 / 6.7
     - 0.153
   * - 3
     - 7.43
     - 0.51
     - 4.14
     - 0.70
     - 220, 6
     - -4.8 / 2.0
     - 0.262
   * - 4
     - 5.64
     - 1.17
     - 5.29
     - 0.46
     - 190, 5
     - 5.7 / -5.3
     - 0.183
   * - 5
     - 10.75
     - 0.57
     - 5.51
     - 0.73
     - 220, 6
     - -4.1 / 2.7
     - 0.151
   * - 6
     - 9.05
     - 1.53
     - 6.26
     - 0.52
     - 130, 3
     - -5.0 / -4.3
     - 0.199
   * - 7
     - 10.46
     - 3.96
     - 5.07
     - 0.65
     - 130, 3
     - 2.9 / -0.6
     - 0.237
   * - 8
     - 10.28
     - 2.80
     - 4.32
     - 0.64
     - 130, 3
     - 16.5 / 11.4
     - 0.209

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Row
     - Limit
     - Range over samples
     - Status
   * - quadrature spacing error after trim, detector error included (deg)
     - at most 1.5
     - 0.51 to 3.96
     - met in samples 2 to 5, missed, open
   * - duty error after trim (%)
     - at most 1
     - 0.15 to 0.73
     - met
   * - quadrature spacing error before trim (deg), stretch
     - printed
     - 4.75 to 10.75
     - not a limit
   * - duty error before trim (%), stretch
     - printed
     - 1.48 to 6.26
     - not a limit

Every sample ran to the end. The detector's selection switches load the
converter outputs by the selection, by about 1 fF with mismatch, and the
mid-code edges moved by 0.15 to 0.26 ps between the first segment and the
last, inside the bench's 0.3 ps drift check. Every skew bank is monotonic,
with least steps of 0.19 to 0.43 ps, and the duty banks' least steps are
0.43 to 0.50 %. A sample took 313 to 364 s of CPU.

The comparator's flip points with mismatch lie between -5.3 and 21.0 mV,
and the trim takes the midpoint of the flip codes of the two chop states, so
the comparator's offset cancels to within a code. The trimmed spacings lie
within 0.04 to 0.75 degrees of the spacings that the bench's plant predicts
from the same decisions, so the residual comes from the decisions
themselves. The detector's nulls after chopping differ from zero in mismatch
by the mismatch of each clock's local buffers and pass gates, which chopping
does not cancel (design notes, quadrature trim).

qdet bench, the detector alone on its schematic with its kit cells extracted
from their layouts, with edges of known skew
through 300 ohm at 88, 89, 91 and 92 degrees and 49 and 51 % duty, in both
input orders and both chop states. The comparator has the pfet_01v8_lvt
input pair (2/1) and an inverter on each output ahead of a NAND set-reset
latch, so both outputs see the same load in either held state.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 12 18

   * - Row, project
     - Limit
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
     - Range, status
   * - detector null after chopping (deg)
     - at most 0.6
     - 0.065
     - 0.068
     - 0.037
     - 0.037 to 0.068, met
   * - wrong decisions in single chop states
     - 0
     - 0
     - 0
     - 0
     - met
   * - null after chopping, 10 mV comparator offset (deg)
     - at most 0.6
     - 0.065
     - 0.068
     - 0.037
     - 0.037 to 0.068, met
   * - wrong decisions through chopping, 10 mV offset
     - 0
     - 0
     - 0
     - 0
     - met
   * - duty null after chopping (%)
     -
     - 0.032
     - 0.001
     - 0.048
     -
   * - comparator flip point at vdd/4 and vdd/2 (mV)
     -
     - -0.12, -0.12
     - 0.12, 0.12
     - -0.12, -0.12
     -
   * - skew flip point with the 10 mV offset (mV)
     -
     - -9.96
     - -9.96
     - -9.73
     -

Every decision is right in each chop state at every corner. The earlier
comparator, with a pfet_01v8 input pair and a NOR latch, decided wrong 4 times
at tt and at ff in the clean-clone run of e94704b (design notes, single chop
states of the detector without mismatch). The flip points lie within the flip
search's 0.23 mV step of zero at both common modes, and the offset copy moves
the skew flip point by the whole 10 mV, which chopping then removes. The trim
sets each code at the midpoint of the flip codes that it finds in the two chop
states. The settled decisions of the whole detector were checked against these
predictions outside CI (qdet_direct under `Open rows`_).

Logic
~~~~~

logic bench, no corners (Icarus around the model, once), and flow bench, no
corners (the stock OpenROAD flow, timed at the kit's slow and fast Liberty
corners in one run). Every output of the logic leaves it from a flip-flop.
The sequencer decodes en, hold, slip_clr and lock from its next state into
their own flops, and det_sel and det_chop are registered after the choice
between the trim and the detector register.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Row
     - Limit
     - Figure
     - Status
   * - failed checks of the self-checking bench
     - 0
     - 0
     - met
   * - cases run, the failing calibration among them
     - at least 6
     - 15
     - met
   * - output bits unknown after reset, Icarus (592 checks)
     - 0
     - 0
     - met
   * - setup slack, worse of slow and fast corners, 5 % derate (ns)
     - at least 0
     - 1.965
     - met
   * - hold slack, same run (ns)
     - at least 0
     - 0.147
     - met
   * - routing and antenna violations of the stock flow
     - 0
     - 0
     - met

The bench's check of the output registers, on a flat Yosys synthesis, found no
output bit driven by anything but a flip-flop. Verilator lint gave no warning
and Yosys mapped the logic to 1297 generic cells in the same bench run, which
took 46 s in the clean-clone run of f28dbfd. In the flow bench of that run the
setup slack is 1.965 ns at slow and 3.046 ns at fast, and the hold slack 0.335
and 0.147 ns. The routed logic holds 2078 cells in 14046 um2 at 37.1 %
utilisation, with no routing DRC or antenna violation. The flow took 226 s of
the bench's 230 s of wall time. The
constraints and the paths that set the slacks are in doc/logic.rst.

Power
~~~~~

The loop bench measures the supply of the whole IP, and of the settling run,
whose transistors are the pump, filter, phase detector and bias. It gives no
figure by block. The vco and divider benches print the supply current of the
cells that they hold, each in its own bench at the corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_m40c_1v89
   * - whole IP in lock, lock cycles (mW)
     - 24.5
     - 21.0
     - 28.8
   * - settling run, pump, filter, phase detector and bias (mW)
     - 1.60
     - 1.26
     - 2.00
   * - oscillator cell, centre band at vdd/2, vco bench (mA)
     - 3.66
     - 3.72
     - 3.70
   * - divide-by-2, divider bench (mA)
     - 1.02
     - 0.81
     - 1.29
   * - 2/3 chain, divider bench (mA)
     - 0.77
     - 0.59
     - 0.97
   * - retimer, divider bench (mA)
     - 0.41
     - 0.31
     - 0.52

The output converters, the fb converter, the detector, the bias cell alone and
the logic are not measured apart. The whole IP draws 3.0 mW less at tt than
in the clean-clone run of e94704b (27.5 mW), because each gate pin of the
third detector has its own small buffer behind the selection switches, where
the second detector drove every pass gate from wide local buffers (design
notes, quadrature trim).

Crossings
~~~~~~~~~

The crossings of the corner ranges do not run in CI. ``make crossings`` runs
the vco, divider and pump benches at the four crossings, and ``make
crossings-check`` holds the rows of the case mended at ss_125c_1v71_rclow (ss
transistors at 125 °C and 1.71 V with resistors and capacitors low). In the
run of ``make crossings`` on commit ff6b131, on the extracted divide-by-2, the
divider bench at ss_125c_1v71_rclow gave 0 wrong counts and 18.9 dB of margin
(limit 6 dB), with the least latch VSW/(VGS-VTH) at 1.21. At
ff_m40c_1v89_rchigh, where band 7, the highest, is the centre band, the
oscillator's reach rule misses by 7.8 MHz downward (vco_reach, open).
doc/crossings.rst has every crossing's figures and says which run each comes
from.

Open rows
~~~~~~~~~

These rows stand open in signoff/pending. In the clean-clone run of 8d8bcd4
the quadrature row failed, and every other row was met. No limit has been
revised.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Row (pending key)
     - Best figure
     - State
   * - quadrature after trim (farq:spec:quadrature)
     - 0.51 to 3.96 degrees in 8 samples, met in samples 2 to 5 (this run).
       The clean-clone run of 7d88fd2 on the earlier comparator gave 0.32 to
       2.08 degrees, met in 3 of 7
     - missed against 1.5 degrees
   * - supply pushing, not a row (vco_pushing)
     - -334.7 to -371.5 MHz/V (vco bench, this run)
     - a ground-referred varactor bias is not built
   * - reach with the band kept over temperature, project (vco_reach)
     - met at the three corners (19.5 to 36.3 MHz, this run) and at three
       crossings, -7.8 MHz at ff_m40c_1v89_rchigh (``make crossings`` on
       ff6b131). With the plan's whole 35 MHz drift allowance the rule
       misses downward by 7.0 MHz at tt_27c_1v80 and 9.5 MHz at
       ff_m40c_1v89 (this run)
     - missed at one crossing, which needs a wider tuning range at the top
       band
   * - CI time (ci_time)
     - 34.0 minutes and 14245 s of CPU on 8 cores from start to last line
       (clean-clone run of f28dbfd), 0.80 of the run before the cut by
       ngspice's work
     - over the 30-minute aim and within CI's 120-minute limit on 8 cores;
       the third of the CPU that a 2-core machine needs is not reached
   * - settled decisions of the whole detector (qdet_direct)
     - 12 of 12 settled decisions agree with the qdet bench's predictions
       (``make qdet-direct`` on commit eb043ae, lvt comparator), 10 of 12 on
       ebfa8d8 with the earlier comparator. The duty differences settle some
       7 mV towards a lower ck0 duty than the gate averages
     - the duty path settles below ck0's own average, cause not found
   * - duty bank steps (quad_duty_bits)
     - monotonic in 8 samples (``make quad-duty-bits`` on 7f81868), steps
       of 0.34 to 0.92 % read at every code of samples 1 and 2 (``make
       quad-duty-sweep`` on b66683f)
     - steps about twice the plan's 0.3 %
   * - long runs outside CI (long_runs)
     - ``make lock-long`` on 7d88fd2 (91 locked cycles of 150)
     - make quad-mismatch and make quad-transient not run
   * - static phase error in 100 mismatch samples (pump_mismatch_yield)
     - 6 of 300 static phase errors above 40 ps, the worst 51.1 ps at vctrl
       0.5 V in sample 19 (``make pump-mismatch`` on 8c9c92f), against 14 of
       300 and 66.7 ps on ff6b131
     - the eight samples of CI meet the row, 2 % of the runs of the long one
       do not
   * - crossings outside CI (crossings_ci)
     - 0 wrong counts and 18.9 dB of margin at ss_125c_1v71_rclow (``make
       crossings`` on ff6b131)
     - the crossings' configuration runs by ``make crossings-check``

Plots
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents and run
   * - doc/img/tuning_tt.png
     - the eight bands from 0.4 to 1.4 V of vctrl at tt_27c_1v80,
       ``make tuning-plot`` on the vco bench of the clean-clone run of
       22a9e26, schematic divide-by-2
   * - doc/img/lock_tt.png, lock_ss.png, lock_ff.png
     - the whole-IP runs near lock and after the step, and the model, at
       each corner, drawn by farq.plots (as ``make lock-plots`` does) from
       the loop folders of the clean-clone run of 92ae276, extracted
       divide-by-2
   * - doc/img/lock_settle_tt.png
     - the settling run at tt_27c_1v80, same run
   * - doc/img/lock_long_tt.png
     - the whole IP from 200 ps at tt_27c_1v80, ``make lock-long`` on
       commit 7d88fd2
   * - doc/img/phase_noise_tt.png
     - phase noise by source at tt_27c_1v80, model bench of the clean-clone
       run of b883597, estimate
   * - doc/img/div2_layout.png
     - the drawn divide-by-2, ``make layout-plot`` from the GDS of
       ``make layout``
   * - doc/img/logic_routed.png
     - the routed logic, ``make flow-plot`` from the GDS of the flow bench's
       development run on commit e41ad03

.. image:: img/lock_tt.png

.. image:: img/phase_noise_tt.png

Port from the SiGe design
-------------------------

The SiGe radar synthesizer paper describes a 4.8 to 6.8 GHz integer-N PLL in
0.13 um SiGe BiCMOS. Each row gives one of its choices, what replaces it in
FARQ and why. Figures of FARQ are from the clean-clone run of 92ae276.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - SiGe choice (section)
     - SKY130 replacement
     - Reason
     - FARQ figure
   * - NPN cross-coupled VCO core with a tail filter capacitor and a 4-bit MIM
       bank whose off switches have their drains biased to the supply
       (section II.A, Fig. 2)
     - NMOS cross-coupled pair, fed from a long pfet_01v8 tail at the coil's
       centre tap with the MIM tail filter capacitor there, pfet_01v8
       varactors and a 3-bit MIM bank whose off switches have their drains
       pulled high through res_high_po from local inverters
     - FARQ is a CMOS port. Feeding the tank from the top keeps every node at
       or below vdd, so the 1.8 V devices stay within their 1.95 V rating.
       The range needs to cover only the corners' spread, so three bits are
       enough
     - largest device voltage 1.854, 1.788 and 1.927 V (vco bench), least
       band overlap 116.4 MHz
   * - Bi-CMOS charge pump against source and sink mismatch and for headroom
       (section I)
     - cascoded CMOS current-steering pump with a replica loop that sets the
       sink equal to the source at the buffered vctrl, and a complementary
       idle-branch buffer
     - no bipolar device is used in the port. The replica loop gives the
       matching and the cascodes the headroom over vctrl 0.5 to 1.3 V at
       1.71 V
     - UP against DN -0.33 % at vctrl 0.9 V (tt), static phase error at most
       16.4 ps, spur at most -75.4 dBc
   * - CML phase detector and pump at 200 mV swing, fed by the divided signal
       at CML level (section I)
     - tri-state PFD of kit flip-flops, whose reset gates give the reset
       delay, fed through a CML-to-CMOS converter at mid codes
     - the kit's standard cells are CMOS, and a PFD of kit flip-flops needs a
       delay in its reset against the dead zone
     - UP and DN overlap 466 ps at tt, spur -80.0 dBc at tt
   * - 2.0 V supply (2.0 to 2.3 V), with a base divider ratio of 2/3 against
       the NPN's 1.6 V Vceo (abstract, section II.A, section III, Table I)
     - 1.8 V ±5 %
     - the supply of the chip's 1.8 V devices. With no bipolar core there is
       no Vceo limit, and the top-biased tank needs no divider
     - whole IP 24.5 mW at tt
   * - 6.56 GHz centre, 4.8 to 6.8 GHz range, 34 %, about 350 MHz/V
       (abstract, section III, Fig. 9)
     - 4.0 GHz, 3.92 to 4.08 GHz at every corner in 8 bands
     - the ADC takes 2.0 GHz quadrature clocks, which the divide-by-2 gives
       directly from 4.0 GHz. The range covers the corners and the band
       search, not a radar sweep
     - 3.584 to 4.324 GHz at tt, Kvco 373 to 410 MHz/V at vdd/2
   * - one divide-by-2 and five 2/3 cells, 32 to 63, output retimed by the
       VCO's divide-by-2 (section I, section II.C)
     - one divide-by-2 and three 2/3 cells, N = 16 (P = 8 to 15), retimed on
       the Q phase
     - the reference is 250 MHz, so N is 16. The retiming is kept, so the
       chain's own jitter does not reach fb
     - 0 wrong counts, retimer setup at least 160 ps and hold at least 184 ps
   * - Fosc = 0.157/RC from a latch delay of 1.594 RC (section II.B, eq. 2
       to 4)
     - the same timing analysis sizes every cell, with the constant refitted
       on SKY130 benches
     - the constant depends on the devices and on the R and C read from the
       netlist, so the divider bench refits it at every corner on the netlist
       that it simulates
     - k = 0.1812 to 0.1900 on the extracted divide-by-2, 0.1802 to 0.1847 on
       its schematic
   * - 100 kHz loop bandwidth with an 80 MHz reference (Table I)
     - 5 MHz with 250 MHz, third-order passive filter of res_high_po and
       cap_mim_m3_1
     - the specification sets the loop at 5 MHz with a 250 MHz reference, a
       wide loop that suppresses the oscillator's own noise
     - 3.84 to 5.10 MHz and 59.9 to 63.7 degrees over the three corners
   * - bipolar latch gain criterion, met because VSW is at least four times
       VT = 26 mV, and its MOS form with the first-order gm (section II.B,
       eq. 5 and 6)
     - MOS loop gain 2·VSW/(VGS−VTH) > 1, taken with margin as
       VSW/(VGS−VTH) > 1 for every CML latch
     - a MOS pair's gain goes with 1/(VGS−VTH) in place of 1/VT, and a swing
       above the overdrive is what switches the pairs fully (section II.B).
       Dropping the factor of 2 keeps a margin of 2 in loop gain
     - worst latch, the first 2/3 cell's output latch, 2.11, 1.45 and 2.72 at
       tt, ss and ff (divider bench), 1.21 at ss_125c_1v71_rclow (``make
       crossings`` on ff6b131),
       divide-by-2 latches 1.74 at ss
