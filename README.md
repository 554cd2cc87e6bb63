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
 ck180, ck270 -- gate load each (nfet and pfet, w 3 um, l 1 um), matching edge_comb's inputs on ck0, ck90
 edge_comb (select, div2 x2, xor) -- det_integ -- det_comp -- det_q --> logic (SAR)
 logic: 16 b @ clk125 -- gearbox -- 8 b @ clk250 -- retimer 8:4 -- mux4 -- driver -- dq pad
                          fixed patterns 1100, 0110 -- mux4 -- driver -- dqs0, dqs90 pads
 dq pad == channel, 3 coupled lines == rx pad -- sampler x4 (against vref) -- rx_deser 4:8 --> logic
 dqs pads == channel, one line each == strobe_rx -- strobe_dl -- s2d -- sampler clocks
```

ck180 and ck270 each carry a gate load (an nfet and a pfet, w 3 µm and l 1 µm, on the detector supply) that matches an
edge_comb input on ck0 and ck90, so that the four phases are loaded alike. Every skew figure includes these loads.

## Results

The figures below come from the whole `.ci/run` (`signoff run signoff/kutqa.toml`) of a fresh clone of commit
ace2236, which ended in SIGNOFF OPEN with every failing item in signoff/pending. Every transistor figure is from the
schematic netlists with junction areas and estimated wire loads; no block is drawn or extracted yet. The lane compares
the bits received by the transistor samplers with those sent, over the stated count of bits, which proves no error
rate. Figures marked model come from the bit-by-bit model, an estimate under 2 ps rms of launch jitter, 2 ps rms of
strobe jitter and 2 mV rms of sampler noise.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, of bits compared | 0 of 152 | 0 of 144 | 0 of 152 | 0, of at least 127 | `lane`, schematic |
| eye width at the receiver pad | 0.95 UI | 0.90 UI | 0.94 UI | at least 0.6 UI at ss | `lane`, schematic |
| eye height at the receiver pad | 1.78 V | 1.64 V | 1.86 V | at least 0.8 V at ss | `lane`, schematic |
| residual duty, worst of the four phases | 0.25 % | 0.42 % | 0.49 % | within 1.5 % | `lane`, schematic |
| residual quadrature skew, worst of the four spacings | 4.72 ps | 12.64 ps | 10.31 ps | within 10 ps (stretch 5 ps); unmet, pending | `lane`, schematic |
| energy per bit | 10.10 pJ | 9.15 pJ | 10.92 pJ | at most 20 pJ at tt (stretch 12 pJ) | `lane`, schematic |
| sampling margin: pad and clock timing with the characterised apertures | 208 ps | 176 ps | 219 ps | | `lane`, schematic |
| the same margin on the model, same bits | 215 ps | 177 ps | 219 ps | | `lane`, model without jitter or noise |
| model margin against the transistors' | 3.5 % | 0.7 % | 0.1 % | at most 20 % | `lane`, model against schematic |
| strobe centring, worst of half the difference of each strobe's worst leading and trailing margins | 13.7 ps | 17.7 ps | 5.0 ps | one strobe step | `lane`, schematic |
| CPU seconds a simulated bit | 3.06 | 2.22 | 3.89 | at most 2; unmet, pending | `lane`, 192 bits, with the whole run side by side |

The four spacings are ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to ck0. The worst is a complement spacing
at ss (ck180 to ck270) and ff (ck90 to ck180): the detector's offsets are now read at s2d taps, so the logic on the
model chooses the transistor detector's codes, and those leave the difference of the two duty residues in a
complement spacing (signoff/pending, skew_lane). The lane's sampling margin places each decision at the transistor
clock edge plus the characterised aperture, so it checks the pad and clock timing, not the apertures themselves.

Clock correction and training, found by the logic on the model built at each corner (`blocks` bench), from the same
CI run.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| codes dcc0, dcc90, skew0, skew90 | 23, 20, 20, 12 | 23, 21, 18, 13 | 26, 20, 22, 10 | | `blocks`, logic on the model |
| strobe codes dqs0, dqs90 at 2 Gb/s | 13, 14 | 7, 7 | 13, 13 | | `blocks`, logic on the model |
| strobe codes dqs0, dqs90 at 1 Gb/s | 25, 24 | 33, 33 | 54, 54 | | `blocks`, logic on the model |
| duty range, smaller side | 168 ps | 201 ps | 120 ps | at least 100 ps | `blocks`, schematic |
| skew range | 123 ps | 169 ps | 75 ps | at least 60 ps | `blocks`, schematic |
| corrector step, mean | 11.6 ps | 15.6 ps | 7.9 ps | | `ranges`, schematic |
| corrector's smallest step, share of its mean | 0.94 | 0.91 | 0.84 | at least 0.5 (duty_step_even) | `ranges`, schematic |
| skew line step, mean | 3.98 ps | 5.45 ps | 2.43 ps | | `ranges`, schematic |
| detector duty offset, 2 and 1 Gb/s | 2.5 and 2.7 ps | 4.4 and 4.5 ps | 3.8 and 3.7 ps | | `blocks`, schematic |
| detector skew offset, 2 and 1 Gb/s | 1.3 and 3.0 ps | 2.7 and 4.3 ps | -2.6 and -1.1 ps | | `blocks`, schematic |
| strobe rise less fall, worst over the codes | 11.4 ps | 15.4 ps | 7.7 ps | | `blocks`, schematic |
| strobe rise less fall, share of the path delay | 0.31 % | 0.53 % | 0.27 % | at most 2 % | `blocks`, schematic |
| correction time | 160 | 160 | 160 | at most 256 word clocks | `blocks`, model with the logic |
| wake from idle to the first error-free word | 7 | 6 | 6 | at most 32 word clocks | `blocks`, model with the logic |
| 35 % input duty ends in the flagged failure | yes | yes | yes | never in done | `blocks`, model with the logic |
| PRBS7 bit errors at 2 and 1 Gb/s, 32767 bits each | 0 and 0 | 0 and 0 | 0 and 0 | 0 | `blocks`, model (estimate) |
| model margin at 2 and 1 Gb/s | 198 and 451 ps | 169 and 444 ps | 209 and 463 ps | | `blocks`, model (estimate) |

A decision takes four word clocks (apply, reset, integrate, latch), so the correction takes 160 word clocks. At 2 Gb/s
the trainer takes the earliest window within one code of the widest, which puts both strobes at code 7 at ss. At
1 Gb/s it centres on the failing gap between two windows, half a unit interval in codes (from the 2 Gb/s window
pitch) from it, or on the 2 Gb/s eye centre and that pitch where no gap lies in range.

Clock correction on the transistor detector (`clock` bench). Each case is one transient of both clock paths and the
detector, whose taps are the real phases at the points of use, with the specification's input clocks (ck0 80 ps and
ck90 40 ps short, ck90 30 ps late) at 2 and 1 Gb/s, and at ff the far case at 2 Gb/s (ck0 100 ps long, ck90 60 ps
early). The bench drives the transient through ngspice's pipe mode, stopping it to set the logic's controls between
decisions. It reads three settings of the codes for the model's start codes, checks the dividers' phase after a
release, and brackets each duty loop and both skew searches on the deck's own comparator, one code at a time. A
decision is a frame of eight periods at 2 Gb/s and seven at 1 Gb/s: at least 2.8 ns of precharge, a window of four
periods, and the comparator clocked once the last pulse has run out, as the logic clocks it in the word clock after
the window. A loop that reaches a rail with its decision outward fails the bench. The residual duty and skew are read
at the points of use at the applied codes, as the lane reads them.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| residual duty, worst of the four phases over every case | 0.23 % | 0.48 % | 0.68 % | within 1.5 % |
| residual skew, worst of the four spacings over every case | 7.7 ps | 12.9 ps | 12.1 ps | within 10 ps; unmet, pending |
| residual skew at 2 Gb/s, 1 Gb/s, far case | 4.0, 7.7 ps | 12.0, 12.9 ps | 12.1, 11.7, 10.1 ps | |
| residual duty at 2 Gb/s, 1 Gb/s, far case | 0.23, 0.12 % | 0.48, 0.32 % | 0.68, 0.34, 0.64 % | |
| detector's skew null at 2 and 1 Gb/s | 0.9, 3.0 ps | 2.3, 4.4 ps | -2.8, -1.7 ps | |
| codes dcc0, dcc90, line0, line90 at 2 Gb/s | 23, 20, 20, 12 | 23, 21, 18, 13 | 26, 21, 22, 9 | |
| transistor decisions at 2 Gb/s, 1 Gb/s, far case | 12, 12 | 15, 13 | 15, 12, 10 | |
| steps walked from the start codes at 2 Gb/s, 1 Gb/s, far case | 0, 2 | 3, 3 | 5, 4, 4 | |
| simulated ns at 2 Gb/s, 1 Gb/s, far case | 231, 415 | 279, 448 | 278, 415, 198 | |
| CPU s a simulated ns at 2 Gb/s, 1 Gb/s, far case | 2.16, 2.05 | 2.09, 1.95 | 2.35, 2.13, 2.48 | |
| CPU of the run | 1352 s | 1458 s | 2034 s | |

All columns are from the same CI run (schematic). The skew row is not met: the worst spacing is a complement spacing,
which carries the difference of the two duty residues, up to a corrector step, because the skew null is taken on rising
edges only (signoff/pending, skew_clock). At ss, -20 °C and 1.71 V the row fails as well: the detector's skew offset
there, 16.95 ps (`make crossings`, schematic), alone exceeds it (doc/crossings.rst). Each cheaper way of simulating a
decision was checked against a run at a 5 ps step at a held code (`make clock-check`, doc/design_notes.rst, Clock bench
cost a whole CI run its limit): every setting taken holds each decision's integrator difference within 1 mV, and the
10 ps step itself moves single phase edges by up to 1.33 ps at ff against the 0.2 ps asked (clock_edges_step, pending).

Mismatch samples. Each of the eight samples at tt measures its blocks again (`blocks`), with the two clock paths and
the detector in one deck, both strobe paths in one deck and the four samplers in one deck, so that each draws its own
devices, then closes the logic on its model at 2 Gb/s and runs 32767 bits of PRBS7 on it. Each sample also runs the
`clock` bench at both rates on its own transistor detector. In the same CI run:

| figure over the eight samples | least | most | source |
|---|---|---|---|
| model PRBS7 bit errors at 2 Gb/s | 0 | 0 | `blocks`, model (estimate) |
| model margin | 193 ps | 207 ps | `blocks`, model (estimate) |
| path difference of the two skew lines at the mid code | -21.6 ps | 22.9 ps | `blocks`, schematic |
| path difference of the two strobe paths at the mid code | -9.8 ps | 2.5 ps | `blocks`, schematic |
| strobe rise less fall, worst over the codes, either strobe | 5.8 ps | 28.1 ps | `blocks`, schematic |
| sampler offset, any of the four | -16.4 mV | 12.8 mV | `blocks`, schematic |
| sampler aperture for rising data, any of the four | 58.3 ps | 69.4 ps | `blocks`, schematic |
| sampler aperture for falling data, any of the four | 35.3 ps | 37.6 ps | `blocks`, schematic |
| detector duty offset | 0.1 ps | 10.0 ps | `blocks`, schematic |
| detector skew offset | -0.9 ps | 5.5 ps | `blocks`, schematic |
| residual duty on the transistor detector, worst of both rates | 0.11 % | 0.39 % | `clock`, schematic |
| residual skew on the transistor detector, worst of both rates | 3.7 ps | 11.0 ps | `clock`, schematic; over 10 ps in samples 2 and 4, pending |
| detector's skew null at 2 Gb/s | -1.3 ps | 3.2 ps | `clock`, schematic |
| simulated ns at 2 and 1 Gb/s | 167 and 331 | 215 and 387 | `clock`, schematic |
| CPU of a sample's `clock` run | 1001 s | 1256 s | `clock`, schematic |

The `paths` bench (edge_comb driven by the clock bench's sources through 75 ohm and 120 fF into the parked integrator)
puts the sigma of the skew null from the paths outside the side exchange at 2.13 ps over 30 tt samples, against 0.9 ps
(row detector_paths_offset, pending).

Planted faults. Each is a patch in tests/faults that signoff applies to a copy of the project, reruns the row named on
its shortest bench, and counts as caught only where that row goes from pass to fail with a value (same CI run):

| fault | slip | row that must fail | state |
|---|---|---|---|
| strobe_tail_on_bias | strobe receiver's nmos tail biased from nb, as in the first cut | strobe_rise_fall (`strobe`, ss, -20 °C) | caught: 6.6 % against at most 2 |
| corrector_weights_exchanged | the corrector's eight- and sixteen-unit switches on each other's code bits | duty_step_even (`ranges`) | caught at tt, ss and ff: -15.0 to -15.2 against at least 0.5 |
| skew_resistors_half_length | the skew line's three step resistors at half their length | skew_range_hot (`ranges`, ff, 105 °C) | caught at 1.89 V: 55.6 ps against at least 60 |
| duty_rail_off_by_one | the ck0 duty loop's upper rail at code 30 | logic_bench (`logic`) | caught: 3 cases fail against none |
| corrector_resistor_long | the corrector's coded-node resistor drawn 6.1 um long, twice the fixed node's | low_duty_flagged_typical (`blocks`, tt) | caught: 0 against at least 1 |

The last reaches a row of the model through the characterisation: the corrector's steps grow, the model's correction
no longer flags the 35 % input duty, and the row fails at tt.

`make sequence` runs the whole correction sequence in the logic's own timing beside the walk. At tt its applied codes
equal the walk's but for line0, a code apart, where both decide search code 25 within half a millivolt of balance
(doc/sequence.rst, schematic, outside CI, commit ddc1620). `make crossings` runs each block group's bench at six
crossings of the specification's ranges; its results, and what failed at ss with -20 °C, are in doc/crossings.rst.

Energy per bit at 2 Gb/s and tt, from the supply currents of the transistor lane over the compared bits (`lane`
bench, schematic, same CI run):

| supply | blocks | pJ/bit |
|---|---|---|
| clock | input buffers, correctors, skew lines and clock s2d | 2.59 |
| divider and detector | always-on dividers, the matching divider and the parked detector | 0.61 |
| transmit | retimer, data mux4 and data driver into the channel | 1.34 |
| strobe transmit | two strobe mux4 and drivers | 2.34 |
| receive | strobe receivers, strobe delays, strobe s2d, samplers and rx_deser | 3.22 |
| total | | 10.10 |
| logic, apart from the total | the logic's cells in the lane | 0.03 |

Rows that are not met or not built yet stand in signoff/pending with their reasons; CI prints the list.

The plots are doc/plots/channel_loss.png, the insertion loss of the channel model from the `channel` bench, and
doc/plots/eye_rx_tt.png, the receiver pad of the `lane` bench at tt run outside signoff (then `make plots`) before the strobe delay line was widened, whose eye (0.93 UI, 1.80 V) is within 0.02 of the CI run's.

## Commands

Run the lane at the typical corner (every block in transistors, with the codes that the logic finds on the model
built at that corner). It prints a line as each step ends, and its independent characterisation decks run side by
side, one thread each, as many as the cores:

    make lane

Run the tests (the unit tests, then `signoff run signoff/kutqa.toml` whole, which runs every bench at every corner):

    make test

In a fresh clone of commit ace2236 on this machine with nothing else running, `make lane` took 10 minutes 34 s of
wall time for 14.5 CPU minutes (/usr/bin/time): its characterisation decks side by side, then the lane transient
(535 CPU s, one thread), with the same figures as the CI run. `make test` is the whole CI run of the CPU section.

`.ci/run` installs the Python packages that the project imports and runs `make test`, then prints signoff/pending.
`make lane` keeps its waveforms in build/run, and `make plots` then redraws doc/plots. `make lane-signoff`, `make
blocks` and `make clock` run one bench at one corner under signoff. `make clock-check` runs the clock bench's
held-code check against a 5 ps run. `make -j3 sequence` runs the whole correction sequence on the transistor detector
beside the clock bench's walk at tt, ss and ff and writes doc/sequence_table.rst, and `make -j6 crossings` runs each
block group's bench at six crossings of the specification's ranges and writes doc/crossings_table.rst; none of these
runs in CI.

## CPU

The whole `.ci/run` of commit ace2236 in a fresh clone took 410.9 CPU minutes (24419 s of user and 235 s of system
time, measured with /usr/bin/time) and 61 minutes of wall time on this machine (8 cores, nothing else running),
against the plan's 183 CPU minutes and 35 minutes on 8 cores. On a CI machine of 2 cores it would take about three and
a half hours and not end within CI's 120 minutes. The item stands in signoff/pending (cpu_whole_run) with the attempts
made. A second whole run, of commit 3a97b2a (documents changed after ace2236), gave every figure the same in 411.0
CPU minutes and 61 minutes. Shares of the run of ace2236, from each bench's own count of its simulators' CPU:

| part | runs | CPU minutes | plan's CPU table |
|---|---|---|---|
| `clock` at tt, ss and ff (2 and 1 Gb/s, the far case at ff) | 3 | 80.7 | 30 |
| `clock` in the eight mismatch samples (2 and 1 Gb/s) | 8 | 150.8 | 64 |
| `blocks` at tt, ss and ff (both rates) | 3 | 39.4 | 15 |
| `blocks` in the eight mismatch samples (2 Gb/s) | 8 | 45.6 | 24 |
| `lane` at tt, ss and ff (its own characterisation, then 192 bits) | 3 | 47.7 | 30 |
| `logic` bench | 1 | 6.7 | 10 with `ranges`, `paths`, `strobe`, `channel` and unit tests |
| `ranges`, `paths` (30 samples), `strobe`, `channel`, unit tests and the five planted faults, by difference | | 40.0 | the 10 above, and 10 for four faults |
| total | | 410.9 | 183 |

A clock case at a corner simulates 231 to 279 ns at 2 Gb/s, 415 to 448 ns at 1 Gb/s and 198 ns in the far case, and
a sample's cases 167 to 215 and 331 to 387 ns, at 1.95 to 2.48 CPU s a simulated ns (the clock table above gives each
case). The plan's lines rest on about 370 ns a sample at about 1.3 CPU s a ns. The clock bench came down from 346 CPU
minutes (commit 362b9dc) with frames of eight periods whose comparator is clocked once the last pulse has run out, the
far case at ff only, the word-clock divider cut to its clock stages and device bypass, each checked against a 5 ps
run (doc/design_notes.rst, Clock bench cost a whole CI run its limit). The characterisation no longer shares decks
between benches, so `blocks` and `lane` each simulate what they report, in decks split so that they run side by side
outside signoff. Under signoff, which runs a bench a core, each bench runs its decks one at a time, because side by
side they only shared the cores and cost more CPU each.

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
