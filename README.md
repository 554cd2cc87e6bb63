# KUTQA

KUTQA is one write-data lane of an HBM-style DRAM interface on a silicon interposer, built in SKY130 with 1.8 V
devices. It sends 2 Gb/s per pin (1 Gb/s at half speed), single-ended and unterminated, over a 4 mm interposer trace.
The transmitter runs quarter-rate from four clock phases at 500 MHz, which an all-digital successive-approximation
(SAR) corrector sets for duty and quadrature skew with one shared 1-bit detector. The receiver samples with four
StrongARM comparators clocked by two forwarded strobes, each through a trainable delay. Circuits are hand-written
SPICE subcircuits for ngspice, the logic is synthesisable SystemVerilog, and a bit-by-bit Python model built from
block simulations closes the correction and training loops around the logic in cocotb.

```
 ck0_in  -- clkin_buf --+-- dcc_pair -- skew_dl -- s2d -- ck0, ck180 ---+
                        +-- div2 -- div2 -- clk250, clk125 (always on)  |
 ck90_in -- clkin_buf --+-- (2nd half) - skew_dl -- s2d -- ck90, ck270 -+ four phases
                        +-- div2 held in reset (load matching ck0's)
 edge_comb (select, div2 x2, xor) -- det_integ -- det_comp -- det_q --> logic (SAR)
 logic: 16 b @ clk125 -- gearbox -- 8 b @ clk250 -- retimer 8:4 -- mux4 -- driver -- dq pad
                          fixed patterns 1100, 0110 -- mux4 -- driver -- dqs0, dqs90 pads
 dq pad == channel, 3 coupled lines == rx pad -- sampler x4 (against vref) -- rx_deser 4:8 --> logic
 dqs pads == channel, one line each == strobe_rx -- strobe_dl -- s2d -- sampler clocks
```

## Results

The figures below come from the whole `.ci/run` (`signoff run signoff/kutqa.toml`) of a fresh clone of commit 362b9dc
(green, ending in SIGNOFF OPEN with every failing item in signoff/pending). The `lane` and `blocks` figures equal those
of the earlier runs of commits 788d784 and b089b72 apart from CPU; the `clock` figures changed with its time step. Every
transistor figure is from the schematic netlists with junction areas and estimated wire loads; no block is drawn or
extracted yet. The lane compares the bits received by the transistor samplers with those sent, over the stated count
of bits, which proves no error rate. Figures marked model come from the bit-by-bit model, which assumes 2 ps rms of
launch jitter, 2 ps rms of strobe jitter and 2 mV rms of sampler noise.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, of bits compared | 0 of 152 | 0 of 144 | 0 of 152 | 0, of at least 127 | `lane`, schematic |
| eye width at the receiver pad | 0.94 UI | 0.92 UI | 0.95 UI | at least 0.6 UI at ss | `lane`, schematic |
| eye height at the receiver pad | 1.79 V | 1.64 V | 1.87 V | at least 0.8 V at ss | `lane`, schematic |
| residual duty, worst of the four phases | 0.28 % | 0.47 % | 0.28 % | within 1.5 % | `lane`, schematic |
| residual quadrature skew, worst of the four spacings | 5.10 ps | 7.08 ps | 5.52 ps | within 10 ps (stretch 5 ps) | `lane`, schematic |
| energy per bit | 10.09 pJ | 10.04 pJ | 10.91 pJ | at most 20 pJ at tt (stretch 12 pJ) | `lane`, schematic |
| sampling margin, transistors | 209 ps | 188 ps | 222 ps | | `lane`, schematic |
| sampling margin, model on the same bits | 209 ps | 195 ps | 221 ps | | `lane`, model without jitter or noise |
| model margin against the transistors' | 0.2 % | 3.8 % | 0.4 % | at most 20 % | `lane`, model against schematic |
| worst strobe's distance from the middle of its bits | 9.1 ps | 27.5 ps | 0.9 ps | one strobe step | `lane`, schematic |
| CPU seconds a simulated bit | 2.27 | 1.69 | 2.76 | at most 2 | `lane`, 192 bits, with the whole run side by side; unmet, pending |

The four spacings are ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to ck0. The duty loops now end within half a
corrector step, so the duty residue that a complement spacing carries is half what it was (10.18 ps of skew at tt in
the last run before the change).

