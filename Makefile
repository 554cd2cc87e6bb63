PYTHON ?= python3
CORNER ?= tt

.PHONY: test unit signoff lane lane-run blocks clock clock-check sequence crossings channel logic plots clean

# unit tests, then every check of the configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest

signoff:
	signoff run signoff/kutqa.toml

# the lane at one corner, transistors, with the codes the logic finds on the model
lane:
	signoff sim signoff/kutqa.toml lane --corner $(CORNER)

# the same bench outside signoff, keeping its waveforms in build/run/CORNER for the plots
lane-run:
	KUTQA_CORNER=$(CORNER) $(PYTHON) -m kutqa.bench lane

blocks:
	signoff sim signoff/kutqa.toml blocks --corner $(CORNER)

clock:
	signoff sim signoff/kutqa.toml clock --corner $(CORNER)

# the whole correction sequence on the transistor detector beside the clock bench's walk, at every corner
# (about 15 CPU minutes a corner; run with make -j6)
SEQUENCE_CORNERS = tt ss ff
sequence: $(SEQUENCE_CORNERS:%=build/sequence/%.json)
	$(PYTHON) -m kutqa.clockbench record $^ > doc/sequence_table.rst

build/sequence/%.json:
	mkdir -p build/sequence
	KUTQA_CORNER=$* $(PYTHON) -m kutqa.clockbench sequence $@

# each cheaper way of simulating the clock bench against a run at a 5 ps step, at ss and ff, 2 Gb/s lever by lever
# and 1 Gb/s with every lever (about an hour of CPU a file; run with make -j4)
CHECKS = ss_2 ff_2 ss_1 ff_1
clock-check: $(CHECKS:%=build/clock_check/%.json)

build/clock_check/%_2.json:
	mkdir -p build/clock_check
	KUTQA_CORNER=$* $(PYTHON) -m kutqa.clockbench check $@ --rate 2

build/clock_check/%_1.json:
	mkdir -p build/clock_check
	KUTQA_CORNER=$* $(PYTHON) -m kutqa.clockbench check $@ --rate 1 --settings reference,all

# each block group's bench at the crossings of the specification's ranges (about 8 CPU minutes each; make -j6)
CROSSINGS = ss_cold ff_hot_low sf fs ss_passives_low ff_passives_high
crossings: $(CROSSINGS:%=build/crossings/%.json)
	$(PYTHON) -m kutqa.crossings record $^ > doc/crossings_table.rst

build/crossings/%.json:
	mkdir -p build/crossings
	$(PYTHON) -m kutqa.crossings $* $@

channel:
	signoff sim signoff/kutqa.toml channel

logic:
	signoff sim signoff/kutqa.toml logic

plots:
	$(PYTHON) -m kutqa.channel --plot
	$(PYTHON) -m kutqa.plots build/run/tt/lane --corner tt --output doc/plots/eye_rx_tt.png

clean:
	rm -rf build
