# FARQ

FARQ is a 4.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130, supplied at
1.8 V ±5 % from -40 to 125 °C. From a 250 MHz reference it delivers four 2.0 GHz sampling
clocks 90 degrees apart (ck0, ck90, ck180, ck270) to a four-way time-interleaved ADC. N is
16: a CML divide-by-2 gives the I and Q phases, three CML 2/3 cells divide by P = 8 (8 to
15), and a CML flip-flop clocked by the Q phase retimes the chain's output for the phase
detector. It ports the SiGe radar synthesizer paper to SKY130 CMOS and keeps its technique,
a CML divider chain in which every cell is sized from its own self-oscillation frequency
(Fosc = 0.157/RC). The reference manual is [doc/datasheet.rst](doc/datasheet.rst).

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

Figures come from the clean-clone run of commit 8d8bcd4 (`.ci/run`, which runs `make check`),
from the bench and corner named. The divide-by-2 is its extracted layout in every bench that
holds it, the kit's standard cells inside the phase detector and the quadrature detector are
extracted from the kit's own cell layouts (junction areas and wiring capacitance), every other
cell is its schematic, and model figures are computed from block simulations at the same corner. Every jitter figure is an estimate. Units are those of the
limit. Rows marked open stand in signoff/pending. The datasheet gives every row with its
source, the mismatch samples, power by block and the jitter by source.

| row | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | bench |
|---|---|---|---|---|---|
| lowest VCO frequency | ≤ 3.92 GHz | 3.584 | 3.423 | 3.770 | vco |
| highest VCO frequency | ≥ 4.08 GHz | 4.324 | 4.151 | 4.476 | vco |
| least band overlap | ≥ 20 MHz | 149 | 116 | 151 | vco |
| settling after start-up or a band change (project row) | ≤ 30 ns | 20.0 | 24.0 | 15.4 | vco |
| reach left, band kept from -40 to 125 °C (project row) | ≥ 0 MHz | 19.5 | 36.3 | 24.4 | vco |
| supply pushing (not a row) | | -372 MHz/V | -338 MHz/V | -335 MHz/V | vco, open |
| wrong divider ratios, P = 8 to 15 | 0 | 0 | 0 | 0 | divider |
| divide-by-2 sensitivity margin | ≥ 6 dB | 26.9 | 9.9 | 23.0 | divider |
| divide-by-2 least swing, drawn cell alone | ≤ 360 mV | 33.3 | 243.2 | 32.2 | div2 (signoff/div2.toml), extracted |
| static phase error, vctrl 0.5 / 0.9 / 1.3 V | ≤ 40 ps | 6.0 / 3.2 / 1.5 | 9.7 / 1.8 / 16.4 | 3.2 / 6.0 / 5.5 | pump |
| static phase error, 8 mismatch samples | ≤ 40 ps | 36.5 worst | | | pump |
| reference spur | ≤ -45 dBc | -80.0 | -75.4 | -92.6 | pump |
| slip flag clear in lock with fb 40 ps early, on time and late, set on 1.5 ns slips (project row) | 1 | 1 | 1, and 1 at -40 °C | 1 | pump |
| loop bandwidth | 3.5 to 6.5 MHz | 5.06 | 3.82 | 4.44 | model |
| phase margin | ≥ 55° | 60.9 | 63.7 | 59.9 | model |
| jitter, 10 kHz to 100 MHz, estimate | ≤ 1.5 ps (stretch 1.2) | 1.075 | | | model |
| cold start including band search (stretch) | ≤ 20 us | 15.36 | 15.36 | 15.36 | model |
| logic bench failures, cases, unknown bits after reset | 0, ≥ 6, 0 | 0, 15, 0 | | | logic, no corners |
| reference cycles locked at the end of the lock cycles (18 cycles) | ≥ 10 | 16 | 13 | 15 | loop |
| phase error at the end of the lock cycles, ps | | -1.1 | -2.4 | -3.8 | loop |
| power in lock, whole IP | ≤ 36 mW | 24.6 | 21.1 (not a row) | 28.9 (not a row) | loop |
| model against transistors, 200 ps phase step (32 cycles) | ≤ 20 % | 6.2 | 4.5 | 5.2 | loop |
| settling run from 200 ps, locked cycles of 149 and final phase error in ps | ≥ 10 cycles | 84, +3.5 | 69, +6.3 | 81, +0.9 | loop |
| first correction of the whole-IP run has the sign of its phase error | 1 | 1 | 1 | 1 | loop |
| quadrature after trim, 8 mismatch samples | ≤ 1.5° | 0.51 to 3.96, met in samples 2 to 5 | | | quad, open |
| duty after trim, 8 mismatch samples | ≤ 1 % | 0.15 to 0.73 | | | quad |
| quadrature and duty before trim (stretch) | | 4.8 to 10.8°, 1.5 to 6.3 % | | | quad |
| detector null after chopping (project row) | ≤ 0.6° | 0.065 | 0.068 | 0.037 | qdet |
| wrong decisions in single chop states (project row) | 0 | 0 | 0 | 0 | qdet |
| null after chopping, 10 mV offset copy (project row) | ≤ 0.6° | 0.065 | 0.068 | 0.037 | qdet |
| wrong decisions through chopping, 10 mV offset copy (project row) | 0 | 0 | 0 | 0 | qdet |
| logic setup slack, worse of slow and fast Liberty, 5 % derate | ≥ 0 ns | 1.965 | | | flow, no corners |
| logic hold slack, same corners and derate | ≥ 0 ns | 0.147 | | | flow, no corners |
| logic routing and antenna violations | 0 | 0 | | | flow, no corners |

