Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that was kept. Figures are from the schematic at the corner named.

Oscillator
----------

PMOS tail mirror in triode
   The 4/1 PMOS diode could not carry the 100 uA of the first mirror stage,
   so its gate sat at 0.13 V, the tail mirror went into triode and the tail
   gave 2.2 mA instead of 3.5 mA. The mirror units were made 10/0.5.

Varactor in its flat region
   With the varactor gates wired to the tank, which sits near 0.77 V, vtune
   from 0.9 to 1.3 V fell in the flat part of the C-V curve and band 0 moved
   only 23 MHz there. The gates are now AC coupled through 1.8 pF and biased
   separately.

Temperature drift of 88 MHz
   A varactor gate bias taken as a fraction of vdd gave 88 MHz of drift from
   -40 to 125 C at fixed band and vtune, because the C-V curve shifts about
   1.6 mV/K. The gate bias is now one lvt diode drop below vdd, which tracks
   it, and the drift is within 14 MHz at the three corners.

Frequency error from the start-up kick
   An .ic kick left charge on the varactor coupling capacitors and moved the
   gate bias by 0.35 V, a 50 MHz error, and a 20 to 100 kohm gate feed settled
   too slowly for 12 ns runs. The bench now starts the tank with a
   differential current kick, the gate feed is 4 kohm (about 9 ns) and every
   frequency is read after 28 ns.

Bank switch over-stress
   With 10 um switches the on-switch gate-to-drain voltage reached 1.96 V at
   ff_m40c_1v89, above the 1.95 V rating of the 1.8 V devices. The switches
   are 20 um a unit and the off-drain dividers are fed from local inverted
   bit lines, which gives 1.93 V.

Frequency falling after start-up
   As the swing grew, the varactors' average charge moved and pulled both
   gate nodes down, and with 4 kohm feeds, 1.8 pF coupling capacitors and a
   15 uA lvt diode the gates recovered with a time constant of about 37 ns.
   The tank frequency fell 25 MHz and took about 150 ns to come within
   1 MHz. The diode is now 300 um at about 320 uA and the feeds are
   1.76 kohm, so the frequency settles in 15 to 22 ns at the three corners.
   The cost is about 7 % of tank swing and 0.3 mA.

Decoupling the gate bias
   A 3.6 pF capacitor on the gate bias node slowed its own recovery, and the
   settling time rose to 33 ns. The node is made stiff by the diode's
   conductance instead.

Creep after a band change
   After a band change the drains of the switches that turned off recharged
   through 50 kohm, which left a 4.5 MHz creep over 50 ns. The drain bias
   resistors are scaled to each bit's capacitor (100, 56 and 31 kohm), and a
   band change settles in 3 to 7 ns.

Typed tank load
   The vco and pump benches loaded the tank with a typed 100 fF into 20 fF a
   side. The div2 cell itself now loads the tank, fed from the bias cell,
   with 35 fF on each output for its next stages (their input at 2 GHz in an
   .ac run at tt). This moved band 4 at tt_27c_1v80 by -7.5 MHz.

Supply pushing
   The varactor gate bias is one lvt diode drop below vdd, so the oscillator
   moves with vdd by -296 to -344 MHz/V (vco bench, three corners). An ideal
   ground-referred gate bias gave +6 MHz/V in a probe run at tt, which
   confirms the cause. A PMOS follower driven by a constant-gm current
   through a res_high_po gave +1.11 mV/K where +1.35 mV/K is needed, sat at
   1.40 V instead of 1.14 V and followed vdd at 0.40 V/V. An NMOS follower
   lacks headroom at 1.71 V. A ground-referred reference with the varactor's
   temperature coefficient and a buffer is a new block, and the case stays
   open.

Divider chain
-------------

Starved lvt switches
   A 2 um nfet_01v8_lvt carries only about 70 uA at VGS = 0.8 V, so a 1 mA
   latch starved its tail. The divide-by-2 switches are 8 um (nf = 4) and the
   clock bias was raised to about 1.07 V.

2/3 cells too slow for the modulus loop
   Sized at 2 Fosc = 1.3 times their input, the first cell's modulus latch
   never fired at tt_27c_1v80 and the chain gave no output. The next cell's
   modulus arrives one of its own latch delays after the output edge and
   missed the window. The 2/3 cells are now sized at about three times their
   input (4 kohm and 100 uA a latch in the first cell).

Metastable start in short runs
   Started from the balanced operating point, the divide-by-2 stayed
   metastable for about 3 ns at low drive, so the sensitivity search failed
   good drives. The bench sets an initial condition on the outputs.

Counts of the first output cycles
   The first output cycle after start-up is long or short, and at
   ss_125c_1v71 the first edge came after about 6 ns. Counting starts after
   2.3 ns, and each output interval is divided by the input period and
   rounded, so an edge that drifts across an input edge doesn't give 17.

Retimer latch gain at ss
   The retimer read VSW/(VGS-VTH) = 0.96 at ss_125c_1v71. Its switches are
   4 um with 2.5 kohm loads, which gives 1.86. VSW is read as I R at the
   operating point.

Node capacitance read at 1 GHz
   The admittance of a latch output at 1 GHz gave a negative capacitance
   because the latch pair's own loop dominates there. It is read at 50 GHz.

Self-oscillation run on a fixed reference
   At ss_125c_1v71 with resistors and capacitors low the divider bench
   stopped, because the free-running divide-by-2 swung 49.6 mV against the
   bench's 50 mV floor, although the chain divided at every ratio. That run
   fed the cell a fixed 20 uA, where in use the bias cell's V/R branch sets
   the tail, which rises when resistors are low. The run now takes every
   current from the bias cell, which gives 66 mV there and 74 mV at
   ff_125c_1v71. The latch loop gain is only just above one at both hot,
   resistors-low crossings, though the chain keeps over 20 dB of divider
   margin there.

Divide-by-2 layout
------------------

layout/div2.tcl draws the divide-by-2 in Magic, and ``make layout`` writes
build/layout/div2.mag and build/layout/div2.gds. Devices come from the
kit's generators, one call a device, and the script paints every wire,
ring and label itself. The I and Q latches stand side by side in the same
orientation, each in its own p+ ring. From the bottom, a latch holds two
tail rows of 13 fingers (2/0.5 um), then the clock, hold and track pairs.
Each pair is four islands of two 2 um fingers that share their drain, in
A B B A order, and every row has a dummy finger at each end with gate,
source and drain on vss. The four outputs run on metal4 tracks of one
length over both latches, each with a tap in its own latch and one in the
other, and the clocks run on metal2 tracks of one length under them. The
two coupling capacitors are mirrored about the centre of the clock tracks,
with the bias resistors outside them, and the tank inputs enter from
below. The loads stand in one row above the output tracks. The reference
diode, its off switch, the enable inverter and the divider switch share a
ring of their own, and the inverter's pfet has its own well tied to vdd.
The picture (doc/img/div2_layout.png) comes from ``make layout-plot``.

The figures of the drawn cell, from ``signoff run signoff/div2.toml --only
drc,lvs,pex`` and ``signoff extract signoff/div2.toml div2`` on commit
cba64c7:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - div2.area_um2
     - 3738.8 um2
   * - div2.wiring_fF, every net
     - 201.5 fF
   * - ip, in, qp, qn, total wire capacitance
     - 19.4, 20.2, 20.4, 20.5 fF
   * - of which between ip and in, qp and qn
     - 7.4, 8.0 fF
   * - ckp, ckn, total wire capacitance
     - 23.6, 23.5 fF
   * - of which between ckp and ckn
     - 6.3 fF

The output tracks and their taps are of one length, but the risers from the
loads to their tracks differ by up to 5.4 um of metal3, which leaves the
four outputs within 1.1 fF of each other.

Wiring estimate
   Before drawing, the wiring was estimated from the floorplan at about
   0.05 to 0.08 fF/um (the kit's Magic coefficients for metal2 and metal3).
   An output came to some 40 to 60 um, 3 to 5 fF with its crossings, and a
   clock to some 30 um, about 2 fF, both inside the schematic's 20 and 8 fF,
   so no resize was made before drawing. The estimate left out the fringe
   between each finger's gate and the drain strips beside it, which in the
   hold pair couples ip to in, and the coupling between complementary
   buses, which a differential swing counts twice.

Extracted latch too slow at ss
   The first drawn cell (commit 6190541, tail 22 units, loads 1.09 kohm)
   stopped the divider bench at ss_125c_1v71: with every load in place the
   divide-by-2 gave no fb edge at 4.0 GHz and 400 mV of drive. Its node
   capacitance read 102.9 fF against 86.8 fF for the schematic with its
   wire loads, and 2 Fosc fell from 3.22 to 2.72 GHz. The extraction had
   11.1 fF between ip and in. The data columns were moved inside the rings
   next to the rows and the output tracks spread to 1.8 um, which gave
   7.4 fF. The cell was then resized to take back the rest: 26 tail units
   (0.52 mA at tt) and loads of 2.96 um (0.92 kohm at tt), so that I R and
   the swing stay and RC returns to the schematic's value. The clock and
   latch pairs keep their size, so the tank sees only the drawn wiring
   change. VSW/(VGS-VTH) falls from 1.82 to 1.74 at ss_125c_1v71.

The DRC and LVS failures below were met in development runs of ``signoff
run signoff/div2.toml --only drc,lvs,pex`` on the script before commit
6190541, the first that passed all three.

Wire loads refused by LVS
   LVS refused the schematic's ideal cwire capacitors. They were taken out
   of cells/div2.sch, since the extraction now gives the wiring.

Ring corners
   The substrate ring was painted as four pieces, each inset on every side,
   which left local interconnect and metal1 gaps of 0.16 um at the corners
   (li.3, m1.2). Each layer's pieces now overlap at the corners.

Cells read back from an earlier run
   Magic's load reads a cell from disk when one exists, so shapes removed
   from the script stayed in build/layout and gave errors at places where
   nothing was drawn any more. The script empties build/layout first.

Resistor implant between RTOP and RBOT
   RTOP and RBOT stood side by side 1.5 um apart, and their rpm layers
   joined into one shape with a neck below 1.27 um (rpm.1a). RTOP now stands
   in line above RBOT.

vb shorted to vdd
   The vb riser on metal2 crossed the pfet's vdd straps on metal2, and LVS
   found vb merged into vdd. vb now runs on metal1 past the supply line and
   down on metal2 outside it.

Off switch drain
   The ib strap overlapped the off switch's drain strip by 35 nm, which left
   a metal1 notch (m1.1). The strap now covers the strip.

Tail gate via
   The via from the tail gate bar to metal2 sat 0.115 um from the last
   drain strip (met1.2). It now sits on a stub above the bar.

Gate contacts of an island
   The two gate contacts of an island lay 0.11 um apart in local
   interconnect (li.3). Both fingers share the gate, so the contacts are
   bridged in poly and local interconnect.

The divider bench at ss_125c_1v71, on the schematic before the layout key
(commit 5be8163, with the wire loads) and on the extracted cell (commit
cba64c7):

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, 22 units, 1.09 kohm
     - extracted, 26 units, 0.92 kohm
   * - least swing at 3.92 / 4.08 GHz (mV)
     - 196.7 / 247.3
     - 153.9 / 193.1
   * - least tank swing (mV)
     - 755.6
     - 758.1
   * - divider_margin (dB)
     - 9.70
     - 11.88
   * - fosc_k
     - 0.1801
     - 0.1812
   * - 2 Fosc (GHz)
     - 3.215
     - 3.368
   * - load resistance (ohm), node capacitance (fF)
     - 1284, 86.8
     - 1133, 93.6
   * - divide-by-2 current (mA)
     - 0.699
     - 0.811
   * - band 4 at vctrl 0.5, 0.9, 1.3 V (GHz)
     - 3.701, 3.831, 3.912
     - 3.686, 3.814, 3.894

The divider bench on the extracted cell (commit 79ba653) at the other two
corners, beside the schematic's margin from the README's run:

.. list-table::
   :header-rows: 1

   * - corner
     - least swing at 3.92 / 4.08 GHz (mV)
     - divider_margin (dB)
     - schematic margin (dB)
     - fosc_k
     - 2 Fosc (GHz)
   * - tt_27c_1v80
     - 25.1 / 25.1
     - 28.85
     - 24.6
     - 0.1858
     - 4.118
   * - ff_m40c_1v89
     - 60.4 / 47.8
     - 21.01
     - 27.0
     - 0.1900
     - 4.995

At ff_m40c_1v89 the faster cell needs more drive at 3.92 GHz, which sits
further below its self-oscillation, and the margin falls by 6 dB while it
stays far above its 6 dB row.

The refitted constant moves by 0.6 %, so the latch delay of 1.594 RC holds
for the drawn cell as well as for the schematic. At the crossing
ss_125c_1v71_rclow (signoff/crossings.toml, commit 79ba653 with the layout
key) the extracted cell keeps 20.92 dB of divider margin, and its latch pair
runs free with 61.7 mV of swing against the bench's 50 mV floor, where
doc/crossings.rst gives 66 mV for the schematic. The tank runs 15 to
18 MHz lower with the extracted divider, from the clock wiring. The vco
bench at ss_125c_1v71 on the extracted cell (commit 79ba653) gives 3.423
to 4.151 GHz, a least overlap of 116.4 MHz, 24.0 ns of settling and
36.3 MHz of reach left, every row met, against 3.435 to 4.172 GHz, 118 MHz,
23.3 ns and 31.6 MHz on the schematic in the README's run.

The divider bench's sensitivity runs loaded the divide-by-2 with unbiased
twins of the chain and retimer on both phases, where the IP has the biased
cells on their own phase. A biased input presents about 10 fF a pin against
6 fF for a twin (div2 bench), so the bench read less swing than the IP needs:
193.1 mV at 4.08 GHz and 11.88 dB of margin at ss_125c_1v71 on the extracted
cell. The sensitivity runs now carry the biased chain and retimer as in the
IP, and the same run reads 243.1 mV and 9.88 dB (signoff sim of the divider
bench at ss_125c_1v71 on the commit that made the change), within 0.1 mV of
the div2 bench's 243.2 mV with its measured load capacitors.

The clean-clone run of commit e94704b is the first with the extracted
divide-by-2 in every bench that holds it, and it also carries the wider
detector buffers (quadrature trim, below) and KLU in the pump's decks. Against
the clean-clone run of b883597 on the schematic, the bands sit 12 to 26 MHz
lower (highest frequency 4.324, 4.151 and 4.476 GHz at tt, ss and ff, least
overlap 149, 116 and 151 MHz), the reach left moves by -0.7, +4.7 and
-2.3 MHz, settling by at most 0.6 ns, and the divider margin reads 26.9, 9.9
and 23.0 dB with the sensitivity runs now loaded as in the IP. The whole IP
locks with 24, 32 and 34 cycles (23, 20 and 26), ends 10.6, 19.3 and 15.6 ps
from zero, and the model agrees with it within 8.3, 5.6 and 9.0 %. Power at
tt rose from 24.6 to 27.5 mW. At ss_125c_1v71 a development run of the loop
bench with the resized divide-by-2 and the first detector gave 21.3 mW
against 21.0, and the clean-clone run 23.9 mW, so most of the rise comes
from the detector's wider buffers, which switch at 2 GHz whether or not a
trim runs. The pump's figures moved by under 0.15 ps
and 0.15 dB.

Own bench of the drawn cell
   signoff/div2.toml holds the div2 cell alone, so its one row,
   div2_sensitivity, is measured on the extracted cell. The div2 bench
   (farq/benches/div2.py) drives the clock inputs with a differential sine
   through 250 ohm a side, the coil's parallel loss at 4 GHz (Q = 10 on
   2 nH, about 500 ohm across the tank) that the coupling capacitors see at
   resonance. Each output is loaded by capacitors equal to the input
   capacitance of what it drives in the IP, and ib takes the current of a
   copy of the bias cell's V/R string (four res_high_po_0p69 of 14.81 um,
   read from build/xschem/bias.spice) held at one third of vdd. The drive is
   bisected in log steps from 10 to 400 mV a side, six halvings (6 %
   resolution), at 3.92 and 4.08 GHz, and the row takes the larger least
   swing at the pins.

   .. list-table::
      :header-rows: 1

      * - load on each output, one pin
        - ip, in
        - qp, qn
        - fF at 2 GHz
      * - 2/3 chain, first cell
        - biased
        - unbiased twin
        - 9.92 / 6.02
      * - retimer clock
        - unbiased twin
        - biased
        - 5.92 / 9.86
      * - output converters
        - ck0 and ck180
        - ck90 and ck270
        - 13.82 each

   The capacitances are the fundamental of each pin's current against its
   voltage at 2 GHz, with the loads wired as in the IP and driven by the
   divide-by-2 itself, from the divider bench's input run at tt_27c_1v80 on
   commit 7ce8c0d, run alone through signoff sim. The divider bench prints
   them (cin_*_ff) and ib_div2 at every corner, so the typed values can be
   compared with each run. On the schematic before the resize for the drawn
   wiring (``signoff sim signoff/div2.toml div2 --schematic``, commit
   687b56f) the row read 56.0, 293.9 and 21.6 mV at tt, ss and ff, against
   33.3, 243.2 and 32.2 mV for the extracted cell in the clean-clone run of
   e94704b.