Clock correction and training at 2 Gb/s, found by the logic on the model built at each corner (`blocks` bench), from
the same CI run.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| codes dcc0, dcc90, skew0, skew90 | 23, 20, 20, 12 | 23, 20, 18, 13 | 25, 20, 22, 9 | | `blocks`, logic on the model |
| strobe codes dqs0, dqs90 | 13, 13 | 42, 41 | 13, 13 | | `blocks`, logic on the model |
| duty range, smaller side | 168 ps | 200 ps | 120 ps | at least 100 ps | `blocks`, schematic |
| skew range | 123 ps | 169 ps | 76 ps | at least 60 ps | `blocks`, schematic |
| corrector step, mean | 11.6 ps | 15.6 ps | 7.9 ps | | `blocks`, schematic |
| corrector's smallest step, share of its mean, either corrector and rate | 0.88 | 0.86 | 0.82 | at least 0.5 (duty_step_even) | `blocks`, schematic |
| skew line step, mean | 3.98 ps | 5.46 ps | 2.45 ps | | `blocks`, schematic |
| detector duty offset, 2 and 1 Gb/s | -1.5 and -1.3 ps | 0.5 and 0.7 ps | -1.0 and -0.6 ps | | `blocks`, schematic |
| detector skew offset, 2 and 1 Gb/s | 1.4 and 3.2 ps | 2.9 and 4.5 ps | -2.3 and -0.8 ps | | `blocks`, schematic |
| strobe rise less fall, worst over the codes | 11.4 ps | 15.4 ps | 7.7 ps | | `blocks`, schematic |
| correction time | 192 | 192 | 192 | at most 256 word clocks | `blocks`, model with the logic |
| wake from idle to the first error-free word | 7 | 6 | 6 | at most 32 word clocks | `blocks`, model with the logic |
| 35 % input duty ends in the flagged failure | yes | yes | yes | never in done | `blocks`, model with the logic |
| PRBS7 bit errors at 2 and 1 Gb/s, 32767 bits each | 0 and 0 | 0 and 0 | 0 and 0 | 0 | `blocks`, model (estimate) |
| model margin at 2 and 1 Gb/s | 198 and 452 ps | 179 and 440 ps | 209 and 300 ps | | `blocks`, model (estimate) |

Clock correction on the transistor detector (`clock` bench). Each case is one transient of both clock paths and the
detector, whose taps are the real phases at the points of use, with the specification's input clocks (ck0 80 ps and
ck90 40 ps short, ck90 30 ps late) at 2 and 1 Gb/s and, at each corner, the far case at 2 Gb/s (ck0 100 ps long, ck90
60 ps early). The bench drives the transient through ngspice's pipe mode, stopping it to set the logic's controls
between decisions. It reads three settings of the codes for the model's start codes, checks the dividers' phase after
a release in each start phase, and brackets each duty loop and both skew searches on the deck's own comparator, one
code at a time, with the sequence's settling after each select change and the logic's hold before each comparator
clock. A loop that reaches a rail with its decision outward fails the bench. The residual duty and skew are read at
the points of use at the applied codes, as the lane reads them.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| residual duty, worst of the four phases over every case | 0.24 % | 0.48 % | 0.65 % | within 1.5 % |
| residual skew, worst of the four spacings over every case | 8.3 ps | 12.0 ps | 11.7 ps | within 10 ps, unmet, pending |
| residual skew at 2 Gb/s, 1 Gb/s, far case | 8.3, 8.1, 4.5 ps | 12.0, 6.7, 9.4 ps | 11.7, 11.7, 10.6 ps | |
| residual duty at 2 Gb/s, 1 Gb/s, far case | 0.24, 0.12, 0.24 % | 0.48, 0.17, 0.48 % | 0.65, 0.28, 0.65 % | |
| detector's skew null at 2 and 1 Gb/s | 1.0, 2.7 ps | 2.7, 4.3 ps | -2.6, -1.3 ps | |
| codes dcc0, dcc90, line0, line90 at 2 Gb/s | 23, 20, 19, 12 | 23, 21, 18, 13 | 26, 21, 22, 9 | |
| transistor decisions at 2 Gb/s, 1 Gb/s, far case | 14, 14, 10 | 14, 14, 10 | 12, 12, 10 | |
| steps walked at 2 Gb/s, 1 Gb/s, far case | 3, 3, 0 | 3, 3, 0 | 1, 1, 2 | |
| CPU of the run | 2628 s | 2583 s | 2695 s | |

