# FARQ

FARQ is a 4.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130, supplied at
1.8 V ±5 % from -40 to 125 °C. It delivers 2.0 GHz quadrature sampling clocks (ck0, ck90,
ck180, ck270) to a four-way time-interleaved ADC. It is a port of the SiGe radar synthesizer
paper to SKY130 CMOS and keeps that design's loop and its technique: a CML divider chain in
which every cell is sized from its own self-oscillation frequency (each latch delay taken as
1.594 RC, so the self-oscillation period is 6.38 RC and Fosc = 0.157/RC).

The reference is 250 MHz and N is 16. A CML divide-by-2 gives the I and Q phases at 2.0 GHz,
three CML 2/3 cells divide by P = 8 (8 to 15), and a CML flip-flop clocked by the Q phase
retimes the chain's output before it returns to the phase detector.

```
 ref 250M ─►┌─────┐ up/dn ┌────┐ vctrl ┌─────┐ vtune ┌────────────┐ 4.0G ┌────┐ I,Q 2.0G ┌──────────┐
            │ PFD ├──────►│ CP ├──────►│ LPF ├──────►│ VCO + coil ├─────►│ ÷2 ├────┬────►│ cml2cmos ├─► ck0..ck270
     fb ───►└─────┘       └────┘       └─────┘       └─────▲──────┘      └────┘    │     │ ×4, trim │
      ▲                                                band │                      │     └────┬─────┘
      │  ┌──────────┐  ┌────────┐  ┌───────────────────┐    │                      │          ▼
      └──┤ cml2cmos │◄─┤ retime │◄─┤ 2/3 ► 2/3 ► 2/3   │◄───┼──────────────────────┘     ┌──────────┐
         └──────────┘  └────────┘  └───────────────────┘    │                            │   qdet   │
                                                            └── logic, 62.5 MHz ◄───────┴──────────┘
```

## Results

Every figure below is from the `signoff run` of `.ci/run` on a clean clone of commit e94704b,
from the bench and corner named, unless the row says otherwise. The divide-by-2 is its
extracted layout (capacitance only) in every bench that holds it, and every other cell is
its schematic. Model figures are computed from block simulations made by the model bench at
the same corner, and every jitter figure is an estimate: ngspice has no periodic noise
analysis and its devices are silent in transient. Corners are tt_27c_1v80, ss_125c_1v71
(resistors and capacitors high) and ff_m40c_1v89 (low). `signoff run` leaves its table in
build/signoff/farq/spec/table.md.