Div2 bench against the divider bench
   Before the divider bench's sensitivity runs carried the biased chain and
   retimer, the div2 bench read more than the divider bench's least swing
   (39.9 and 56.0 mV at tt against 25.4 and 39.8 mV). Capacitors stand for
   the cells in the div2 bench. In development runs by hand (plain ngspice,
   not through signoff) the free-running divider of the self-oscillation run
   fell from 1.89 to 1.72 GHz when its load cells were replaced by the div2
   bench's capacitors, and to 1.83 GHz when only the twins were replaced, by
   6 fF a pin.

Load resistors found by their nets
   The divider bench refits the Fosc constant twice, fosc_k on the netlist
   that it simulates (Magic's flat extraction once the layout key is set) and
   fosc_k_schematic on build/xschem/div2.spice. The load resistors are found
   by what they join, every res_high_po between an output and vdd, so
   numbered devices, width-named models, resistors in pieces and wire
   capacitors serve as well as the schematic. tests/cases/div2_extracted.spice
   is a hand-made flat netlist of that form.

Phase detector, pump and bias
-----------------------------

Replica loop with two stable states
   With the replica amplifier referred to the buffered vctrl, the loop had a
   second stable state with the buffer output latched near a rail. The
   amplifier now reads vctrl itself.

Switch drop at 1.3 V
   The 6 um PMOS switch dropped 0.29 V at vctrl = 1.3 V. It is 24 um.

Buffer pairs in triode
   The NMOS pairs of the buffer and replica amplifier, loaded by pfet_01v8
   mirrors, went into triode at vctrl = 1.3 V. The mirrors are
   pfet_01v8_lvt.

UP and DN skew
   The slip flip-flops loaded the ref pin and skewed UP against DN by
   29 ps, and drivers with different stage counts skewed the switches by a
   further 78 ps. Dummy loads then balanced fb against the reference, upb
   took three stages and dn a nand2_2 to slow its falling edge. The slip
   flip-flops now load ref and fb alike (Slip sample inside the reset
   pulse).

Ripple from switches inside the cascodes
   Switches placed inside the cascodes made the PMOS cascode slow to turn
   on, which gave 5.7 mV of ripple (-48 dBc). The switches sit at the output
   after always-on cascodes, which gives 0.5 mV (-69 dBc) at tt_27c_1v80.

No model at ff and -40 C
   An nfet_01v8 of 3 um a finger at L = 0.15 um has no valid model at
   ff_m40c_1v89 (its mobility goes negative). Those switches use 4 um
   fingers.

Slip sample inside the lock pulse
   A slip sample 0.8 ns after the reference edge caught the normal lock
   pulses. It was moved to about 1.2 ns, and has since been replaced (Slip
   sample inside the reset pulse).

Nonlinear charge near lock
   With one buffer in the reset path, the net charge was nonlinear near zero
   offset under mismatch (-38.5 ps in one sample at vctrl = 1.3 V). Two
   buffers made it linear on the kit's plain cell netlists (5.2 ps in that
   sample). The extracted cells are slow enough that the reset path needs
   no buffer (Slip sample inside the reset pulse).

Bias start-up stuck when cold
   The start-up shorted the PMOS gate line to the NMOS gate line and stuck at
   -40 C. It now pulls the PMOS gate line low.

VCO run too short at ss
   The pump bench's 37 ns VCO run was too short at ss_125c_1v71, where the
   band ran at 3.75 GHz. It is 40 ns.

Loop filter against the measured Kvco
   The first-cut filter assumed 220 MHz/V, but the vco bench measures 345 to
   392 MHz/V near vdd/2 at tt_27c_1v80, which would have put the crossover
   near 7 MHz. The filter impedance was scaled down by 1.68 with every time
   constant kept (R1 4.46 kohm, C1 37 pF, C2 0.5 pF, R3 595 ohm, C3
   0.48 pF), which gives 4.6 to 4.8 MHz and 63 degrees in the loop-gain
   model with the pump's measured 290 uA.

Replica loop as a second path from vctrl
   The replica amplifier compared the replica node with vctrl itself, so
   when vctrl moved the DN current moved with it at once, four times over in
   the main sink. During each overlap this added charge of the same sign,
   about -2 pF and -24 uS at 5 MHz on a node of about 0.8 pF, and the loop
   rang near 11 MHz at ss_125c_1v71. The amplifier now reads vctrl through a
   190 kohm res_high_po into a MIM capacitor, a pole near 250 kHz, and the
   path measured by the pump bench is a plain 0.16 to 0.26 pF with a few uS
   from 5 to 20 MHz at the three corners.

Static phase error under mismatch
   Sample 1 of 8 at tt_27c_1v80 gave 56.9 ps at vctrl 1.3 V. Two causes of
   similar size were found from the UP and DN currents, the buffer tracking
   and the PFD's internal edges printed per sample. The kit flip-flops'
   clock-to-Q and reset-to-Q mismatch spread the UP minus DN width by -26 to
   +31 ps, and the pump's 1 to 8 % current mismatch flowed into the 20 uA
   idle buffer and moved its output 20 to 60 mV off vctrl. Four flip-flops
   now drive each of qup and qdn, so their mismatch averages, and the idle
   buffer runs at 60 uA. The worst sample gives 30.1 ps.

Servo on the idle node
   A servo that held the idle-branch node against a filtered vctrl latched
   with that node at 0.16 V in mismatch sample 1 at vctrl 1.3 V. It was
   dropped for the replica design above.

Charge read before the bench settled
   The pump bench read zero offset right after a 120 ps offset, before the
   idle node had settled, which biased each reading by 0.5 to 2 fC and made
   a false kink near lock. Offsets now run smallest first and alternate in
   sign, and the slope near lock is flat within about 15 %.