All columns are from the same CI run (schematic). The bench now runs its transient at a 10 ps maximum step: at 25 ps
the integration error moved decisions at one held code by up to 8 mV (doc/design_notes.rst, Decisions at a held code
drift at ff). The skew row is not met: the worst spacing is a complement spacing at every corner (ck180 to ck270 at
tt and ss, ck90 to ck180 at ff), which carries the duty residue of ck90 or ck0 and the s2d's complement crossing. In
the eight tt samples of the same CI run, each deciding on its own transistor detector, the worst duty residue is 0.13
to 0.38 % and the worst skew 4.5 to 14.8 ps (over 10 ps in samples 4 and 7, both at 1 Gb/s), with skew nulls from
-5.5 to 7.2 ps, each sample taking 1371 to 1827 CPU s. The `paths` bench (edge_comb from ideal quadrature clocks into
the parked integrator) puts the sigma of the skew null from the paths outside the side exchange at 2.11 ps over 30 tt
samples, against 0.9 ps (row detector_paths_offset, pending).

Planted faults. Each is a patch in tests/faults that signoff applies to a copy of the project, reruns the row
named, and counts as caught only where that row goes from pass to fail with a value (same CI run):

| fault | slip | row that must fail | state |
|---|---|---|---|
| strobe_tail_on_bias | strobe receiver's nmos tail biased from nb, as in the first cut | strobe_rise_fall (`strobe`, ss, -20 °C) | caught: 6.6 % against at most 2 |
| corrector_weights_exchanged | the corrector's eight- and sixteen-unit switches on each other's code bits | duty_step_even (`blocks`) | caught at tt, ss and ff: -15.0 to -15.3 against at least 0.5 |
| skew_resistors_half_length | the skew line's three step resistors at half their length | skew_range_hot (`ranges`, ff, 105 °C) | caught at 1.89 V: 55.6 ps against at least 60 |
| duty_rail_off_by_one | the ck0 duty loop's upper rail at code 30 | logic_bench | pending: the row fails without it too (round_trip_1g) |

`make sequence` runs the whole correction sequence in the logic's own timing beside the walk; at commit b3dd53a its
applied codes equal the walk's at tt and ss, and at ff differ by a code in dcc90, whose balance lies within half a
millivolt of a code, and in line0 after it (doc/sequence.rst, schematic, outside CI). `make crossings` runs each block group's bench at six crossings of the specification's ranges;
its results, and what failed at ss with -20 °C, are in doc/crossings.rst.

Mismatch samples. Each of the eight samples at tt (row model_prbs_mismatch) measures its blocks again, with the two
clock paths and the detector in one deck, both strobe paths in one deck and the four samplers in one deck, so that
each of them draws its own devices, then closes the logic on its model at 2 Gb/s and runs 32767 bits of PRBS7 on it.
In the same CI run:

| figure over the eight samples | least | most | source |
|---|---|---|---|
| model PRBS7 bit errors at 2 Gb/s | 0 | 0 | `blocks`, model (estimate) |
| model margin | 193 ps | 207 ps | `blocks`, model (estimate) |
| path difference of the two skew lines at the mid code | -22.8 ps | 27.4 ps | `blocks`, schematic |
| path difference of the two strobe paths at the mid code | -9.8 ps | 2.5 ps | `blocks`, schematic |
| strobe rise less fall, worst over the codes, either strobe | 5.8 ps | 28.1 ps | `blocks`, schematic |
| sampler offset, any of the four | -16.4 mV | 12.8 mV | `blocks`, schematic |
| sampler aperture for rising data, any of the four | 58.3 ps | 69.4 ps | `blocks`, schematic |
| sampler aperture for falling data, any of the four | 35.3 ps | 37.6 ps | `blocks`, schematic |
| detector duty offset | -5.0 ps | 2.4 ps | `blocks`, schematic |
| detector skew offset | -3.1 ps | 4.5 ps | `blocks`, schematic |

In sample 2 the logic trained both strobes at code 35, one unit interval after code 13, where the other samples and
the nominal tt sit within a code; both are whole eyes.

Energy per bit at 2 Gb/s and tt, from the supply currents of the transistor lane over the compared bits (`lane`
bench, schematic):

