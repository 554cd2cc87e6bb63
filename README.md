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
 ck90_in -- clkin_buf --|-- (2nd half) - skew_dl -- s2d -- ck90, ck270 -+ four phases
                        +-- div2 -- div2 -- clk250, clk125 (always on)   |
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

LANE_TABLE

Clock correction at 2 Gb/s, found by the logic on the model built at each corner (`blocks` bench):

CLOCK_TABLE

Energy per bit at 2 Gb/s and tt, from the supply currents of the transistor lane over the compared bits (`lane`
bench, schematic):

ENERGY_TABLE

Rows that are not met or not built yet stand in signoff/pending with their reasons; CI prints the list.

## Commands

Run the lane at the typical corner (every block in transistors, with the codes that the logic finds on the model
built at that corner):

    make lane

Run the tests (the unit tests, then `signoff run signoff/kutqa.toml` whole, which runs every bench at every corner):

    make test

`.ci/run` installs the Python packages that the project imports and runs `make test`, then prints
signoff/pending.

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
