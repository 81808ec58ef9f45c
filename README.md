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
                                                            └── logic (not built yet) ◄──┴──────────┘
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from the bench and corner
named, in the `signoff run` of `.ci/run` on a clean clone of this design. Corners are
tt_27c_1v80, ss_125c_1v71 (resistors and capacitors high) and ff_m40c_1v89 (low).
`signoff run` leaves its table in build/signoff/farq/spec/table.md.

| row | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | bench |
|---|---|---|---|---|---|
| lowest VCO frequency | ≤ 3.92 GHz | 3.618 | 3.455 | 3.811 | vco |
| highest VCO frequency | ≥ 4.08 GHz | 4.374 | 4.183 | 4.544 | vco |
| least band overlap | ≥ 20 MHz | 148 | 106 | 153 | vco |
| wrong divider ratios, P = 8 to 15 | 0 | 0 | 0 | 0 | divider |
| divide-by-2 sensitivity margin | ≥ 6 dB | 26.5 | 9.8 | 29.4 | divider |
| static phase error, vctrl 0.5 / 0.9 / 1.3 V | ≤ 40 ps | 5.3 / 9.0 / 1.9 | 11.0 / 0.9 / 14.4 | 0.2 / 13.5 / 12.5 | pump |
| static phase error, 8 mismatch samples | ≤ 40 ps | 56.9 worst, missed | | | pump |
| reference spur | ≤ -45 dBc | -71.8 | -71.0 | -74.8 | pump |
| reference cycles locked, whole IP | ≥ 10 | 13 | 0, missed | 15 | loop, transistor run |
| power in lock, whole IP | ≤ 36 mW | 23.8 | 20.3 | 27.9 | loop, transistor run |

The loop bench splits as the specification allows, because the whole IP on transistors runs
at 6200 to 7800 s of CPU for each simulated microsecond, over an hour for a 0.6 us lock from
a 200 ps phase error, and the CI run took about 35 minutes on 8 cores. Its settling run has the pump, filter, phase detector and bias as
transistors with the oscillator and dividers fitted to the oscillator's own runs at that
corner, and starts 200 ps from lock (doc/img/lock_settle_tt.png). At tt_27c_1v80 its phase
error comes down from 200 ps to about -23 ps, but wanders by more than 10 ps between cycles,
so only its last 2 cycles count as locked. Its transistor run is the whole IP for 40
reference cycles from a 20 ps offset (doc/img/lock_tt.png). The first correction has the
right sign and the last cycles count 16 oscillator periods each. One earlier cycle counts 15
while its phase error moves by only 5 ps, which points at a tank crossing missed by the count
rather than a slip, though that is not checked yet. The oscillator is still
drifting down after start-up, so the loop ends tracking it with 144 ps of phase error and
vctrl at 0.99 V. The 13 cycles counted as locked lie on the flat top of that curve. The whole
IP ran at 6300 to 6500 s of CPU a simulated microsecond in this run. Each
figure in the loop bench's log names its run.

Jitter, loop bandwidth, phase margin, cold-start time, the model's agreement with the
transistors, quadrature and duty after trim, the logic and its flow are not built yet. They
stand in signoff/pending with every other open item, and `signoff run` prints them.

## Using it

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice, xschem and `signoff`, the
project's sign-off command, which judges every row of the specification at every corner.
Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

    make lock     # the typical lock run and its plots in doc/img
    make check    # pytest, then the whole signoff run

Both set up a Python environment in build/venv from requirements.txt on first use (numpy,
scipy, control, matplotlib, pytest). `.ci/run` installs the system packages and runs
`make check`.

## Layout

| path | contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, pfd, cp, lpf, vco, div2, div23, retime, cml2cmos, qdet |
| netlist/ | hand-written SPICE above the leaves: coil, mmd, farq (the whole IP), farq_behav (the behavioural loop) |
| benches/ | plain ngspice decks: the behavioural loop, development decks of the converter and detector |
| farq/ | the Fosc solver, loop-gain model, measurements and the command benches |
| signoff/ | the sign-off configuration, the specification's locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | pytest cases |