Slip sample inside the reset pulse
   With the kit's cells simulated from their extracted layouts, the slip
   flag set in every locked cycle at ss_125c_1v71, and with fb on time or
   40 ps late at tt_27c_1v80, so the logic never asserted lock there. The
   flag sampled the or of qup and qdn on ref delayed by three
   clkdlybuf4s50_1, a path of other cells than the detector's own reset,
   and at ss the sample came before that or fell. The same parasitics
   stretched the UP and DN overlap from 424 to about 680 ps at tt. Each
   slip flip-flop now samples the other side's phase flop on its own
   clock, fb on qup and ref on qdn, through the or2 that keeps the flag
   sticky. The sample comes ahead of the reset that its edge starts, so
   the window is a clock-to-Q and an or2 on either side and tracks the
   phase flops themselves. The reset runs from the and2 through a nor2_2
   with no buffers, which gives about 470 ps of overlap at tt.

   The dn driver sets where the pump's charge balances. A nand2_2 left the
   static phase error 6 to 21 ps early at tt, a nand2_4 left it 9 to 16 ps
   late, and 25 of the 300 static phase errors of the 100-sample run passed
   40 ps with the nand2_4. A nand2_2 and a nand2_1 in parallel put it at
   +6, -3 and +1.5 ps at vctrl 0.5, 0.9 and 1.3 V (development runs of the
   pump bench's decks on commit 8c9c92f). The fault is covered by the rows
   slip_flag and slip_flag_cold of the pump bench.

Converters and detector
-----------------------

Skew bank on one node
   MOS capacitors switched on one node gave 2.7 ps a step and moved the duty
   by 4.8 %, because an NMOS switch loads mainly one edge. The skew units
   are split between two nodes, the least significant on the first, which
   gives 0.67 ps a step and 0.03 % of duty.

Duty against supply
   One mirror amplifier into an inverter chain moved the duty by 4.4 % from
   1.71 to 1.89 V, because the mirror output follows vdd - Vsg while the
   inverter threshold follows vdd/2. Two opposite-phase mirror amplifiers
   now drive chains cross-coupled at their second and third stages.

Long inverters too slow
   Inverters and mirror amplifiers at L = 0.3 um could not convert at
   2 GHz. They are at minimum length, and only the input pair stays at 0.3 um.

Current when disabled
   A disabled converter drew 144 uA because the idle pair joined the diode
   node to the held-low output. 24 um PMOS switches from vdd now hold the
   mirrors off.

Kit XOR too slow for a 90 degree spacing
   sky130_fd_sc_hd xor2_1 shrank a 116 ps spacing pulse to 61 ps and and2_1
   did not pass it, so the decisions were noise. The detector uses its own
   A AND NOT B gate, which gives a full-swing 167 ps pulse.

Detector gate swing
   The gate inputs reached only 1.63 V through small pass gates. The pass
   gates are 1.5 um and the buffers 3 and 6 um.

Duty average rectified by a pass gate
   A pass gate in front of the averaging resistor rectified the clock on the
   resistor's end capacitance, and the duty read 65 to 80 mV low. The
   125 kohm resistor now comes first, then the pass gate, and vdd/2 comes
   from a matching 125 kohm divider.

Quadrature trim
---------------

Divider spacing after start-up
   In a development run at tt without mismatch, ck0 to ck90 read 84.7 degrees
   1.2 ns after start, 88.3 degrees after 7.2 ns and 90.0 degrees only after
   about 23 ns. The divide-by-2's spacing relaxes with a time constant of
   about 5 ns after start-up, as the offset rectified onto its AC-coupled
   clock inputs (5 mV at the start) decays. Every quad bench run now holds
   its codes for 22 ns before it reads an edge, and the mid-code segment is
   repeated at the end of the characterisation, which must agree within 0.3
   ps.

Duty bits disturb the converter's bias
   In a development run of one mismatch sample, duty-bit segments 1.35 ns
   apart read ck0's duty 0.5, 4.1 and 4.0 % above mid code for 2, 4 and 8
   steps. A duty switch steps its mirror's drain, which couples onto the
   converter's ib line, and that line recovers over tens of ns. Skew bits
   load internal nodes only and settle within 0.3 ns. The duty slope now
   comes from a settled run of its own at code 24, and the duty bits are
   taken as binary weighted. The logic waits 32 or 64 clk cycles after each
   load, so the chip itself sees settled codes.

   make quad-duty-bits measures each duty bit's own weight outside CI (bench
   quad_duty_bits in long/long.toml, the quad bench with --duty-bits). For
   each mismatch sample it makes seven settled runs of the path: at mid code,
   at each single-bit code (17, 18, 20, 24 and 0) and at code 15. Each run
   holds its codes from the start, is read after the bench's 22 ns, and uses
   det_sel 1 and chop 0 like the bench's duty run. A bit's weight is its
   move of duty and rising edge from the mid-code run, with the sign turned
   for bit 4, which is read by clearing it at code 0. It is compared with
   the binary weight that the bench takes from code 24. Code 24 flips bit 3
   alone, so bit 3 reads 1 by construction. The steps between all 32 codes
   are predicted from the bit weights by superposition, as in the bench's
   plant, and the step from code 15 to 16 is read directly as well. Two runs
   go at once.

   The table gives the 8-sample run at tt_27c_1v80 (extracted divide-by-2,
   commit 7f81868), with ranges over the four outputs. Across all samples
   bits 1 and 2 lie within 0.92 to 1.11 of binary, bit 0 within 0.85 to
   1.21 and bit 4 within 0.97 to 1.18. A duty bit also moves the rising
   edge earlier, by 1.0 to 1.7 ps for bit 0, within 0.87 to 1.24 of its
   binary weight. A first development run of samples 1 and 2 without the
   code-15 run gave the same weights.

   .. list-table::
      :header-rows: 1
      :widths: 8 11 12 12 11 11 12 11 12

      * - Sample
        - Bit 0 (%)
        - Bits 0 to 2 against binary
        - Bit 4 against binary
        - Least step, superposition (%)
        - Largest step, superposition (%)
        - Step 15 to 16, read (%)
        - Monotonic
        - CPU (s)
      * - 1
        - 0.44 to 0.47
        - 0.91 to 1.06
        - 1.05 to 1.10
        - 0.34
        - 1.46
        - 0.37 to 0.68
        - yes
        - 459
      * - 2
        - 0.52 to 0.68
        - 0.91 to 1.21
        - 1.05 to 1.18
        - 0.31
        - 2.18
        - 0.41 to 0.67
        - yes
        - 404
      * - 3
        - 0.43 to 0.49
        - 0.92 to 1.07
        - 0.98 to 1.10
        - 0.32
        - 1.08
        - 0.15 to 0.66
        - yes
        - 424
      * - 4
        - 0.42 to 0.48
        - 0.94 to 1.04
        - 1.03 to 1.07
        - 0.41
        - 0.96
        - 0.36 to 0.67
        - yes
        - 438
      * - 5
        - 0.40 to 0.49
        - 0.85 to 1.05
        - 1.03 to 1.11
        - 0.36
        - 1.30
        - 0.36 to 0.59
        - yes
        - 527
      * - 6
        - 0.41 to 0.50
        - 0.92 to 1.11
        - 0.98 to 1.11
        - 0.33
        - 1.15
        - 0.24 to 0.74
        - yes
        - 594
      * - 7
        - 0.40 to 0.46
        - 0.95 to 1.04
        - 0.97 to 1.09
        - 0.37
        - 1.12
        - 0.36 to 0.46
        - yes
        - 444
      * - 8
        - 0.42 to 0.49
        - 0.90 to 1.08
        - 1.03 to 1.09
        - 0.36
        - 1.20
        - 0.38 to 0.59
        - yes
        - 536

   Every bank is monotonic, by superposition and in the step read from code
   15 to 16. The least predicted step is 0.31 to 0.41 %, between codes 1
   and 8 in seven samples and at mid code in sample 6. The largest predicted
   step always lies at mid code, 0.96 to 2.18 %, where the step read
   directly is 0.15 to 0.74 %. A sample took 404 to 594 s of CPU and 227 to
   310 s of wall time.

   make quad-duty-sweep (bench quad_duty_sweep, --duty-bits --sweep) reads
   all 32 codes directly, 32 settled runs a sample. It was run for samples 1
   and 2 under the same conditions on commit b66683f. Every step lies
   between 0.34 and 0.74 % in sample 1 and between 0.34 and 0.92 % in sample
   2, and between 0.34 and 0.74 % from code 8 to 24 in both. The bank is
   close to linear, but the mean step below mid code is 5 to 18 % larger
   than the mean step from code 16 to 24. Superposition misses the swept
   duty by up to 0.78 and 1.51 %, because bits 0 to 3 are read above mid
   code and bit 4 is read at code 0, so at code 15 the lower bits are
   counted at the smaller slope. The bench takes its binary weights from
   the same slope above mid code, so its plant predicts the moves below mid
   code short by as much. The sweep took 1727 and 2085 s of CPU (883 and
   1055 s of wall time).

   The bank is monotonic in every sample, but its steps are about twice the
   plan's 0.3 % a step. Between codes 8 and 24 half a step reaches 0.37 %,
   against 0.15 % for half a step in the plan's duty budget, so the steps
   are not well under the duty row's 1 %. The cells were not changed, and
   the quad_duty_bits row stays open with make quad-duty-bits and make
   quad-duty-sweep as its checks.

Comparator slow at the duty common mode
   The comparator's flip-point search at vdd/2 ran to its 100 mV limit in
   both directions when det was read 1.9 ns after the strobe. At that common
   mode the pfet_01v8 input pair sat at its threshold (see single chop states
   of the detector without mismatch) and the latch had not regenerated after
   2 ns, even with 100 mV across it. The search now strobes with the logic's
   whole 7.9 ns high phase.

Gate outputs after a new selection
   Gate averages read 0.6 ns after det_sel changed gave the gain of the
   second path with the wrong sign, because the first pulse under the new
   selection had not yet come through the local buffers and pass gates. The
   averages are read 0.9 ns after a change, and each must agree within 4 mV
   with the average a quarter period earlier. The first tolerance of 2 mV
   stopped sample 7 of the first 8-sample run at 2.9 mV, in a ck90-early
   segment that follows a full-range code change.

Time step stopped at a code change
   With every code change on a multiple of 2 ns, a PWL corner met a tank zero
   crossing and the characterisation stopped with a time step too small in a
   converter's enable device. The changes now start 60 ps after the segment
   boundary and ramp over 100 ps.

Monotonic check stricter than the measurement
   In the first 8-sample run of the quad bench, sample 3 stopped because
   ck90's skew code 16 read 0.023 ps earlier than code 15, where bit 4 meets
   bits 0 to 3. The bit weights come from segments that drift by up to 0.19
   ps over the run, so a step that small cannot be told from zero. A step may
   now fall short of zero by the run's measured drift, and the least step of
   each bank is printed. A wrong sense still fails, since it reverses steps
   of 0.7 ps and more.

Detector error after chopping in mismatch
   In the first 8-sample run of the quad bench (tt_27c_1v80, schematic
   divide-by-2, samples 3 and 7 finished by hand from their own traces after
   the two bench fixes above), quadrature after trim missed the
   specification's 1.5 degrees in every sample but one (1.40 to 9.86
   degrees), while duty met its 1 % in every sample. Read from each sample's
   gate averages and comparator flip point, the worst of the detector's three
   nulls after chopping lies 2.9 to 6.7 degrees from zero in samples 1 to 6
   and 8 (in the difference of the two spacings it compares), against the
   plan's 0.6 degree. Chopping swaps the two gates and the comparator's
   inputs, but each clock reaches both gates through its own local buffer (a
   NAND and an inverter into eight pass gates and two gate pins), so a delay
   difference between two buffers reads as a real skew in both chop states,
   and the pass gates used in the two chop states are different devices as
   well. How the error splits between the two was not measured.

   The difference of the two spacings that the detector compares carries
   2·d90 − d0 − d180 of the local buffers' delays (for the ck0, ck90, ck180
   decision), and chopping cannot cancel it, because each clock keeps its
   buffer in both chop states. In the second attempt (commit e94704b) the
   NANDs of the local buffers and the 32 transmission gates were widened to
   4 um and the inverters to 8 and 16 um at the same length, which halves
   their threshold spread. The gate averages then took about 1 ns to
   settle after a new selection, and two samples of a development run
   stopped on the 4 mV periodicity check at 0.9 ns, so each skew segment is
   now 3 ns long and read 1.8 ns in. In the clean-clone run of that commit
   (extracted divide-by-2, tt_27c_1v80) quadrature after trim is 1.49,
   1.66, 1.68, 1.60, 2.43, 3.00 and 3.24 degrees in samples 3, 1, 6, 7, 2,
   5 and 8, met in sample 3 alone, and sample 4 stopped on the monotonic
   check (below).

   In the third attempt each gate pin (pa, pb, qa, qb and the dummy pins ua,
   ub, va and vb) owns a buffer, a NAND with en and an inverter, and the 32
   transmission gates select the converter outputs onto the buffers' inputs.
   Chopping swaps the clocks ahead of the buffers, so each path keeps its
   own buffers in both chop states and their spread cancels with the gates'
   and the comparator's. Every clock line feeds two selected gates in every
   selection, one ahead of a first pin and one ahead of a second. With 1.5 um
   transmission gates and 1 um buffers, the qdet bench at tt_27c_1v80
   (development run through signoff sim) gave a null after chopping of 0.12
   degrees against 0.45, no wrong decision through chopping with the 10 mV
   offset copy, and 6 wrong decisions in single chop states against 4, with
   the comparator's skew flip point at -12.3 mV. The detector alone drew
   0.72 mA from vdd against 2.64 mA, and its clock sources delivered 1.75 mW
   against 0.99 mW (average deck for ck90 at 88 degrees), so the IP should
   draw about 2.7 mW less. The loop bench was not run.

   In the quad bench (development run through signoff sim, tt_27c_1v80)
   samples 1 and 2 stopped on the drift check, with the mid-code edges 0.48
   and 0.41 ps apart between the first segment (det_sel 5, chop 0) and the
   last (det_sel 7, chop 1). Within one selection the edges repeat (0.005 ps
   on ck180 between two segments at det_sel 5 and chop 0), so the clock
   lines' load now follows the selection. Without mismatch the loads are
   equal, but the selected gates and buffers change with the selection, and
   with mismatch their loads differ by about 1 fF at the converter's output.
   Read without the drift check (a diagnostic by hand, the bench still
   stops), the three detector nulls after chopping lie 0.34 to 1.49 degrees
   from zero in these two samples, against 0.54 to 4.56 degrees in the seven
   samples of the clean-clone run of e94704b (other draws), and the trim
   predicts 1.20 and 0.72 degrees of quadrature after trim.

   The transmission gates are now 0.84 um and the buffers' NANDs 0.65 um,
   which halves what a selected gate adds to its clock line. In the qdet
   bench at tt_27c_1v80 (development run through signoff sim) the null after
   chopping is 0.06 degrees, there is no wrong decision through chopping with
   the offset copy, and the single chop states still decide wrong 6 times
   with the skew flip point at -12.5 mV. At ss_125c_1v71 and ff_m40c_1v89
   the nulls after chopping are 0.07 and 0.04 degrees, with 0 and 4 wrong
   single-chop decisions and none through chopping. In the quad bench the drift fell to
   0.19 and 0.22 ps in samples 1 and 2, and the detector nulls after chopping
   lie 0.62 to 1.66 degrees from zero. The confirmation run, made at det_sel
   2 and chop 1, read 0.12 and 0.69 degrees away from the trim's
   prediction, against 0.03 to 0.44 degrees in the clean-clone run.

   The table gives the 8-sample run of the quad bench on these cells
   (development run through signoff sim at tt_27c_1v80, extracted
   divide-by-2, skew bits 3 and 4 weighted as below, on the commit that
   builds the third attempt). Sample 3 stopped on the drift check at
   0.317 ps, so it gives no figure. Quadrature after trim meets 1.5 degrees
   in three of the seven others (0.32 to 2.08 degrees), and duty meets 1 % in
   all seven (0.46 to 0.96 %).

   .. list-table::
      :header-rows: 1
      :widths: 10 18 18 18 18 18

      * - Sample
        - Quadrature after trim (deg)
        - Duty after trim (%)
        - Before trim (deg, %)
        - Drift (ps)
        - Least skew step (ps)
      * - 1
        - 1.53
        - 0.46
        - 11.59, 4.04
        - 0.189
        - 0.378
      * - 2
        - 1.93
        - 0.62
        - 7.95, 3.10
        - 0.224
        - 0.451
      * - 3
        - stopped
        - stopped
        - stopped
        - 0.317
        - 0.317
      * - 4
        - 1.20
        - 0.54
        - 9.71, 1.58
        - 0.247
        - 0.056
      * - 5
        - 1.08
        - 0.66
        - 6.81, 2.31
        - 0.188
        - 0.127
      * - 6
        - 0.32
        - 0.96
        - 4.28, 2.54
        - 0.239
        - 0.271
      * - 7
        - 1.58
        - 0.79
        - 9.42, 3.84
        - 0.255
        - 0.360
      * - 8
        - 2.08
        - 0.58
        - 8.79, 2.14
        - 0.247
        - 0.193

   The least skew step of sample 3 was read from its traces by hand, since
   the bench stopped before printing it. Every skew bank is monotonic, with
   a least step of 0.06 ps or more. A sample took 780 to 870 s of CPU. The
   clock lines' load still follows the selection by 0.19 to 0.32 ps, which
   now limits both the drift check and the agreement of the confirmation
   run. It is not mended.