| row | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | bench |
|---|---|---|---|---|---|
| lowest VCO frequency | ≤ 3.92 GHz | 3.584 | 3.423 | 3.770 | vco |
| highest VCO frequency | ≥ 4.08 GHz | 4.324 | 4.151 | 4.476 | vco |
| least band overlap | ≥ 20 MHz | 149 | 116 | 151 | vco |
| settling after start-up or a band change (project row) | ≤ 30 ns | 20.0 | 24.0 | 15.4 | vco |
| reach left, band kept from -40 to 125 °C (project row) | ≥ 0 MHz | 19.5 | 36.3 | 24.4 | vco |
| supply pushing (not a row) | | -372 MHz/V | -338 MHz/V | -335 MHz/V | vco |
| wrong divider ratios, P = 8 to 15 | 0 | 0 | 0 | 0 | divider |
| divide-by-2 sensitivity margin | ≥ 6 dB | 26.9 | 9.9 | 23.0 | divider |
| divide-by-2 least swing, drawn cell alone | ≤ 360 mV | 33.3 | 243.2 | 32.2 | div2 (signoff/div2.toml) |
| static phase error, vctrl 0.5 / 0.9 / 1.3 V | ≤ 40 ps | 7.3 / 19.2 / 15.3 | 3.6 / 16.4 / 1.2 | 9.9 / 22.2 / 22.0 | pump |
| static phase error, 8 mismatch samples | ≤ 40 ps | 34.5 worst | | | pump |
| reference spur | ≤ -45 dBc | -69.5 | -67.6 | -72.3 | pump |
| loop bandwidth | 3.5 to 6.5 MHz | 5.10 | 3.84 | 4.52 | model |
| phase margin | ≥ 55° | 60.8 | 63.7 | 59.9 | model |
| jitter, 10 kHz to 100 MHz, estimate | ≤ 1.5 ps (stretch 1.2) | 0.947 | 2.16 (not a row) | 0.722 (not a row) | model |
| cold start including band search (stretch) | ≤ 20 us | 15.36 | 15.36 | 15.36 | model |
| logic bench failures, cases, unknown bits after reset | 0, ≥ 6, 0 | 0, 15, 0 | | | logic, no corners |
| reference cycles locked at the end, run near lock | ≥ 10 | 24 | 32 | 34 | loop |
| static phase error at the end of the run near lock | | -10.6 | -19.3 | -15.6 | loop |
| power in lock, whole IP | ≤ 36 mW | 27.5 | 23.9 (not a row) | 32.0 (not a row) | loop |
| model against transistors, phase step | ≤ 20 % | 8.3 | 5.6 | 9.0 | loop |
| quadrature after trim, 8 mismatch samples | ≤ 1.5° | 1.49 to 3.24 in 7 samples, unmet | | | quad |
| duty after trim, 8 mismatch samples | ≤ 1 % | 0.44 to 0.98 in 7 samples | | | quad |
| quadrature and duty before trim (stretch) | | 2.5 to 12.5°, 2.2 to 4.3 % | | | quad |
| detector null after chopping (project row) | ≤ 0.6° | 0.45 | 0.07 | 0.45 | qdet |
| wrong decisions in single chop states (project row) | 0 | 4, unmet | 0 | 4, unmet | qdet |
| wrong decisions through chopping, 10 mV offset copy (project row) | 0 | 0 | 0 | 0 | qdet |

Sample 4 of the quad bench stopped on its monotonic check of the skew banks, so it gave no
quadrature or duty figure (the design notes, quadrature trim). Since then the detector has its third
form, with a buffer of its own behind the selection switches for each gate pin, and skew bits 3
and 4 of cml2cmos carry a few percent of extra weight. A development run of the quad bench
through signoff sim at tt_27c_1v80 on these cells gave quadrature after trim of 0.32 to 2.08
degrees (met in three of seven samples) and duty after trim of 0.46 to 0.96 %, and sample 3
stopped on the drift check, because the selection switches now load the converter outputs by
the selection. The qdet bench gave nulls after chopping of 0.06, 0.07 and 0.04 degrees and 6, 0
and 4 wrong single-chop decisions at tt, ss and ff, and the detector alone draws 0.72 mA
against 2.64 mA at tt. The design notes (quadrature trim) give each sample. The pre-trim figures are
from the seven samples of the same run. The drawn divide-by-2 covers 3738.8 um2 and holds
201.5 fF of wiring capacitance (signoff/div2.toml, same run). In that run the model bench
stopped at ss_125c_1v71: the chain's first output came near 9 ns, so its feedback window
from 4 to 9.5 ns held one retimer edge. The window is now 7 to 15 ns, and the model
figures at ss in the table come from a development run of the model bench at that corner
on the commit that lengthened it.

The plots come from the clean-clone run of commit b883597, on the schematic divide-by-2: the lock transients (doc/img/lock_tt.png, lock_ss.png,
lock_ff.png and the settling run's lock_settle_tt.png, by make lock-plots' command on its
loop folders) and the phase noise by source (doc/img/phase_noise_tt.png). The tuning curves
of the eight bands (doc/img/tuning_tt.png) are the sweep of make tuning-plot on the corner
files of the vco bench in the clean-clone run of commit 22a9e26. The layout picture
(doc/img/div2_layout.png) is drawn by make layout-plot from the GDS that make layout writes.

The model bench also prints, apart from the jitter row, the jitter that a supply noise of
100 nV/√Hz would add through the oscillator's pushing (0.89, 0.83 and 0.73 ps at tt, ss and
ff, estimates) and that of a reference at -150 dBc/Hz (0.09 ps at tt). Its spur estimate is
-69.5, -64.5 and -74.8 dBc (ss from the development run). The jitter row holds at tt alone. At ss the retimer's term dominates, which
its bias point overstates (below).

