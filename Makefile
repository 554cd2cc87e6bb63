PYTHON ?= python3
CORNER ?= tt

.PHONY: test unit signoff lane lane-signoff blocks clock clock-check sequence crossings channel logic plots clean

# unit tests, then every check of the configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest

signoff:
	signoff run signoff/kutqa.toml

# the lane at one corner, transistors, with the codes the logic finds on the model: each step's line as it ends,
# then the figures; its run folder build/run/CORNER keeps the waveforms for the plots
lane:
	KUTQA_CORNER=$(CORNER) $(PYTHON) -m kutqa.bench lane

# the same bench under signoff, which prints its output once the run ends
lane-signoff:
	signoff sim signoff/kutqa.toml lane --corner $(CORNER) --samples 0

blocks:
	signoff sim signoff/kutqa.toml blocks --corner $(CORNER) --samples 0

clock:
	signoff sim signoff/kutqa.toml clock --corner $(CORNER) --samples 0

# the whole correction sequence on the transistor detector beside the clock bench's walk, at every corner
# (about 15 CPU minutes a corner; run with make -j6)
SEQUENCE_CORNERS = tt ss ff
sequence: $(SEQUENCE_CORNERS:%=build/sequence/%.json)
	$(PYTHON) -m kutqa.clockbench record $^ > doc/sequence_table.rst

build/sequence/%.json:
	mkdir -p build/sequence
	KUTQA_CORNER=$* $(PYTHON) -m kutqa.clockbench sequence $@

# each cheaper way of simulating the clock bench against a held-code run at a 5 ps step, at ss and ff: at 2 Gb/s
# each lever alone and all together, at 1 Gb/s all together and all with a 15 ps step (the reference runs take
# about an hour; make -j16)
CHECK_CORNERS = ss ff
CHECK_SETTINGS = step bypass dividers clock all
CHECK_RUNS = $(foreach corner,$(CHECK_CORNERS),build/clock_check/$(corner)_2_reference.json \
             $(CHECK_SETTINGS:%=build/clock_check/$(corner)_2_%.json) build/clock_check/$(corner)_1_reference.json \
             build/clock_check/$(corner)_1_all.json build/clock_check/$(corner)_1_step15.json)
clock-check: $(CHECK_RUNS)
	for corner in $(CHECK_CORNERS); do \
	  $(PYTHON) -m kutqa.clockbench compare build/clock_check/$${corner}_2_reference.json \
	    $(CHECK_SETTINGS:%=build/clock_check/$${corner}_2_%.json); \
	  $(PYTHON) -m kutqa.clockbench compare build/clock_check/$${corner}_1_reference.json \
	    build/clock_check/$${corner}_1_all.json build/clock_check/$${corner}_1_step15.json; \
	done

build/clock_check/%.json:
	mkdir -p build/clock_check
	KUTQA_CORNER=$(word 1,$(subst _, ,$*)) $(PYTHON) -m kutqa.clockbench held $@ --rate $(word 2,$(subst _, ,$*)) \
	  --setting $(word 3,$(subst _, ,$*))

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