Skew bank not monotonic at its middle code
   In sample 4 of the same run, ck180's skew code 16 gave an edge 0.149 ps
   earlier than code 15, where bit 4 takes over from bits 0 to 3, against
   a step of about 0.67 ps. Bit 4's switched load is short of the sum of
   the four lower bits by more than one step in that sample, and the step
   falls short of zero by more than the run's measured drift, which the
   check allows (0.10 to 0.15 ps in the other seven samples). The bench stops the sample, so
   the sample gives no figure.

   The bit weights of all eight samples, read again from their
   characterisation traces, give a mean bit 0 of 0.80 ps, bit 1 of 1.37,
   bit 2 of 2.74, bit 3 of 5.37 and bit 4 of 10.84 ps. Over the 32 banks the
   step from code 15 to 16 lies between -0.15 and 1.51 ps (mean 0.58), the
   step from 7 to 8 between 0.13 and 0.79 ps (mean 0.47) and the step from 3
   to 4 between 0.37 and 0.83 ps. The switches of bit 4 are now 0.46 um wide
   and those of bit 3 0.44 um, against 0.42 um for the other units, which
   adds about 7 % to bit 4 and 4 % to bit 3 (the source perimeter grows less
   than the width). That should raise the middle step by about 0.6 ps and
   the step at code 8 by about 0.2 ps. The trim only needs a monotonic bank.
   Its successive approximation is a search on the code and holds for any
   monotonic weights, and the midpoint of the two flip codes is taken in
   code, so a flip pair that straddles code 16 can end up to half the extra
   step (about 0.3 ps) from the midpoint in time. In the 8-sample run of the third
   detector (above) every bank was monotonic, with least steps of 0.06 to
   0.45 ps, where the clean-clone run of e94704b had -0.15 to 0.36 ps.

Single chop states of the detector without mismatch
   The qdet bench found wrong decisions in single chop states at tt_27c_1v80
   (89 and 91 degrees) and ff_m40c_1v89 (49 and 51 %), while every decision
   through chopping was right and the nulls after chopping were 0.35, 0.08
   and 0.38 degrees at tt, ss and ff. Without mismatch the comparator flipped
   at 9.3 mV at the skew common mode at tt and at 25 mV at the duty common
   mode at ff, read on the first strobe after the operating point. A likely
   cause is the set-reset latch, whose NOR inputs load outl and outr
   unequally in either held state. That would also explain why a staircase of
   strobes read the flip point 1.75 mV away from single strobes in a
   development run.

   An inverter on each of outl and outr ahead of a NAND set-reset latch, so
   that both comparator outputs see the same load in either held state, took
   the flip points of the third-attempt detector at tt_27c_1v80 from -12.3 to
   -0.12 mV at the skew common mode and from -0.12 to 5.27 mV at the duty
   common mode (flip deck alone, by hand). At ff_m40c_1v89 the flip search at
   the duty common mode then ran to the end of its range. With 50 mV forced
   either way, outl and outr reached only 0.30 and 0.01 V after 7.5 ns of
   strobe, below any gate's threshold, so the latch kept its previous state.
   The comparator does not regenerate at vdd/2 at ff. The same deck on the
   clean-clone run's cell with its NOR latch held det low with 50 mV either
   way, so the 26 mV that its flip search gave at ff comes from the state in
   which each transient's operating point leaves the latch, not from the
   comparator. The inverters were not kept, and the qdet_decisions row stays open. The
   duty decisions need a comparator that regenerates at vdd/2 at ff, an NMOS
   input pair or duty averages divided down towards the skew common mode.

   A flip deck of the comparator alone (the detector with static clocks and
   its averages forced, one strobe from the operating point, development run
   at ff_m40c_1v89) shows the cause. At vdd/4 the winning output reaches
   1.2 V within 0.5 ns of the clk edge with 5 mV forced. At vdd/2 the tail
   stays at vdd, and with 50 mV forced dl and dr creep to 0.77 and 0.87 V
   over the 7.9 ns strobe while outl and outr stay at 0.01 and 0.33 V. The
   pfet_01v8 input devices (2/0.3, source at vdd) have a threshold of 0.91,
   0.77 and 1.01 V at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, against
   0.90, 0.86 and 0.95 V of gate drive at vdd/2, and carry only 0.86, 3.4 and
   0.26 uA there. At ff the pair is below threshold, and the cross-coupled
   PMOS devices need dl above their own 1.0 V threshold before either output
   can rise, which does not happen within the strobe. At tt the pair is just
   at threshold and the comparator still decides.

   The input pair is now pfet_01v8_lvt 2/1, with a threshold of 0.32 to
   0.47 V over the three corners, which carries 11 to 16 uA at vdd/2. An
   inverter on each of outl and outr drives a NAND set-reset latch, as in
   the earlier try, so both outputs see the same load in either held state.
   The flip deck at ff_m40c_1v89 then gives 1.27 V on the winning output
   1 ns after the clk edge at vdd/2 with 5 mV forced, and full swing within
   2 ns at both common modes. The bench's flip search gives flip points
   within its 0.23 mV step of zero at both common modes at all three corners.

   The pair was sized on the spread of the flip point over 8 mismatch samples
   at tt_27c_1v80 (the bench's flip search on the same seeds for each size,
   development runs by hand). Standard deviations at vdd/4 and vdd/2 were:

   .. list-table::
      :header-rows: 1

      * - input pair
        - vdd/4 (mV)
        - vdd/2 (mV)
      * - pfet_01v8 2/0.3, NAND latch
        - 12.9
        - 15.0
      * - lvt 2/0.35
        - 9.3
        - 8.7
      * - lvt 4/0.35
        - 9.4
        - 7.1
      * - lvt 4/0.5
        - 8.0
        - 6.1
      * - lvt 4/1
        - 7.9
        - 3.7
      * - lvt 2/1
        - 8.2
        - 4.5

   At vdd/4 the lvt pair is driven about 0.9 V beyond threshold, and the
   cross-coupled PMOS devices set most of the offset. A 10 mV shift on the
   gate of MC3 moved the flip point by 10.4 mV with the 2/0.35 pair, and by
   23 mV with a 4/0.35 pair and MC3 and MC4 at 2/0.3, so those stay at
   minimum size. The pair is 2/1, which keeps the 2 um pair's gate-drain
   overlap onto the averages, and chopping removes the offset that is left.

   The qdet bench through signoff sim (development runs on the schematic)
   then gave no wrong decision at any corner:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt_27c_1v80
        - ss_125c_1v71
        - ff_m40c_1v89
      * - wrong decisions in single chop states
        - 0
        - 0
        - 0
      * - null after chopping (deg)
        - 0.065
        - 0.068
        - 0.037
      * - null after chopping, 10 mV offset copy (deg)
        - 0.065
        - 0.068
        - 0.037
      * - wrong decisions through chopping, offset copy
        - 0
        - 0
        - 0
      * - flip point at vdd/4 and vdd/2 (mV)
        - -0.12, -0.12
        - 0.12, 0.12
        - -0.12, -0.12
      * - skew flip point of the offset copy (mV)
        - -9.96
        - -9.96
        - -9.73
      * - CPU (s)
        - 144
        - 143
        - 179

   The offset copy moves the skew flip point by the whole 10 mV, since the
   lvt pair alone takes the comparator's inputs. The comparator now draws
   charge at both common modes. With strobes at 62.5 MHz and 5 mV forced, the
   detector with static clocks drew 4.35 to 4.45 uA above its static current
   at vdd/4 and 3.5 to 3.6 uA at vdd/2 over the three corners (7.8 uW at
   vdd/4 at tt), against 2.9 to 3.1 uA and 1.3 to 2.7 uA before (flip deck
   by hand, development runs). The quad bench's comparator deck forces the
   same averaging nodes and reads det, so it needs no change, and it was not
   run.

Quad bench on the lvt comparator
   The quad bench ran its eight samples at tt_27c_1v80 on the comparator
   with the lvt input pair (development run through signoff sim on commit
   9b67c5c, two samples at once beside other runs). Quadrature after trim
   was 1.61, 1.02, 1.16, 0.42, 1.55, 3.32 and 2.90 degrees in samples 1, 2
   and 4 to 8, and duty 0.15 to 0.72 %. Sample 3 stopped again on the drift
   check (0.323 ps against 0.3). The comparator's flip points with mismatch
   lay between 1.8 and 19.3 mV, and the trim search takes the midpoint of
   the two chop states' flip codes, so they cancel to within a code. In
   samples 7 and 8 the trimmed edges lie within 0.44 and 0.25 degrees of the
   edges that the plant predicts from the same decisions, so the residual
   comes from the decisions themselves, that is from the detector's nulls
   after chopping in mismatch (above), and not from the comparator. Each
   sample took 322 to 402 s of CPU, within the plan's 10 minutes a sample
   (780 s on the machine of the earlier measurements).

   With the detector's kit cells extracted from their layouts (clean-clone
   run of 8d8bcd4), the mid-code edges of sample 3 move by 0.262 ps and every
   sample runs to the end. Quadrature after trim is 0.51 to 3.96 degrees,
   met in samples 2 to 5, and duty 0.15 to 0.73 %, met in all eight.