Every edge term of the model is the node noise from .noise at a bias point at the crossing,
divided by the slew there in a transient. The feedback edge leaves the divide-by-2 on the Q
clock and passes the retimer, the fb converter and the fb flip-flop, and each has its own
term. The retimer and the fb converter take their slews from a transient of the oscillator,
divide-by-2, chain at P = 8, retimer, fb converter and PFD. Their noise comes from one deck
with the tank held balanced, in which only the devices of a part's own instance count at its
crossing. The retimer is counted at its output and at its clock inputs. The 2/3 chain has no
term, because the retimer samples the chain's output on the Q clock and passes on only that
clock's timing. Its margins, 290 ps of setup and 188 ps of hold at tt, are far above any jitter.

| source at tt_27c_1v80, clean-clone run of b883597 | jitter, ps, estimate | share of the jitter's power |
|---|---|---|
| pump | 0.793 | 70.7 % |
| retimer, output and clock | 0.355 | 14.2 % |
| reference flip-flop | 0.215 | 5.2 % |
| fb flip-flop | 0.215 | 5.2 % |
| output path | 0.122 | 1.7 % |
| oscillator | 0.109 | 1.3 % |
| filter | 0.082 | 0.8 % |
| fb converter | 0.074 | 0.6 % |
| 2/3 chain | none reaches fb | |
| total | 0.943 | |

The retimer's term is mostly the flicker and drain noise of its master latch's pairs. At the
balanced bias point both latches are half on, so the master's noise reaches the output
through the slave. At the real edge the master holds a full swing, so the term overstates the
input stage. At ss_125c_1v71 it gives 2.07 of 2.36 ps. The plan gives the retimer and chain
0.2 ps together.

