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

The figures below come from one `signoff run signoff/kutqa.toml` of the commit that holds this table (the CI run),
unless a row names another run. Every transistor figure is from the schematic netlists with junction areas and
estimated wire loads; no block is drawn or extracted yet. The lane compares the bits received by the transistor
samplers with those sent, over the stated count of bits, which proves no error rate. Figures marked model come from
the bit-by-bit model, which assumes 2 ps rms of launch jitter, 2 ps rms of strobe jitter and 2 mV rms of sampler
noise.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, of bits compared | 0 of 152 | 0 of 152 | 0 of 144 | 0, of at least 127 | `lane`, schematic |
| eye width at the receiver pad | 0.93 UI | 0.93 UI | 0.95 UI | at least 0.6 UI at ss | `lane`, schematic |
| eye height at the receiver pad | 1.80 V | 1.65 V | 1.63 V | at least 0.8 V at ss | `lane`, schematic |
| residual duty, worst of the four phases | 0.44 % | 0.39 % | 0.38 % | within 1.5 % | `lane`, schematic |
| residual quadrature skew, worst pair | 4.0 ps | 2.9 ps | 3.3 ps | within 10 ps (stretch 5 ps) | `lane`, schematic |
| energy per bit | 8.47 pJ | 7.87 pJ | 9.02 pJ | at most 20 pJ at tt (stretch 12 pJ) | `lane`, schematic |
| sampling margin, transistors | 170 ps | 155 ps | 168 ps | | `lane`, schematic |
| sampling margin, model on the same bits | 190 ps | 167 ps | 188 ps | | `lane`, model without jitter or noise |
| model margin against the transistors' | 11.7 % | 7.3 % | 11.6 % | at most 20 % | `lane`, model against schematic |

Clock correction at 2 Gb/s, found by the logic on the model built at each corner (`blocks` bench):

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| codes dcc0, dcc90, skew0, skew90 | 23, 19, 20, 12 | 23, 20, 18, 13 | 25, 19, 22, 9 | | `blocks`, logic on the model |
| strobe codes dqs0, dqs90 | 43, 43 | 50, 45 | 23, 23 | | `blocks`, logic on the model |
| duty range, smaller side | 164 ps | 197 ps | 114 ps | at least 100 ps | `blocks`, schematic |
| skew range | 122 ps | 176 ps | 74 ps | at least 60 ps | `blocks`, schematic |
| corrector step, mean | 11.4 ps | 16.0 ps | 7.6 ps | | `blocks`, schematic |
| skew line step, mean | 3.9 ps | 5.7 ps | 2.4 ps | | `blocks`, schematic |
| detector duty offset, 2 Gb/s | -1.5 ps | 0.3 ps | -1.3 ps | | `blocks`, schematic |
| detector skew offset, 2 Gb/s and 1 Gb/s | 0.5 and 4.0 ps | 2.4 and 1.8 ps | -3.2 and 0.3 ps | | `blocks`, schematic |
| correction time | 160 | 160 | 160 | at most 256 word clocks | `blocks`, model with the logic |
| wake from idle to the first error-free word | 6 | 6 | 6 | at most 32 word clocks | `blocks`, model with the logic |
| 35 % input duty ends in the flagged failure | yes | yes | yes | never in done | `blocks`, model with the logic |
| PRBS7 bit errors at 2 and 1 Gb/s, 32767 bits each | 0 and 0 | 0 and 0 | 0 and 0 | 0 | `blocks`, model (estimate) |

The residual duty and skew at 1 Gb/s and under mismatch are measured by the `clock` bench, which is not built yet.
In the eight mismatch samples at tt of the same run (row model_prbs_mismatch), each with its own blocks measured
again, the model's long PRBS at 2 Gb/s had no error in any sample. The sampler offsets of those draws lay between
-4.5 and 18.5 mV, the detector's skew offsets between -6.6 and 1.7 ps at 2 Gb/s, and the model's margin between 53
and 176 ps.

Energy per bit at 2 Gb/s and tt, from the supply currents of the transistor lane over the compared bits (`lane`
bench, schematic):

| supply | blocks | pJ/bit |
|---|---|---|
| clock | input buffers, correctors, skew lines and clock s2d | 2.37 |
| divider and detector | always-on dividers, the matching divider and the parked detector | 0.58 |
| transmit | retimer, data mux4 and data driver into the channel | 1.36 |
| strobe transmit | two strobe mux4 and drivers | 2.34 |
| receive | strobe receivers, strobe delays, strobe s2d, samplers and rx_deser | 1.82 |
| total | | 8.47 |

Rows that are not met or not built yet stand in signoff/pending with their reasons; CI prints the list.

The plots are doc/plots/channel_loss.png, the insertion loss of the channel model from the `channel` bench, and
doc/plots/eye_rx_tt.png, the receiver pad of the `lane` bench at tt run outside signoff (`make lane-run`, then
`make plots`), whose eye matches the CI run's at 0.93 UI and 1.80 V.

## Commands

Run the lane at the typical corner (every block in transistors, with the codes that the logic finds on the model
built at that corner):

    make lane

Run the tests (the unit tests, then `signoff run signoff/kutqa.toml` whole, which runs every bench at every corner):

    make test

`.ci/run` installs the Python packages that the project imports and runs `make test`, then prints signoff/pending. A
whole `.ci/run` took 47 to 51 minutes on 8 cores (3016 s, 3068 s and 2828 s in three runs), most of it in the
`blocks` bench at three corners and eight mismatch samples and the `lane` bench at three corners; the transistor lane
alone takes 10 to 25 CPU minutes a corner. `make lane-run` runs the lane bench outside signoff and keeps its
waveforms in build/run, and `make plots` then redraws doc/plots.

## Tools

The project needs ngspice 45, Icarus Verilog 13, Yosys, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the
packages of requirements.txt, and `signoff`, the installed sign-off command. Only the last line of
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