Settled decisions of the whole detector
   The qdet and quad benches predict each decision from the gate averages of
   a 2.6 ns run and the comparator's flip point with forced inputs, and
   neither strobes the whole detector once its averages have settled. make
   qdet-direct (long/long.toml, outside CI) checks those predictions at
   tt_27c_1v80 on six of the qdet bench's cases, ck90 at 88 and 92 degrees on
   either path and ck0 at 49 and 51 % duty, each in both chop states. Each
   case runs the whole detector for 131.5 ns, with the clocks through 300 ohm
   as in the bench's average deck and clk at 62.5 MHz with 100 ps edges, and
   reads det 15 ns after each of eight strobes. avgp, avgq and the RC mid
   nodes mp and mq start from the comparator inputs that the bench's own
   average run of the case gives, because the slower pole of the averages is
   some 170 ns. A run is settled when its last three strobes agree and
   avgp - avgq, averaged over the clock period ahead of each strobe, moved
   between the last two strobes by less than 0.05 of its distance to the
   bench's flip point. A run that is not settled fails the target. The
   script probes det, clk, avgp and avgq and sets mp and mq, and needs no
   node inside the comparator.

   The table gives the run at tt_27c_1v80 on commit ebfa8d8 (the third
   detector, flip points -12.54 mV at the skew common mode and 0.82 mV at
   the duty common mode). Every run settled by the rule above, and 10 of
   the 12 decisions agree with the prediction. The run took 2995 s of CPU
   and 2999 s of wall time, one ngspice run at a time (225 to 260 s a
   case).

   .. list-table::
      :header-rows: 1
      :widths: 22 8 20 20 15 15

      * - Case
        - Chop
        - avgp - avgq, gate averages (mV)
        - avgp - avgq, last strobe (mV)
        - Predicted det
        - Settled det
      * - ck90_88_first
        - 0
        - -19.25
        - -19.11
        - 0
        - 0
      * - ck90_88_first
        - 1
        - 19.25
        - 19.11
        - 0
        - 0
      * - ck90_88_second
        - 0
        - 10.23
        - 9.70
        - 1
        - 1
      * - ck90_88_second
        - 1
        - -10.23
        - -9.71
        - 0
        - 1
      * - ck90_92_first
        - 0
        - 20.55
        - 19.60
        - 1
        - 1
      * - ck90_92_first
        - 1
        - -20.55
        - -19.60
        - 1
        - 1
      * - ck90_92_second
        - 0
        - -9.68
        - -9.65
        - 1
        - 0
      * - ck90_92_second
        - 1
        - 9.68
        - 9.65
        - 0
        - 0
      * - duty_ck0_49
        - 0
        - -17.41
        - -24.29
        - 0
        - 0
      * - duty_ck0_49
        - 1
        - 17.41
        - 24.29
        - 0
        - 0
      * - duty_ck0_51
        - 0
        - 18.57
        - 11.57
        - 1
        - 1
      * - duty_ck0_51
        - 1
        - -18.57
        - -11.57
        - 1
        - 1

   The two disagreements are the two of these cases that the qdet bench
   decides wrong, and in both the settled detector decides right. In both the
   settled difference stays on the same side of the flip point as the gate
   averages, 2.8 and 2.9 mV from it, so the prediction fails at the flip
   point and not in the averages. Under repeated strobes the comparator read
   every avgp - avgq from -9.44 to -10.36 mV as below its flip point, so that
   point lay above -9.44 mV, where the flip search, a single strobe after an
   operating point, puts it at -12.54 mV. This agrees with the staircase of
   strobes that read the flip point 1.75 mV away from single strobes (above).
   The six wrong single-chop decisions of the qdet bench at tt_27c_1v80 may
   therefore overstate those of the detector, but the cases at 89 and 91
   degrees were not run.

   The duty averages did not keep the gate averages' values. In all four duty
   runs avgp - avgq at the last strobe had moved by 6.9 to 7.0 mV towards a
   lower ck0 duty, in either chop state, so chopping does not remove it, and
   it was still moving by 0.53 mV a strobe period, with a decay of about 290
   ns. In duty_ck0_51 at chop 0 that drift is 0.049 of the distance to the
   flip point, just inside the rule. Two development runs of the same deck by
   hand (duty_ck0_51, chop 0, tt_27c_1v80) looked further. With 24 strobes
   (387.5 ns, 686 s of CPU) det read 1 at every strobe and avgp - avgq fell
   from 17.80 to 6.01 mV, still moving 0.23 mV a strobe period with a decay
   of about 300 ns, which puts its end near 1.8 mV, 1 mV above the flip point
   and some 17 mV (about 0.9 % of duty) below the prediction. With clk held
   low (131.5 ns, 226 s of CPU) the difference followed the same path within
   0.01 mV, so the comparator's strobes play no part. The duty path itself
   (ck0 through its 125 kohm resistor and pass gate into the averages)
   settles below ck0's own average, which both benches take as the duty
   signal. The cause is not found. The skew differences moved by at most 0.95
   mV from the gate averages and 0.14 mV a strobe period.

   make qdet-direct ran again at tt_27c_1v80 on commit eb043ae, on the
   comparator with the lvt input pair and NAND latch, whose flip search
   puts both flip points at -0.12 mV. Every run settled by the rule, and all
   12 decisions agree with the prediction, the two skew cases that the
   first run decided against it among them, since their differences of
   9.73 and 9.67 mV now lie far from the flip point. The run took 2827 s
   of CPU and 2833 s of wall time, one ngspice run at a time (218 to 243 s
   a case). The table gives chop 0. At chop 1 every difference changes sign
   and every decision is the same.

   .. list-table::
      :header-rows: 1
      :widths: 22 20 20 20 18

      * - Case
        - avgp - avgq, gate averages (mV)
        - avgp - avgq, last strobe (mV)
        - Drift in the last strobe period (mV)
        - Predicted and settled det
      * - ck90_88_first
        - -19.25
        - -19.17
        - 0.027
        - 0
      * - ck90_88_second
        - 10.23
        - 9.73
        - 0.093
        - 1
      * - ck90_92_first
        - 20.55
        - 19.66
        - 0.138
        - 1
      * - ck90_92_second
        - -9.68
        - -9.67
        - 0.035
        - 0
      * - duty_ck0_49
        - -17.41
        - -24.36
        - 0.546
        - 0
      * - duty_ck0_51
        - 18.57
        - 11.62
        - 0.525
        - 1

   The skew differences at the last strobe lie within 0.06 mV of those of
   the first run. The duty differences again moved 6.95 mV towards a lower
   ck0 duty in both chop states and were still moving 0.53 and 0.55 mV a
   strobe period, 0.045 of the distance to the flip point in duty_ck0_51,
   just inside the rule. The eight strobes do not reach the duty path's
   end, so the settled error found above (some 17 mV, about 0.9 % of duty,
   below ck0's own average) stands, since it lies in the path and not in
   the comparator. The duty cases need about 24 strobes or starting values
   nearer their settled averages to read it in this check.

Loop
----

Whole IP too slow for one run
   The whole IP on transistors ran at 7300 to 7700 s of CPU a simulated
   microsecond in development runs of the loop bench at tt_27c_1v80, so a 0.6 us lock from 200 ps takes over an
   hour a corner. The loop bench splits into a settling run, with the pump,
   filter, phase detector and bias as transistors and the oscillator and
   dividers fitted at the corner, and a whole-IP run from a small offset.

Long lock run on transistors
   make lock-long runs the whole IP on transistors at tt_27c_1v80 from a
   200 ps phase error for 150 reference cycles (0.61 us), with the band and
   vtune preset as in the loop bench (long/long.toml, commit 7d88fd2 with
   the third detector). The phase error came within the static phase error
   row's 40 ps after 236 ns, and the run ended with 91 locked cycles, a
   final phase error of -11.4 ps, vctrl at 0.896 V and 27.5 mW. It took
   6068 s of CPU (10100 s a simulated microsecond, more than the loop
   bench's 7800 because the large first corrections take short steps) and
   7030 s of wall time beside other work. doc/img/lock_long_tt.png shows it.

   Of the other long runs, make pump-mismatch has run (below). make
   quad-mismatch and make quad-transient are written and were not run, so
   no result of theirs is recorded. A quad sample now takes 322 to 402 s of
   CPU (quad bench on the lvt comparator, above), so the 100 samples of
   make quad-mismatch come to about 10 CPU hours. make quad-transient (the
   whole trim on transistors with the logic in Icarus, 18 us) was estimated
   at about 30 CPU hours when the machine ran some three times slower than
   it does now.

Static phase error in 100 mismatch samples
   The configuration of make pump-mismatch ran on commit ff6b131 (signoff
   sim of the pump bench at tt_27c_1v80 with 100 samples and two jobs), so
   every sample has a static run at vctrl 0.5, 0.9 and 1.3 V. Its first
   eight samples give 34.5 ps at worst (sample 6 at 0.9 V), the worst
   figure of the specification's eight-sample row in the clean-clone run of
   e94704b. Over the
   100 samples, 14 of the 300 static runs lie beyond the row's 40 ps, in
   samples 26, 54, 67, 77, 83, 84 and 100, every one with fb leading.
   Sample 67 is the worst at every vctrl and sample 26 the next.

   .. list-table::
      :header-rows: 1
      :widths: 10 14 12 14 18 12 20

      * - vctrl (V)
        - No mismatch (ps)
        - Mean (ps)
        - Standard deviation (ps)
        - Worst (ps, sample)
        - Beyond 40 ps
        - UP against DN (%), overlap (ps)
      * - 0.5
        - -7.3
        - -7.0
        - 17.1
        - -54.6 (67)
        - 2
        - -8.5 to +5.1, 410 to 461
      * - 0.9
        - -19.2
        - -19.4
        - 14.0
        - -53.7 (67)
        - 5
        - -5.5 to +6.9, 401 to 444
      * - 1.3
        - -15.3
        - -16.2
        - 17.1
        - -66.7 (67)
        - 7
        - -3.3 to +8.9, 388 to 434

   The mean stays at the error without mismatch, and the row's 40 ps lies
   1.4 to 1.9 standard deviations from it on the leading side, so about
   one run in twenty misses. Over the samples the error follows the UP
   against DN mismatch and the idle buffer's tracking error, with a
   correlation of -0.76 to -0.85 with each (the two move together). In
   sample 67 UP lies 5.1 to 8.9 % above DN and the buffer 49 to 77 mV off
   vctrl, and in sample 26 2.3 to 6.4 % and 36 to 61 mV. These are the
   causes found in the eight samples (phase detector, pump and bias, static
   phase error under mismatch), which the four flip-flops on each of qup
   and qdn and the 60 uA idle buffer reduced but did not remove. No further
   fix has been made. The overlap has a standard deviation of 9 to 10 ps,
   and its correlation with the error is weaker (0.34 to 0.49).

   The 300 sample runs took 37 to 78 s of CPU each, 13073 s in all, and
   with the runs without mismatch and the plain run 3.7 CPU hours, in
   138 minutes of wall time beside other runs. The target's estimate had
   been some 10 CPU hours at 100 to 130 s a run.

   The same configuration ran again on commit 8c9c92f, with the kit's cells
   extracted from their layouts and the mended phase detector (slip sample
   inside the reset pulse). Its first eight samples are those of the
   specification's row. Over the 100 samples, 6 of the 300 static runs lie
   beyond 40 ps, in samples 19, 21, 23, 74 and 86, all but sample 23 at
   vctrl 1.3 V with fb lagging, against 14 before.

   .. list-table::
      :header-rows: 1
      :widths: 10 14 12 14 18 12 20

      * - vctrl (V)
        - No mismatch (ps)
        - Mean (ps)
        - Standard deviation (ps)
        - Worst (ps, sample)
        - Beyond 40 ps
        - UP against DN (%), overlap (ps)
      * - 0.5
        - +6.0
        - +8.4
        - 16.7
        - +51.1 (19)
        - 4
        - -9.2 to +5.0, 453 to 500
      * - 0.9
        - -3.2
        - -1.2
        - 14.4
        - -36.5 (6)
        - 0
        - -5.7 to +7.2, 446 to 487
      * - 1.3
        - +1.5
        - +3.6
        - 16.4
        - +46.4 (19)
        - 2
        - -3.3 to +9.3, 433 to 481

   The mean now lies within 9 ps of zero, so the tails on both sides are
   about two standard deviations inside the row. The error follows the UP
   against DN mismatch and the idle buffer's tracking error less closely
   than before (correlation -0.38 to -0.60), and the spread is still that of
   the plain run. The 300 sample runs took 15848 s of CPU, 270 CPU minutes
   with the rest, in 65 minutes of wall time beside a clean-clone CI run.

Pump dead for 20 ns after hold
   Hold pulled the pump's PMOS gate line to vdd and its NMOS gate line to
   vss, and the replica loop took about 20 ns to recover after release.
   During that time only UP pulses delivered charge, which kicked vctrl up by
   about 0.2 V from lock in the whole-IP run. The PFD held in reset already
   keeps every pump switch off, so hold no longer touches the mirrors.

Settling run unstable with a wrong vtune capacitance
   The first fit of the vtune capacitance compared a 40 ns flat run with a
   54 ns ramp run while the varactor bias was still settling, and gave
   1.05 pF. With that load the settling run went into a limit cycle of
   +-400 ps. Both runs now have the same length, which gives 0.77 pF, and
   the settling run locks.

Oscillator settles slowly after start-up
   The band chosen for lock reads 3.980 GHz 40 ns after start-up and
   3.972 GHz after 54 ns, so presets are read from runs at least 54 ns long,
   over their last 10 ns.

Whole IP below its characterised frequency
   At tt_27c_1v80 the whole IP held at a preset vtune ran 15 to 20 MHz below
   the oscillator's own characterisation, so the run started near lock spent
   its 40 cycles pulling in through R1 and C1 and ended 47.5 ps from zero.
   The divide-by-2's fan-out was not the cause: the whole IP with vtune from a
   bench source gave 4.0002 GHz at the characterised preset. The varactors pump
   about 45 mV peak to peak at twice the oscillation frequency onto vtune,
   which the filter's 0.49 pF C3 cannot hold, and that moves the frequency by
   about 15 MHz against a stiff source (3.9854 against 4.0000 GHz in the same
   deck). Every bench that holds the oscillator now drives vctrl and reaches
   vtune through the loop filter cell, except the two runs that read the vtune
   capacitance, which must not see the filter's own plates.

Start-up kick in the whole-IP runs
   At the preset the oscillator starts about 25 MHz fast (4.029 GHz from 2
   to 6 ns at tt_27c_1v80, 4.000 GHz by 20 ns), and the 1.1 ns hold pulse
   that resets the phase detector pulls vctrl towards vdd/2. Together they
   kick the phase error of every whole-IP run by 30 to 45 ps in its first
   cycles, and the loop takes about 13 cycles to bring it back within 10 ps
   of its final value. A run near lock of 24 cycles from 20 ps ended with 12
   to 16 locked cycles, and one started 10 ps behind the pump bench's
   zero-charge offset with only 10 or 11, because the kick dominates and the
   whole IP's own offset differs from the pump bench's. The run near lock
   then lasted 36 cycles from 20 ps, and later became the first 18 cycles of
   the single whole-IP run (CPU of the sign-off). Once the mended phase
   detector moved the zero-charge offset from about -20 to +9 ps, the loop
   rang from 20 ps and only 8 of the 18 cycles counted as locked at
   tt_27c_1v80 (loop bench on commit 9c98f0b). The run now starts 40 ps
   behind the offset that the characterisation's pump run measures at the
   preset, so that the kick brings it near lock (16 and 14 locked cycles at
   tt_27c_1v80 and ss_125c_1v71 from a 50 ps start on commit a204847).

Ringing beyond the model
   From 200 ps the settling run rings at about 10 MHz with +-280 ps before it
   settles near 450 ns, where the loop-gain model, with the same Icp, Kvco
   and capacitances, settles in 0.3 us with a 30 ps undershoot. The cause
   was the replica loop's path from vctrl to the pump's charge (replica
   loop as a second path from vctrl, above), and the ss settling run no
   longer rings.

Operating point at ff on the extracted cells
   With the kit's cells extracted from their layouts, the operating point
   of the whole-IP pre-run at ff_m40c_1v89, with vctrl, vtune and the
   filter's middle node held by .ic, failed dynamic and true gmin stepping
   and source stepping, and the transient op that followed had run 67 CPU
   minutes when the clean-clone run of 8c9c92f was stopped. The whole-IP
   decks now step gmin by a factor of 3, with which true gmin stepping
   finishes in about 18 s and the pre-run reaches its first fb edge at
   4.79 ns (development run of that deck). The same operating point without
   .ic converged at the default factor.

Settling run stepped across its fb edges
   The settling run ended 41.7 and 37.0 ps with fb ahead at tt_27c_1v80 and
   ff_m40c_1v89, with 0 and 10 locked cycles (loop bench, clean-clone run of
   b883597), where the whole IP ends 9.4 and 15.8 ps ahead in the same run
   and the pump bench puts the zero-charge offset at 19.2 and 22.2 ps (vctrl
   0.9 V, clean-clone run of e94704b). Its deck let ngspice take steps of up
   to 200 ps, a twentieth of the reference period. The fitted fb
   source follows time and the oscillator's phase, and ngspice cannot foresee
   its edges, so it stepped across most of each one (0 to 0.66 V in one step
   of 170 ps at 596 ns) and took three or four steps over the phase
   detector's outputs. The detector was timed on a distorted edge, and the
   net UP time jumped by up to 31 ps from cycle to cycle. The deck now steps
   at 10 ps, as the pump bench does, and the lock judgement refuses a settling
   trace with a longer gap.

   The fb edge was then fitted to the whole IP's. A tanh of sharpness 20
   rises in 44 ps from 20 to 80 %, where the whole IP's fb converter rises
   in 33.2 ps at tt_27c_1v80 and 27.1 ps at ff_m40c_1v89 (16 ns pre-runs of
   the loop bench, development runs). The detector settles to the same net
   DN time of 14.7 to 14.8 ps whatever the edge, but the phase error read at
   vdd/2 moves with the edge's shape, by 8 ps between sharpness 20 and 40.
   The sharpness is now 27, the fit at tt. The attempts, all from the settling
   deck that the loop bench wrote at tt_27c_1v80 on commit ff6b131 (preset
   0.8965 V, 404.4 MHz/V, 644 fF), development runs:

   .. list-table::
      :header-rows: 1

      * - step limit
        - fb sharpness
        - final phase error (ps)
        - locked cycles
        - CPU (s)
      * - 200 ps
        - 20
        - -40.7
        - 0
        - 79
      * - 20 ps
        - 20
        - -17.1
        - 71
        - 156
      * - 10 ps
        - 20
        - -17.4
        - 81
        - 303
      * - 5 ps
        - 20
        - -16.8
        - 81
        - 490
      * - 10 ps
        - 26.6
        - -13.5
        - 82
        - 292
      * - 10 ps
        - 40
        - -9.3
        - 82
        - 284

   With both changes the settling run alone (the loop bench's lock point and
   settling run on commit 6e59358, development runs) gives:

   .. list-table::
      :header-rows: 1

      * - corner
        - final phase error (ps)
        - locked cycles
        - within 10 ps of the final value after (ns)
        - CPU (s)
        - whole IP, run near lock, clean-clone run of b883597 (ps)
      * - tt_27c_1v80
        - -13.3
        - 82
        - 268
        - 295
        - -9.4
      * - ff_m40c_1v89
        - -16.1
        - 80
        - 276
        - 308
        - -15.8

   The phase error undershoots its final value by 30 to 40 ps near 100 ns
   and then follows the slow tail through R1 and C1, as the loop-gain model
   does, so 600 ns is long enough. The run costs some 300 s of CPU a corner
   instead of 80, beside whole-IP runs of about 25 minutes.

Model
-----

Flip-flop clock node renamed by the extraction
   The model bench senses each phase flop's inner clock node, a_27_47# in
   the kit's plain netlist. The extracted cell names it a_27_47, so the
   path deck's sense sources read an unknown node and its operating point
   failed. The bench and its decks use the extracted name.

Filter fit not unique
   The transimpedance from vctrl to vtune alone fitted a second set of
   element values, with R3 and C2 about 5 % off at a 1e-8 error. The fit
   uses the impedance at vctrl as well, which gives R3 595.7 ohm and C2
   0.497 pF at tt_27c_1v80, within 0.2 % of the drawn values.

Feedback check took fb for a square wave
   The feedback transient checks that the retimer's output is the divided
   clock by counting its edges. The check allowed two edges a divided
   period, but the retimed fb is a 0.5 ns pulse, and at ff_m40c_1v89 the
   5.5 ns window held two whole pulses, so the model bench stopped there in a
   clean-clone run. Rises and falls are now counted apart.

Noise of the whole IP too slow
   A .noise run of the whole IP at its operating point took over 14 CPU
   minutes in its DC sweep alone. The paths use small decks instead: one kit
   phase flip-flop at its clock trip point, the divide-by-2 and converter
   with the tank held balanced, and the retimer and fb converter behind the
   divide-by-2 held the same way.

Retimer saturated at the balanced point
   With the tank balanced at tt_27c_1v80 the 2/3 chain still settles in one
   state, so its output held the retimer's data 0.35 V apart and the
   retimer and fb converter sat 0.44 and 0.49 V from their crossings, where
   .noise reads nothing useful. The noise deck returns the chain's output
   loads to the chain's mean level from the running deck, which leaves the
   retimer and the fb converter balanced. The chain's own noise is not
   counted, since the retimer re-samples its output.

Cycle model past the rails
   With no limit on the pump, vctrl in the cycle model ran past the rails
   when no band could reach the target. The pump stops within 0.2 V of
   either rail.

Logic
-----

Trim load on the next output
   The target of a trim load came combinationally from the trim's output
   select, which moves to the next output on the same edge that issues the
   last load. The target is registered with the load.

Controls decoded after the flops
   en, hold, slip_clr and lock were decoded from the sequencer's state and
   timer, and det_sel and det_chop were chosen between the trim and the
   detector register, all after the flops. They could glitch at a clk edge,
   and hold reaches the PFD's asynchronous reset. slip_clr's path through the
   timer's compare also set the least setup slack of the flow (0.355 ns at
   slow, flow bench on commit dae1ada). The sequencer now computes its next
   state in one block and decodes the four controls from it into their own
   flops, which keeps every timing to the clk, and det_sel and det_chop are
   registered with the trim's code loads, one clk after the trim. The logic
   bench checks after a flat Yosys synthesis that a flip-flop drives every
   output bit. In a development run of the flow bench on commit e41ad03 the
   least setup slack at slow is 1.984 ns, on a trim code's output.

Bench time in the model's tuning
   The first logic bench run of 13 cases took 5 min 51 s, and numpy scalar
   calls in the band table's interpolation took about 45 % of it. The plant
   interpolates on plain floats, checked against the model's own table, and
   13 cases take 207 s.

Filter nodes with no rails
   In the first drift case the plant's vctrl reached 6.5 V, so a stalled
   loop never stalled and hold would start from an impossible voltage. The
   plant clips the three filter nodes to 0.2 V from either rail at every
   clk.

Trim residual of a wide case
   The wide trim case ends at 0.70 degrees, within the 1.1 degree budget but
   above the plan's 0.5 degree share for the step and the residual. The
   midpoint of two quantised flip codes can sit up to about 0.75 step from
   the null, and with ck0 fixed the errors add from ck90 to ck270. No change
   was made.

Lock counted on a drifting phase error
   The lock judgement counted any flat phase error as lock, so the first
   whole-IP run at tt counted 13 cycles while it tracked the oscillator's
   drift 144 ps from zero. A locked cycle now also lies within 40 ps of
   zero, and that run counts none.

Cycles of 15 or 17 periods
   Counting tank edges between two reference edges gives 15 or 17 whenever
   a tank edge drifts across a reference edge, with no slip and no lost
   crossing. In a development step run at tt one cycle held 17 edges while
   its phase advanced 16 periods. The periods of a cycle are the tank's
   phase advance, checked against 16 times fb's own.

Static offset of the whole IP
   In the whole IP the reference and fb reach the PFD with different edges
   (60 ps against 33 to 41 ps, 20 to 80 %), and in a development run at ss
   UP rose 537 ps after ref while DN rose 507 ps after fb. The whole IP ends
   its run near lock 9.4, 13.2 and 15.8 ps with fb ahead at tt, ss and ff
   (clean-clone run of commit 22a9e26), against 18.2, 16.3 and 23.7 ps from
   the same bench's pump runs, which drive both PFD inputs alike. The
   settling run, whose fb edge is fitted to the whole IP's at tt, ends 3.9 ps
   further ahead than the whole IP at tt and 0.3 ps at ff (settling run
   stepped across its fb edges, above).

Routing time of the flow
   The first run of the flow took 608 s at 40 % core utilisation, 377 s of
   it in detailed routing, where six iterations of about a minute each
   cleared 936 violations, mostly shorts on met1 between neighbouring
   cells' pin access. At 30 % the first iteration left 640 violations and
   four iterations cleared them. Each iteration takes about a minute
   whatever its count, so the count of iterations sets the time. The access
   point search took 87 to 117 s in global routing and again in detailed
   routing, and detailed routing now reuses the points of global routing
   (the violations of every iteration were unchanged). Two more changes
   were tried in development runs and not kept: placement without its
   timing and routability modes saved about 20 s but cut the setup slack at
   slow from 0.355 to 0.161 ns, and one site of padding between cells left
   585 violations after the first iteration and still took four. These are
   development runs on the shared machine, with the load average between 5
   and 11 on 8 cores. The bench run named in the logic reference took 561 s.

Behavioural loop
----------------

Phase error in 5 ps stairs
   Hard tanh clocks switched within one time step, so the behavioural phase
   error moved on the 5 ps step grid. The clocks are softer and the latches
   have 10 ps time constants.

Pump with no current
   limit() in an ngspice B-source is the Monte Carlo function, not a clamp,
   so the behavioural pump delivered nothing. It uses min and max.

Phase integrator at t = 0
   u(0) is 0.5 in ngspice, so the integrator's gate is written as
   time > 0 ? 1 : 0.

Sign-off run
------------

Benches timed out behind the loop bench
   The whole-IP runs set the length of a sign-off run, so every other bench
   runs its simulations at a lower priority. In a clean-clone run the model
   benches, the vco bench at tt and the crossings' divider bench then waited
   past their 15 and 20 minute time-outs and gave no figures. The time-outs
   now allow 45 to 60 minutes. In the clean-clone run of 7d88fd2 the loop
   bench took 44 to 46 minutes a corner, its whole-IP runs at 9800 to 11100
   s of CPU a simulated microsecond against 7500 to 8300 in the run of
   e94704b with the same number of time points, and the quad samples, which
   wait behind them, 50 minutes each for 845 s of CPU. Both benches now
   allow 90 minutes.

Stale cell netlists in a working tree
   The benches read the cells from build/xschem, which make rebuilds only
   when a schematic is newer. A working tree whose netlists had been copied
   after a merge simulated the old oscillator and pump (a model bandwidth of
   9.55 MHz against 5.0 MHz), so development runs start from a fresh make
   netlists.

CI time
   The clean-clone runs of the sign-off took 83 to 86 minutes on 8 cores,
   so the pump, model and vco benches were timed one run at a time at
   tt_27c_1v80. Every ngspice run now logs its wall and CPU seconds in the
   bench's log, and these three benches print wall_s and cpu_s.

   The pump's decks are costly in time points. The static and transfer runs
   keep their 10 ps maximum step over the whole record, because at 20 ps
   the charge a cycle moved by up to 1 fC and the gain near lock fell from
   306 to 285 uA. The hold run already takes about 12 time points an edge
   at six Newton iterations a point, and both the default tolerances and a
   100 ps maximum step made it slower. Device bypass (bypass=1) halved the
   static run's CPU but moved its static phase error from 19.2 to 20.6 ps,
   so it is not used. The records keep their length. With one warm-up cycle
   in place of two the static run's charge at zero offset moved by 0.05 fC,
   and with the transfer record read from the third cycle in place of the
   seventh the vctrl path's conductance moved by 10 %. The 2 us hold record
   and its 5 % offset stay.

   KLU solves the same equations faster on the larger decks. The pump's
   transient decks and the model's three path transients, which hold the
   bias cell with the converters or the PFD, now run on it. The
   oscillator-only decks gain nothing from it (the model's isf_none run
   took 32.6 s on either solver) and stay on the default one, as .noise
   must. At tt_27c_1v80 every figure of the pump bench's plain run, of its
   static run at vctrl 0.9 V and of the model bench is unchanged to five or
   six digits, except the vctrl path's conductance and capacitance, which
   moved by at most 0.12 %.

   The table gives the CPU seconds of ngspice at tt_27c_1v80, before on
   commit 5be8163 and after with KLU. Identical decks took up to a third
   more or less CPU from one run to the next on the shared machine (the
   model's isf_diff run took 49.8 and 33.2 s, the static run 180 and
   126 s), so the first row, whose two runs went side by side, is the
   fairest measure of the solver alone. The other rows are single runs
   made at different times.

   .. list-table::
      :header-rows: 1
      :widths: 52 16 16

      * - Bench run
        - Before (s)
        - After (s)
      * - pump, static run at vctrl 0.9 V
        - 126
        - 94
      * - pump, plain run
        - 1374
        - 904
      * - of which the hold run
        - 661
        - 400
      * - of which the vctrl transfer
        - 364
        - 275
      * - of which the static run at vdd/2
        - 180
        - 107
      * - of which spur, oscillator gain and slip flag
        - 169
        - 122
      * - model
        - 948
        - 689
      * - of which the pump's static and transfer runs
        - 555
        - 372
      * - of which the feedback, output and PFD path transients
        - 157
        - 108
      * - vco (no change)
        - 264
        - 264

   The vco bench took 139 s of wall time with its two runs at once, against
   1412 s at tt_27c_1v80 in the clean-clone run, so most of that was spent
   waiting behind the loop bench's runs at nice 10. No corner but
   tt_27c_1v80 was timed.

   The clean-clone run of commit e94704b, the first with the quad and qdet
   benches, took 113 minutes. signoff keeps eight runs going in the rows'
   order: the three loop runs and five quad samples started together, the
   loop runs ended after 28 to 30 minutes and the quad samples after 36 to
   41, so the pump's runs started 57 to 73 minutes in, and its plain run at
   ff_m40c_1v89 ended the spec check after 90 minutes. The faults check
   took 20 more, with two development runs of the model bench beside it. A
   quad sample needs an estimated 1500 s of CPU (615 s of wall time with up
   to three runs at once), most of it the 22 ns that the
   divide-by-2 needs to settle, simulated once in each of its three path
   runs, so one shared settling stretch is the largest cut left.

   The quad bench's three path decks and the qdet bench's average decks now
   run on KLU, and both benches print wall_s and cpu_s. On sample 1 of the
   quad bench at tt_27c_1v80 the characterisation, duty and confirmation
   traces on KLU give every edge, duty and gate average of the clean-clone
   run of e94704b exactly, so the trim codes and figures are unchanged. The
   qdet bench's average deck for ck90 at 88 degrees gave the same averages to
   seven digits, and the whole qdet bench on the third detector (below)
   took 482, 477 and 599 s of CPU at tt, ss and ff. The comparator decks of
   both benches keep the default
   solver, because on KLU the flip search of sample 1 ended at +0.35 mV at
   the duty common mode against -6.68 mV (the skew flip point and the senses
   were unchanged).

   The table gives the CPU seconds of ngspice for quad sample 1 and for the
   qdet deck, from development runs by hand of the decks of the clean-clone
   run of e94704b, each solver's run of a deck beside the other's on the
   shared machine. Before KLU the characterisation took 11.5 CPU-s a
   simulated ns, and on KLU 7.0.

   .. list-table::
      :header-rows: 1
      :widths: 52 16 16

      * - Deck
        - Default solver (s)
        - KLU (s)
      * - quad, characterisation, 49 ns
        - 561
        - 345
      * - quad, duty slope, 25 ns
        - 306
        - 198
      * - quad, confirmation at the trimmed codes, 25 ns
        - 304
        - 191
      * - quad, comparator (default solver in both)
        - 46
        - 46
      * - quad sample in all
        - 1217
        - 780
      * - qdet, average deck, ck90 at 88 degrees, chop 0
        - 16.3
        - 13.9

   Linear capacitors of 11.94 fF a pin in place of the four unbiased twins of
   the 2/3 cell and the retimer, the pin capacitance that the divider bench
   measured, took a further 15 % off the characterisation (288 against
   337 s on KLU). Compared on the same mismatch draws, with the twins moved
   to the end of the deck, the capacitors moved the edges relative to ck0 by
   up to 0.33 ps, the duties by 0.09 % and the gate averages by 1.0 mV, so the
   twins stay.

   The faults check runs each fault's copy with a third of the sign-off's
   jobs, so with eight jobs the filter fault ran its three model corners two
   at a time (the logs of the clean-clone run of e94704b show -j 2 on each
   fault's run), and its third corner began only when the first ended. make
   check now gives signoff nine jobs, three for each fault. The model bench
   ran its noise and band-table decks four at a time beside the pump's
   static and transfer runs for a while, in place of two. In a development
   run at tt_27c_1v80 on the busy machine it took 671 s of wall time for
   1454 s of CPU, with every figure as before (5.10 MHz, 60.8 degrees,
   0.948 ps), and the pump's static and transfer runs, which wait on each
   other, set its length. In the clean-clone run of 7d88fd2 every core was
   busy from start to end, the model bench took 1734 s of wall time at tt,
   and every run took more CPU than alone (the loop's whole-IP runs 9800 to
   11100 s a simulated microsecond against 7500 to 8300), so the pool is
   two again.

   That run also met time-outs that had served before. The crossings'
   divider bench, which runs beside the whole sign-off, had not finished
   after its 45 minutes (38 in the run of e94704b), and the vco and model
   benches came near theirs. Every bench of both configurations now allows
   90 minutes, and the qdet bench 45.

   The crossings' configuration ran beside the main one in make check and
   took a divider bench's worth of CPU from the first hour, when the loop
   bench's whole-IP runs set the pace. It now runs by make
   crossings-check, outside CI, and the pending list says so.

   The pump bench's plain run no longer measures the vctrl path at vdd/2,
   which no row or check read. The model bench measures it at the lock
   vctrl from the same deck and puts it in the loop. On a replay of the
   recorded runs of e94704b at tt_27c_1v80 the pump bench printed every
   other figure unchanged.

   The loop bench's whole-IP runs were cut to 28 reference cycles near lock
   (from 36) and 32 after the step (from 40), which takes about a fifth off
   their CPU. Read again from the traces of the clean-clone run of 7d88fd2,
   the first 28 cycles of the run near lock leave 17, 24 and 26 cycles
   within 10 ps of their final value and 40 ps of zero at tt, ss and ff
   (23, 32 and 34 over 36), with a final phase error 1.2 to 1.5 ps further
   from zero, and the model's agreement over the first 32 cycles of the step
   is 7.9, 6.0 and 8.6 % (8.4, 5.6 and 9.0 over 40). These are read from the
   recorded traces. A development run of the loop bench with the shorter
   decks (signoff sim at tt_27c_1v80, commit e567762) gave 17 locked cycles,
   a final phase error of -13.2 ps, 8.2 % against the model and 24.5 mW.
   Its whole-IP runs took 1348 and 1505 s of CPU, 11000 and 10900 s a
   simulated microsecond on an otherwise quiet machine, against 7500 to 8300
   on the cells of e94704b, so the third detector and the converters' new
   skew weights make the locked whole IP some 40 % dearer to simulate,
   although its first 30 ns cost only 3 % more. Where that CPU goes in the
   detector was not found.

   The model bench computes noise and jitter only at the typical corner,
   where the jitter row and its stretch row stand, which takes its
   oscillator kick runs, path transients and noise runs (some 650 s of CPU)
   off the slow and fast corners of every sign-off and of the filter fault.
   FARQ_MODEL_NOISE=all in the environment of a signoff sim computes them at
   any corner. The jitter of 2.15 ps at ss_125c_1v71 and 0.723 ps at
   ff_m40c_1v89 (not rows) come from the clean-clone run of 7d88fd2. On a
   replay of that run's recorded decks at ss_125c_1v71 the bench printed
   the same bandwidth, phase margin, spur and cold start.

   The clean-clone run of 7d88fd2 was stopped after 85 minutes, with the
   pump and qdet benches and the faults still to run, once it could no
   longer end within CI's two hours. Its crossings' configuration had
   already failed on the divider bench's time-out. A run of one whole-IP
   deck of that commit for 30 ns took 313 s of CPU alone and 304 s on the
   cells of e94704b, and 8 and 16 copies of an 8 ns deck at once took 8 and
   11 % more CPU each than one alone. The third detector therefore costs the
   whole IP about 3 %, and running many decks at once about a tenth, while
   the whole-IP decks of that sign-off took 9800 to 11100 s of CPU a
   simulated microsecond against about 8000 alone. The rest of that rise
   was not reproduced by these short runs, and its cause is not known.

   The deck of the run near lock that the loop bench writes at tt_27c_1v80
   on commit bfe922a (122.5 ns) was later run by hand alone and took 461 s
   of CPU, 3760 s a simulated microsecond, on a day when the qdet
   bench at tt_27c_1v80 took 151 s of CPU against 482 s before. Its 24879
   time points all lie 4.9 ps apart, the deck's maximum step, none was
   rejected, each took 3.9 Newton iterations, and three quarters of the time
   went into loading the device models of its 8876 equations. The same deck
   with the detector disabled (its en tied low) took 467 s with 7 % fewer
   iterations, and with the control clock held low 449 s, so neither the
   detector's gates nor the comparator's strobes is where the CPU goes. The
   rise from 7800 to 11000 s a microsecond came from runs made on different
   days, and the CPU seconds in this entry compare only within one day's
   runs, since the same deck took about three times as long on some days.

   The clean-clone run of commit 92ae276 took 46 minutes on 8 cores from
   the start of .ci/run to its last line (SIGNOFF OPEN, exit 0), on a day
   when the machine ran the decks above at their faster speed. Its
   specification check took 2473 s and its faults check 277 s, with pytest
   and the divide-by-2's configuration beside them. The loop benches ended
   after 15 to 16 minutes, the first six quad samples after 18 (two at once
   a slot, at low priority), and the model, logic, flow, vco and divider
   benches by 34 minutes. The pump's runs come last in the rows' order and
   began after 25 minutes, and its plain run at ff_m40c_1v89 set the end of
   the specification check: its 2 us hold run took 465 s of wall time
   (401 s of CPU, against 174 s at tt_27c_1v80), begun once the 24 mismatch
   runs had been placed. The benches' own CPU in that run, from the figures
   they print (the loop's whole-IP runs, model, pump, qdet, quad and vco) and
   their wall time where they print none (divider, flow and logic), comes to
   about 19000 s, with some 4000 s of the loop's characterisation and
   settling runs estimated, and the faults check kept every core busy for
   its 277 s. The specification check alone is about 40 minutes of 8
   cores with no idle core, so the 45-minute bound holds only with every
   core busy from start to end, and the aim of 30 minutes would need about a
   third less CPU. More than half of it is in the runs that the
   specification asks for at every corner or sample: the whole IP on transistors (about 1250 s a corner), the eight
   quad samples (2500 s), the pump's 24 mismatch runs and plain runs
   (3000 s) and the model.

   make check now gives signoff twelve jobs, so that the pump's runs,
   which come last in the rows' order, start while the slower benches ahead
   of them still run. The clean-clone run of commit c03270d printed every
   figure of the run of 92ae276 unchanged and took 45.4 minutes: its
   specification check took 2374 s, 99 s less, with the pump's plain runs
   ended after 36 minutes, and its faults check 332 s, 55 s more, with four
   jobs to each fault in place of three.

CPU of the sign-off
   The clean-clone run of commit 1190426 took 113 of CI's 120 minutes on one
   8-core machine, with 769 CPU minutes of user time, and 46 minutes on
   another, so a slower machine or one with fewer cores could not land it.
   The benches were cut against their CPU with every row, sample, corner,
   vctrl point and fault kept and no limit moved. Every ngspice
   run now ends with ``rusage all``, and each bench's log gives every run's
   wall and CPU seconds, time points, iterations a point and equations.
   ``python -m farq.profile`` runs the decks of a sign-off run again alone
   with the same accounting. make check prints its own wall and CPU time, of
   every process below it, ahead of the specification's verdict. signoff
   runs one job a core (``nproc``), and a bench keeps at most two ngspice
   runs going, one on a machine of under four cores (spice.parallel_runs).

   CPU seconds of one deck moved by up to 40 % between runs on the shared
   machine with its load (the pump's transfer run took 6.2 to 6.6 ms a time
   point in the run before, beside six development runs, and 4.0 to 4.3 ms
   in a quieter one), while a deck's time points and Newton iterations are
   the same in every run. The table gives the ngspice work of each group of
   decks, over every corner, sample and fault that runs it, as the sum of
   Newton iterations times circuit equations in millions, which does not
   depend on the load.

   .. list-table::
      :header-rows: 1
      :widths: 10 50 10 14 14

      * - Bench
        - Decks
        - Runs
        - Before
        - After
      * - loop
        - whole IP: pre-run, lock and step runs, then pre-run and one run
        - 9, 6
        - 5747
        - 4535
      * - loop
        - settling run, oscillator and dividers fitted
        - 3
        - 1847
        - 1847
      * - loop
        - pump static and transfer runs at the lock vctrl
        - 6
        - 1099
        - 1099
      * - loop
        - oscillator characterisation and band table
        - 18, 24
        - 803
        - 434
      * - pump
        - static runs (33 of the rows, 3 plain, 9 of the replica fault)
        - 45
        - 4894
        - 4894
      * - pump
        - hold run
        - 3
        - 1840
        - 161
      * - pump
        - spur, oscillator gain and slip flag
        - 9
        - 464
        - 350
      * - model
        - pump static and transfer runs (with the filter fault)
        - 12
        - 2197
        - 2197
      * - model
        - oscillator characterisation and band table (with the filter fault)
        - 36, 54
        - 1603
        - 1059
      * - model
        - impulse sensitivity runs, tt
        - 6
        - 1146
        - 1146
      * - model
        - path transients and pushing, tt
        - 10
        - 333
        - 333
      * - quad
        - path runs: characterise, duty, confirm (warm-ups after)
        - 23, 46
        - 3813
        - 2637
      * - quad
        - comparator
        - 8
        - 256
        - 256
      * - qdet
        - gate averages (24 decks a corner, then 2)
        - 72, 6
        - 770
        - 770
      * - qdet
        - flip searches
        - 6
        - 168
        - 168
      * - vco
        - every deck, unchanged
        - 69
        - 3363
        - 3363
      * - divider
        - band table for the tank swing (band decks, then swing decks)
        - 24, 24
        - 1704
        - 201
      * - divider
        - ratio, sensitivity, self-oscillation and input decks
        - 78
        - 1036
        - 1036
      * - 
        - ngspice in all
        - 
        - 33080
        - 26485

   The run before is a clean clone of commit 56a3b89, which is 1190426 with
   the accounting lines and the two rows added to the locked limits, run by
   .ci/run with twelve jobs at nice 19 beside the development runs of this
   work. At that priority its three loop benches reached signoff's 90-minute
   time-out, so the loop bench of the same clone then ran apart at the three
   corners at once on a quiet machine (5124 s of CPU), and its row in the
   table is that run. The run after is a clean clone of f28dbfd by
   .ci/run, alone on the same 8-core machine.

   Loop. One whole-IP run replaces the lock and step runs, and the pre-run
   stops at the first fb edge in place of running 16 ns. The run starts 20
   ps ahead of that edge as the lock run did, reads 18 reference cycles for
   the lock rows and power, then delays every reference and control-clock
   edge by 200 ps and reads 32 cycles for the model comparison. The
   reference and clock are pwl sources that list every edge, because after
   ``alter`` of a pulse source ngspice does not set its breakpoints again
   and the edges fell 1 to 2.5 ps off a time point. Whole-IP time went from
   277, 283 and 273 ns to 218, 223 and 214 ns at tt, ss and ff. The 18
   cycles were chosen on the tt trace, where a count over the first 12 to
   22 cycles gave 9 to 18 locked, and give 16, 14 and 15 locked cycles
   against 17, 24 and 26 over 28 before. phase_error_final is now the mean
   of cycles 10 to 17, which still return from the start-up kick, so it
   reads -20.2, -21.5 and -19.4 ps against -13.2, -20.7 and -17.0. The
   model comparison now reads a 200 ps step taken from lock in place of a
   300 ps offset from the preset, and gives 5.9, 4.2 and 6.3 % against 8.2,
   5.9 and 8.8. Its validity check changed with it: the ripple of the lock
   cycles about their static phase error, which the comparison subtracts,
   must stay under a tenth of the step, where before the largest phase
   error of the run near lock had to, which a 200 ps step at ss (about -21
   ps of offset) could not meet. Ten cycles started after the tank settles
   with the pump held, as the plan's revision asked, were tried and did not
   lock: with hold asserted for 16 ns vctrl sags by 47 mV at ss, and the ten
   cycles gave 9 of 14 locked at ss and 11 of 14 at ff, where the tank was
   still 4 MHz fast. Power, first_correction_ok and the settling run are
   unchanged.

   Pump. The hold record is two whole slips of fb against the reference
   (168 ns and three cycles) in place of 2 us. Written out, the 2 us record
   showed vctrl ending within 1 nV of its start, so the figure is the peak
   of the clock feedthrough, which every 84 ns slip reaches (67 to 68 nV),
   and it moved from 67.86 to 67.51 nV at tt and not at all at ss and ff.
   The oscillator gain is read from 20 ns after the kick in place of 28 ns
   (within 0.12 % at ss, 0.01 % at tt), and the spur run holds vctrl for
   two warm-up cycles in place of five and stops after the cycles it reads.
   The spur moved by at most 0.014 dB and Kvco by at most 0.5 MHz/V. The
   static deck, 33 runs of the rows and 9 of the replica fault, is
   unchanged.

   Model. The band search at vdd/2, which the loop bench shares, starts at
   band 4 and steps until two measured bands bracket 4.0 GHz (2, 4 and 3
   runs at tt, ss and ff in place of 8). The shared characterisation
   measures the lock band's one table point that the loop bench reads, and
   the cold start measures the further points that its band search reads,
   then runs again, which gives the result of the whole table (a pytest
   checks it on a bent table). The oscillator, bias and filter decks took
   35 % fewer time points at every corner, and every figure of the bench
   printed the same to six digits at the three corners. A short loop-gain
   bench of its own for the filter fault is not possible: every locked row
   of the model reads a figure named model.*, a figure's prefix is its
   bench's name, and a fault either reruns its row's bench at every corner
   or runs a command of its own, which would no longer show that the
   phase_margin row catches it. Noise and the impulse sensitivity function
   already run at tt alone, so the fault's ss and ff runs are the loop-gain
   part.

   Quad and qdet. Each of the quad bench's three path runs warms up to 20
   ns at a 10 ps step (50 steps a 2 GHz cycle), writes its node voltages,
   and the run that is read starts from them with .ic 2 ns ahead of the
   first segment at 4 ps, with every segment at its old time. The edges
   moved by at most 0.004 ps against a whole run at 4 ps, and in samples 1
   and 2 the spacing after trim by at most 0.0021 degrees, with every trim
   code and decision the same. The qdet bench runs the twelve cases of a
   chop state in one deck, each from its own operating point, with every
   figure bit-identical.

   Divider. Its swing table no longer runs the eight band decks of the vco
   bench again. A 10 ps scout run a vtune point finds the tank's common
   mode in oscillation, and the read run at 4.4 ps starts there, waits 4 ns
   and reads the same 32 cycles. The bench stops when the run's own common
   mode lands more than 5 mV from the preset (2.5 mV at worst, at ff). Two
   figures moved: the tank swing by 0.2 mV and the sensitivity margin by
   0.003 dB.

   Logic and flow. The plant steps the loop on Python floats (FloatLoop),
   and a testbench (tests/logic/logic_bench.sv) makes the fb pulses from one
   word a clk period and shows the outputs on one bus, so cocotb wakes once a
   period in place of about nine times. Every case note is the same line for
   line. The flow keeps 90 % of metal 1 free in global routing and routes
   signals on metal 1 to 4 (flow/global_route.tcl), so detailed routing ends
   in four iterations in place of seven, and OpenMP threads sleep when idle,
   because global placement's spinning threads tripled its CPU on a loaded
   machine. Every stage up to clock-tree synthesis gives the same database,
   and the setup slack at slow moved from 1.984 to 1.965 ns on the slip
   input, whose wire follows the new global routes.

   Tried and not kept, each moving a figure past what the deck's own
   numerical error allows, or saving nothing:

   - Pump static run at 12.5 to 20 ps or with truncation-error control:
     charges moved by 0.5 fC or more. The 10 ps run's own error against a
     5 ps run is 0.36 ps of static error and 0.19 fC of charge.
   - A pacer source that held the step near 11 ps only around the clock
     edges: 35 % fewer iterations, but the gain near lock read 310 to 313
     uA against 306.2, and the model takes its pump current from it.
   - One cycle an offset in the static run in place of two (31 s against
     59 s of CPU at vctrl 0.9 V): the static error moved by 0.34 ps, the
     gain near lock by 1.5 % and the DN current by 2.2 %, and in one
     mismatch sample the charge at zero offset read -13.3 fC.
   - Device bypass (bypass=1): the static error moved by 1.3 ps and the
     vco frequency by 1.07 MHz, for no saving.
   - vco band decks started near their swing: a preset of the tank's common
     mode leaves the varactor gates and the open band switches' drains to
     recover over about 20 ns, so with a 10 ns wait frequencies erred by -90
     to +130 kHz against 64 ns runs, where the 28 ns runs err by +16 to +60
     kHz. A restart from written node voltages cannot set the 462 internal
     body nodes of the kit's devices, and snsave and snload lost the
     corner's temperature at ss.
   - Model fit runs of 40 ns in place of 54 ns (vtune capacitance +0.4 %),
     kick runs from 20 ns (isf_rms -0.5 %, 100 kHz noise -0.6 dB).
   - Quad warm-up at 20 ps (spacings moved by up to 0.008 degrees), qdet
     averages at 2.5 ps (null moved by 0.008 degrees), qdet flip search at
     100 ps (skew flip point moved by 1.64 mV at ff).

   The two clean-clone runs, on the same machine one after the other:

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Figure
        - Before (56a3b89)
        - After (f28dbfd)
      * - .ci/run, wall time
        - 127 minutes at nice 19 beside six development runs, loop benches
          timed out
        - 34.0 minutes alone on 8 cores
      * - .ci/run, CPU (user and system, GNU time)
        - 16966 s, with the loop benches' whole-IP runs cut off, and 5124 s
          for the loop bench run apart
        - 14245 s
      * - specification check, wall
        - 6418 s
        - 1622 s
      * - faults check, wall
        - 1178 s
        - 396 s
      * - ngspice work, millions of iterations times equations
        - 33080
        - 26485
      * - verdict
        - SIGNOFF FAIL (the loop rows timed out), faults 3 of 3
        - SIGNOFF OPEN (quadrature and duty pending), faults 3 of 3, div2
          PASS

   By ngspice's work the run after takes 0.80 of the run before. By CPU
   seconds the ratio lies between 14245 / 22090 = 0.64, if the loop benches
   of the run before had spent nothing before their time-out, and
   14245 / 16966 = 0.84, and the loaded machine made the run before dearer
   a time point than the run after (the unchanged vco decks took 1747 s of
   CPU before and 1368 s after). The aim of a third, and the quarter that a
   2-core machine would need, are not reached: on 2 cores this run would
   take about two hours of CPU at this machine's speed. The CPU that is left
   lies in runs that were kept as they are, each for a reason above: the
   pump's static and transfer runs (8190 of the 26485, in the pump, model
   and loop benches), the whole-IP run and the settling run (6382), the vco
   bench (3363), the quad paths (2893) and the impulse sensitivity runs
   (1146). In the run after, the loop benches took 966 to 1048 s of wall time,
   and the pump's plain runs and the qdet bench, which the rows' order
   starts last, ended the specification check.

   The clean-clone run of 8c1f023, with the kit's cells of the phase
   detector and the quadrature detector extracted from their layouts and
   the mended phase detector, took 38.4 minutes and 16259 s of CPU on 8
   cores (.ci/run, machine otherwise idle), against 14245 s for f28dbfd.
   Its specification check took 1877 s and its faults check 410 s. In the
   run of 8d8bcd4 the whole-IP runs cost 4954 to 5629 s of CPU a simulated
   microsecond, against
   4112 to 4611 s on the plain cell netlists, and the loop bench now waits
   for the pump's run at the preset before its whole-IP run starts.

Bench decks
   The deck text of every bench stands in benches/, and the scripts fill
   its braced fields. The qdet bench's average and comparator decks and the
   quad bench's comparator deck were the last written in Python. Text that
   several decks held is now kept once: the supplies, bias cell and loads,
   phase detector, pump and clock drivers of the pump decks in
   benches/pump_common.sp, and the forced detector and flip search of both
   comparator decks in benches/qdet_forced.sp. Each section of these files
   stands in a deck where its field stands alone on a line.

   Every deck was checked against those of commit bfe922a without ngspice,
   in two comparisons. The deck functions of both commits wrote every deck
   of the qdet bench (24 average decks and both comparator decks), the
   quad bench's comparator deck under four sample tags, and the pump's
   static decks at five values of vctrl, transfer decks at twenty pairs of
   vctrl and offset, spur decks at five offsets and its oscillator, hold
   and slip decks, at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, 184
   decks in all, and the two sets were byte-identical. The qdet, quad and
   pump benches of both commits then ran at the three corners on a stand-in
   for ngspice that kept each deck and printed what the bench reads (the
   outputs of the qdet run below at tt_27c_1v80, and made-up values and
   traces elsewhere), the pump through its plain run and its static runs at
   vctrl 0.5, 0.9 and 1.3 V. The 111 decks written were byte-identical
   (the quad bench stops at its path traces, after its comparator deck is
   written), and so was every figure printed. The transfer deck, which only
   the model bench runs, is also compared in pytest with the deck that
   bfe922a wrote.

   The qdet bench at tt_27c_1v80 on the new decks (development run through
   signoff sim) gave a null after chopping of 0.065 degrees, 6 wrong
   single-chop decisions, none through chopping with the offset copy, and
   flip points of -12.54 mV (skew) and 0.82 mV (duty), in 151 s of CPU.
   The script of bfe922a, given the same ngspice output, printed the same
   figures, which are those of the development run under quadrature trim
   (0.06 degrees, 6 wrong decisions, -12.5 mV).