The loop bench splits as the specification allows, because the whole IP on transistors
runs at about 7200 to 8400 s of CPU a simulated microsecond, so a lock from 200 ps over
0.6 us would take over an hour a corner. Each corner has three runs. The settling run has the
pump, filter, phase detector and bias as transistors with the oscillator and dividers fitted
at that corner, and starts 200 ps from lock. The run near lock is the whole IP for 36
reference cycles from a 20 ps offset, and serves the lock and power rows. The step run is
the whole IP for 40 cycles from a 300 ps offset, and serves the model's agreement. Both
whole-IP runs start from the band and vctrl preset of the oscillator's characterisation at
the corner, and run while the rest of the corner is measured. A cycle counts as locked when
it holds exactly 16 oscillator periods (the tank's phase advance, which must agree with 16
times fb's), its phase error lies within 10 ps of the run's final value and within 40 ps of
zero, and the pump's net charge opposes any deviation.

Every characterisation of the oscillator (in the vco, divider, model and loop benches) sets
vctrl and reaches vtune through the loop filter cell. The varactors pump about 45 mV at
twice the oscillation frequency onto vtune, and against a stiff bench source the oscillator
ran about 15 MHz faster than in the whole IP. The two runs that read the vtune capacitance
drive vtune directly. The oscillator also starts about 25 MHz fast and settles over some
20 ns, which kicks the phase error of each whole-IP run by 30 to 45 ps in its first cycles.
The loop brings it back within 10 ps of its final value in about 13 cycles, so the run near
lock lasts 36.

The model's agreement, loop.step_error_pct, is the largest difference between the model's
and the step run's per-cycle phase error over the 40 cycles, as a percentage of the step.
Both trajectories are taken less the static phase error of the run near lock (the mean of
its last 8 cycles), and the step is the step run's first phase error less that static
error. The model's cycle-by-cycle loop starts from the same band, vctrl and first phase
error, with the parameters measured at the same corner and its oscillator linear about the
settled lock point. The figure is printed only when the run near lock ends within a tenth
of the step of zero.

In the loop bench every counted cycle holds 16 oscillator periods with fb agreeing, and each
run near lock shows a first correction of the right sign. The step run and the model
settle alike, both with an undershoot of about 36 ps near 100 ns and a slow tail through R1
and C1 (doc/img/lock_tt.png). The whole IP ran at 7540 to 8290 s of CPU a simulated
microsecond, and the loop bench took 28 to 31 minutes of wall time a corner (clean-clone run of e94704b).

The clean-clone run of `.ci/run` on commit e94704b took 113 minutes, against the 45-minute
aim. signoff keeps eight runs going in the rows' order, so the loop bench's whole-IP runs
(28 to 30 minutes a corner, full priority) share the first 41 minutes with the quad bench's
samples, the pump's runs start last, and its hold run at ff_m40c_1v89 ends the spec check
after 90 minutes. The faults check took 20 more, beside two development runs of the model
bench. The pump's transient decks and the model's path transients use the KLU solver with
the same figures, which cut their CPU by a quarter to a third in single runs at
tt_27c_1v80 (design notes, CI time). The quad bench's path decks do as well, with the same
traces, which takes a sample from 1217 to 780 s of CPU (sample 1 at tt_27c_1v80, decks of
the clean-clone run of e94704b run by hand).

The divide-by-2 is drawn in Magic by layout/div2.tcl and passes DRC, LVS and extraction in
signoff/div2.toml. Every bench that holds it now simulates its extracted netlist (capacitance
only). For the drawn wiring it carries 26 tail units and 0.92 kohm loads in place of 22 and
1.09 kohm. In the divider bench at ss_125c_1v71 the extracted cell divides 193.1 mV at
4.08 GHz (247.3 mV for the schematic with its wire loads), a divider margin of 11.88 dB, and
its refitted Fosc constant is 0.1812 (0.1801). doc/design_notes.rst has the layout, the
comparison and the failures met on the way, and doc/img/div2_layout.png the picture. The divider
bench has run on the extracted cell at the three corners and at ss_125c_1v71_rclow (margins
28.85, 11.88, 21.01 and 20.92 dB), and the vco bench at ss_125c_1v71, where the vco rows hold
(highest frequency 4.151 GHz, least overlap 116.4 MHz). Every other figure above is still
the schematic's.

### The divide-by-2 alone

signoff/div2.toml is the drawn divide-by-2's own configuration, of kind analog. It includes
the locked signoff/div2.limits.toml and lists div2 alone, so its one row, div2_sensitivity,
is measured on the extracted cell. `make check` runs it beside the other two configurations.

The div2 bench (farq/benches/div2.py) holds the div2 cell and nothing else. The tank is a
differential sine through 250 ohm a side: the coil's parallel loss at 4 GHz (Q = 10 on 2 nH,
about 500 ohm across the tank) is what the coupling capacitors see at resonance. Each output
is loaded by capacitors equal to the input capacitance of what it drives in the IP, and ib
takes the current of a copy of the bias cell's V/R string (four res_high_po_0p69 of 14.81 um,
read from build/xschem/bias.spice) held at the bias cell's fraction of vdd, one third. The
drive is bisected in log steps from 10 to 400 mV a side, six halvings (6 % resolution), at
3.92 and 4.08 GHz, and the row takes the larger least swing at the pins.

| load on each output, one pin | ip, in | qp, qn | fF at 2 GHz |
|---|---|---|---|
| 2/3 chain, first cell | biased | unbiased twin | 9.92 / 6.02 |
| retimer clock | unbiased twin | biased | 5.92 / 9.86 |
| output converters | ck0 and ck180 | ck90 and ck270 | 13.82 each |

The capacitances are the fundamental of each pin's current against its voltage at 2 GHz,
with the loads wired as in the IP and driven by the divide-by-2 itself. They come from the
divider bench's input run at tt_27c_1v80 on commit 7ce8c0d, run alone through signoff sim.

| figure | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| least swing at the pins, worse of 3.92 and 4.08 GHz (div2_sensitivity), extracted layout | ≤ 360 mV | 33.3 | 243.2 | 32.2 |
| least swing at 3.92 GHz, extracted layout, mV | | 21.4 | 182.8 | 32.2 |
| least swing at the pins, schematic before the resize, mV | | 56.0 | 293.9 | 21.6 |
| ib from the copy of the V/R string, uA | | 20.00 | 16.03 | 24.88 |
| the bias cell's ib_div2 (divider bench), uA | | 20.02 | 16.14 | 24.95 |