In that run signoff/div2.toml passed, pytest passed its 662 tests, and every row of
signoff/farq.toml was met except quadrature after trim, which stands in signoff/pending. The
clean-clone run of 8c1f023, the same circuits and benches with the stale pending entry of the
duty row removed, ended SIGNOFF OPEN with every planted fault caught, in 38.4 minutes and
16259 s of CPU on 8 cores, against the specification's aim of 30 minutes and CI's own limit of
120 minutes (ci_time, open).

Every quad sample ran to the end. Quadrature after trim is met in samples 2 to 5 and reaches
3.96° in sample 7, and duty after trim is met in every sample. The detector's settled duty
path is still listed (qdet_direct). The qdet rows are measured on the detector's comparator
with the lvt input pair and a NAND latch. The phase detector's slip flag is sampled by fb on
qup and by the reference on qdn, ahead of the reset that each edge starts, so it is clear in
lock and sets on a 1.5 ns slip of either sign at every corner and at the four crossings
(doc/crossings.rst). In the pump bench's 100 mismatch samples at each vctrl (make
pump-mismatch on commit 8c9c92f) 6 of the 300 static phase errors pass 40 ps, the worst
51.1 ps. The logic's outputs all leave it from flip-flops, which the logic bench checks on a
flat synthesis, and the flow figures come from the flow bench of the same run. The model bench
computes jitter at tt_27c_1v80 alone. The loop bench's one whole-IP run a corner starts 40 ps
behind the pump's zero-charge offset at the preset and reads 18 reference cycles for the lock
rows and power, then steps the reference by 200 ps and reads 32 cycles for the model
comparison. Its settling run, with the pump, filter, phase detector and bias as transistors
and the oscillator and dividers fitted at the corner, steps at 10 ps with an fb edge fitted to
the whole IP's, and ends in lock at every corner.

## Using it

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice, xschem, Magic, netgen, KLayout,
Icarus (iverilog and vvp), Verilator, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off
command, which judges every row of the specification at every corner. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, and `SIGNOFF FAIL` that something else failed. On a fresh
clone these two commands set up the Python environment and run the typical lock and the tests:

    make lock LOCK_CORNERS=tt_27c_1v80   # the drawn divide-by-2, then the loop bench at tt and its plots
    make test                            # pytest

Without `LOCK_CORNERS`, `make lock` runs the loop bench at the three corners, about 17 minutes
each (966 to 1048 s in the clean-clone run of f28dbfd). The benches simulate the extracted
divide-by-2, so `make lock` first draws it with `make layout`. `make check` draws the layout,
then runs pytest and `signoff run` on the specification and the drawn divide-by-2 side by
side, and prints its own wall and CPU time and then the specification's verdict last. A whole
check costs about 14000 s of CPU (14245 s in the clean-clone run of f28dbfd), which took 34
minutes on 8 cores; signoff runs one job a core and each bench at most two simulations, so on
a machine of fewer cores the time grows about as the CPU over the cores, some two hours of
this machine's speed on 2 cores. Each target sets up build/venv from
requirements.txt on first use (numpy, scipy, control, matplotlib, pytest, cocotb). Other
targets:

| target | what it runs |
|---|---|
| make logic | the logic bench, Verilator lint and Yosys synthesis of rtl/ |
| make flow | the flow bench: the stock OpenROAD flow of the logic into build/flow, then its timing at slow and fast |
| make flow-plot | doc/img/logic_routed.png from the flow's GDS, with KLayout's Python ($PYTHON_EXE) |
| make phase-noise | the model bench at tt_27c_1v80 and doc/img/phase_noise_tt.png; the bench computes noise at the typical corner alone unless FARQ_MODEL_NOISE=all is set |
| make tuning-plot | the eight bands from 0.4 to 1.4 V of vctrl at tt_27c_1v80, doc/img/tuning_tt.png |
| make crossings | the vco, divider and pump benches at the four crossings of the corner ranges, outside CI, recorded in doc/crossings.rst |
| make crossings-check | signoff run of long/crossings.toml, the rows of cases mended at a crossing, outside CI |
| make lock-plots | the lock plots again from the runs of make lock |
| make layout | the divide-by-2 in Magic, build/layout/div2.mag and div2.gds |
| make layout-plot | doc/img/div2_layout.png from that GDS, with KLayout's Python ($PYTHON_EXE) |
| make lock-long | the whole IP on transistors from a 200 ps phase error for 0.6 us at tt_27c_1v80 (long/long.toml), outside CI; within 40 ps after 236 ns and 91 locked cycles on commit 7d88fd2, doc/img/lock_long_tt.png |
| make pump-mismatch | the pump bench with 100 mismatch samples at each vctrl, outside CI; on commit 8c9c92f a worst static phase error of 51.1 ps, 6 of 300 runs beyond 40 ps (design notes) |
| make quad-mismatch | the quad bench in 100 mismatch samples at tt_27c_1v80, outside CI, not yet run |
| make quad-duty-bits | each duty bit's own weight and the duty bank's steps in SAMPLES mismatch samples (8 unless set) at tt_27c_1v80 (long/long.toml), outside CI, recorded in the design notes |
| make quad-duty-sweep | the same with every duty code read directly, in SWEEP_SAMPLES samples (1 unless set), outside CI |
| make quad-transient | the whole trim on transistors with the logic in Icarus, 18 us, outside CI, not yet run |
| make qdet-direct | settled strobes of the whole detector in six qdet cases at tt_27c_1v80 against the qdet bench's predictions (long/long.toml), outside CI; 12 of 12 agreed on commit eb043ae with the lvt comparator, 10 of 12 on ebfa8d8 before it (design notes) |

### Bench decks

The deck text of every bench is in benches/, as plain ngspice decks whose braced fields
(`{stop}`, `{analysis}`) the bench's script fills. The scripts keep the sweeps, the
measurements and the figures. A bench writes each filled deck to its run folder
(build/signoff/farq/spec/BENCH/CORNER/NAME.sp) with the corner's header.spice and
cells.spice included below the title. That deck runs again as it stands with
`ngspice -b NAME.sp` in the folder, with SPICE_USERINIT_DIR set to build/signoff/farq/spice
for the .spiceinit that signoff writes there (ngbehavior=hsa for the kit). To run a deck
from benches/ by hand, give each field a value and add the includes that the note below its
title names. Braced names that a .param of the deck or the corner header defines (vdd) are
left to ngspice, and lines that begin with `**` are notes that stay out of the written decks.
Text that several decks hold is kept once in a shared file (pump_common.sp, qdet_forced.sp)
under `** {name}` headings, and each section stands in a deck where `{name}` stands alone on
its line.

| bench | decks |
|---|---|
| vco | vco.sp, vco_bias.sp |
| divider | divider_*.sp, parts that the script joins into each deck |
| div2 | div2.sp |
| pump | pump_static.sp, pump_transfer.sp, pump_spur.sp, pump_vco.sp, pump_hold.sp, pump_slip.sp, with pump_common.sp |
| model | model_*.sp, pump_static.sp, pump_transfer.sp |
| loop | loop.sp, loop_settle.sp, model_bias.sp, model_vco.sp, model_filter_ac.sp, pump_static.sp, pump_transfer.sp |
| quad | quad_path.sp, quad_comparator.sp with qdet_forced.sp |
| qdet | qdet_average.sp, qdet_comparator.sp with qdet_forced.sp |
| qdet_direct (long/long.toml) | qdet_direct.sp, with the qdet bench's average and comparator decks |
| make quad-duty-bits, make quad-duty-sweep | quad_path.sp |
| make quad-transient | quad_transient.sp, around the text of quad_path.sp |

The dev_ decks (the converter on its clock and feedback paths, the detector's settled
decisions and the behavioural loop) are development decks that no bench runs.

## Layout

| path | contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, pfd, cp, lpf, vco, div2, div23, retime, cml2cmos, qdet |
| netlist/ | hand-written SPICE above the leaves: coil, mmd, farq (the whole IP), farq_behav (the behavioural loop) |
| layout/ | the Magic script of the divide-by-2 and the script that draws the layout pictures |
| rtl/ | the logic in SystemVerilog, top farq_logic |
| flow/ | the logic's OpenROAD flow: design configuration, constraints, the run script and the timing session |
| benches/ | the benches' ngspice decks, and development decks (dev_) of the converter and the behavioural loop |
| farq/ | the Fosc solver, measurements, the logic bench's plant and the command benches |
| farq/model/ | the phase-domain model: loop gain, cycle-by-cycle loop, block characterisation, noise, cold start, detector |
| signoff/ | the sign-off configurations (specification and the divide-by-2 alone), their locked limits and the pending list |
| long/ | configurations of runs outside CI: the long lock run, the duty-bit runs and the crossings |
| doc/ | datasheet, design review, design notes, logic reference, corner crossings, plots in doc/img |
| tests/ | pytest cases, the logic bench's cocotb cases and reset test, planted faults, test inputs in tests/cases |