| supply | blocks | pJ/bit |
|---|---|---|
| clock | input buffers, correctors, skew lines and clock s2d | 2.59 |
| divider and detector | always-on dividers, the matching divider and the parked detector | 0.61 |
| transmit | retimer, data mux4 and data driver into the channel | 1.34 |
| strobe transmit | two strobe mux4 and drivers | 2.34 |
| receive | strobe receivers, strobe delays, strobe s2d, samplers and rx_deser | 3.21 |
| total | | 10.09 |
| logic, apart from the total | the logic's cells in the lane | 0.03 |

Rows that are not met or not built yet stand in signoff/pending with their reasons; CI prints the list.

The plots are doc/plots/channel_loss.png, the insertion loss of the channel model from the `channel` bench, and
doc/plots/eye_rx_tt.png, the receiver pad of the `lane` bench at tt run outside signoff (`make lane-run`, then
`make plots`) before the strobe delay line was widened, whose eye (0.93 UI, 1.80 V) is within 0.02 of the CI run's.

## Commands

Run the lane at the typical corner (every block in transistors, with the codes that the logic finds on the model
built at that corner):

    make lane

Run the tests (the unit tests, then `signoff run signoff/kutqa.toml` whole, which runs every bench at every corner):

    make test

`.ci/run` installs the Python packages that the project imports and runs `make test`, then prints signoff/pending.
`make lane-run` runs the lane bench outside signoff and keeps its waveforms in build/run, and `make plots` then
redraws doc/plots. `make clock` runs the clock bench at one corner under signoff. `make -j6 sequence` runs the whole
correction sequence on the transistor detector beside the clock bench's walk at tt, ss and ff and writes
doc/sequence_table.rst, and `make -j6 crossings` runs each block group's bench at six crossings of the specification's
ranges and writes doc/crossings_table.rst; neither runs in CI.

The whole `.ci/run` of commit 362b9dc in a fresh clone took 521.0 CPU minutes (31020 s of user and 237 s of
system time, measured with /usr/bin/time) and 1 hour 28 minutes of wall time on this machine (8 cores), against the
cap of 180 CPU minutes (cpu_whole_run in signoff/pending); on a CI machine of 2 cores it would not end within 120
minutes. A second whole run, of commit c567c47 (documents and pending text changed after 362b9dc), gave every figure
the same and took 597.9 CPU minutes (35632 s of user and 240 s of system time) and 1 hour 35 minutes on the same
machine, so the CPU count of one run varies by about 15 % with the machine's load. The `clock` bench takes most of it: a transistor decision is a frame of about 11 periods (the reset, a window
of four periods and the logic's hold of four) through every device of both clock paths and the detector, and a walk
takes 10 to 14 of them. Shares of the same run, from each bench's own count:

| part | runs | CPU minutes | plan's CPU table |
|---|---|---|---|
| `clock` at tt, ss and ff, three cases each | 3 | 131.8 | 50 for the clock bench |
| `clock` in the eight mismatch samples at tt, two cases each | 8 | 213.9 | |
| `blocks` at tt, ss and ff, with both rates | 3 | 21.7 | 55 for the 11 runs of `blocks` |
| `blocks` in the eight mismatch samples at tt, 2 Gb/s | 8 | 52.3 | |
| `lane` at tt, ss and ff | 3 | 45.4 | 27 |
| `logic` bench | 1 | 5.3 | 10 with `channel` and the drawn pair's checks |
| the four planted faults, `paths`, `ranges`, `strobe`, unit tests and `channel`, by difference | | 50.6 | 30 for four faults |

A characterisation deck that the `blocks` and `lane` benches at one corner would both simulate runs once: the
first bench to reach it keeps its log and output files in build/decks under a digest of its text, its included files,
its start-up file and the simulator, and the other waits for it and copies them.

## Tools

The project needs ngspice 45, Icarus Verilog 13, Yosys, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the
packages of requirements.txt, `stdbuf` (coreutils, with which the clock bench reads ngspice's pipe mode line by line),
and `signoff`, the installed sign-off command. Only the last line of
`signoff run signoff/kutqa.toml`, when it reads SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failing
item stands in signoff/pending with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| channel/ | the interposer channel model and its fit |
| rtl/ | the logic |
| kutqa/ | the model, the plants, the characterisation of the blocks, the lane deck and the measurements |
| benches/standin/ | behavioural stand-ins with which the lane was first closed |
| tests/ | unit tests, the cocotb benches of the logic, test inputs |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, datasheet and plots |