The extracted figures are from `signoff run signoff/div2.toml` on the commit that merged the
layout (area 3738.8 um2, 201.5 fF of wiring), about 25 s of wall time a corner. The
schematic figures are from `signoff sim signoff/div2.toml div2 --schematic` on commit
687b56f, before the cell was resized for its drawn wiring. The bias cell's ib_div2 is from
the divider bench's first self-oscillation run at each corner on commit 7ce8c0d, run alone
through signoff sim.

The div2 bench reads more than the divider bench's least swing (39.9 and 56.0 mV at tt
against 25.4 and 39.8 mV in the clean-clone run). Its I outputs carry the biased chain and
retimer inputs of the IP, where the divider bench's sensitivity runs put unbiased twins on
both phases, and capacitors stand for the cells. In development runs by hand (plain ngspice,
not through signoff) the free-running divider of the self-oscillation run fell from 1.89 to
1.72 GHz when its load cells were replaced by the div2 bench's capacitors, and to 1.83 GHz
when only the twins were replaced, by 6 fF a pin.

The divider bench prints the load capacitances (cin_*_ff) and ib_div2 (ib_div2_ua) at
every corner, so the typed values can be compared with each run. It also refits the Fosc
constant twice: fosc_k on the div2 netlist that it simulates (Magic's flat extraction once
the layout key is set) and fosc_k_schematic on build/xschem/div2.spice. The load resistors
are found by what they join, every res_high_po between an output and vdd, so numbered
devices, width-named models, resistors in pieces and wire capacitors serve as well as the
schematic. tests/cases/div2_extracted.spice is a hand-made flat netlist of that form.

Quadrature and duty after trim, the logic's OpenROAD flow and the datasheet are not built
yet. They stand in signoff/pending with every other open item,
and `signoff run` prints them.

## Using it

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice, xschem, Icarus (iverilog and
vvp), Verilator, Yosys with read_slang, and `signoff`, the project's sign-off command,
which judges every row of the specification at every corner. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

    make lock          # the loop bench at the three corners and the lock plots in doc/img
    make check         # pytest and the layout, then signoff run on the specification, the drawn
                       # divide-by-2 and the crossings

Both set up a Python environment in build/venv from requirements.txt on first use (numpy,
scipy, control, matplotlib, pytest, cocotb). `.ci/run` installs the system packages and
runs `make check`. Other targets:

| target | what it runs |
|---|---|
| make logic | the logic bench, Verilator lint and Yosys synthesis of rtl/ |
| make phase-noise | the model bench at tt_27c_1v80 and doc/img/phase_noise_tt.png |
| make tuning-plot | the eight bands from 0.4 to 1.4 V of vctrl at tt_27c_1v80, doc/img/tuning_tt.png |
| make crossings | every bench at the four crossings of the corner ranges, outside CI; results in doc/crossings.rst |
| make lock-plots | the lock plots again from the runs of make lock |
| make layout | the divide-by-2 in Magic, build/layout/div2.mag and div2.gds |
| make layout-plot | doc/img/div2_layout.png from that GDS, with KLayout's Python ($PYTHON_EXE) |

## Layout

| path | contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, pfd, cp, lpf, vco, div2, div23, retime, cml2cmos, qdet |
| netlist/ | hand-written SPICE above the leaves: coil, mmd, farq (the whole IP), farq_behav (the behavioural loop) |
| layout/ | the Magic script of the divide-by-2 and the script of its picture |
| rtl/ | the logic in SystemVerilog, top farq_logic |
| benches/ | plain ngspice decks: the behavioural loop, the divider's decks, development decks of the converter and detector |
| farq/ | the Fosc solver, measurements, the logic bench's plant and the command benches |
| farq/model/ | the phase-domain model: loop gain, cycle-by-cycle loop, block characterisation, noise, cold start, detector |
| signoff/ | the sign-off configurations (specification, crossings and the divide-by-2 alone), their locked limits and the pending list |
| doc/ | design review, design notes, logic reference, corner crossings |
| tests/ | pytest cases, the logic bench's cocotb cases and reset test, planted faults, test inputs in tests/cases |
