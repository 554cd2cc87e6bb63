PYTHON ?= python3
CORNER ?= tt

.PHONY: test unit signoff lane lane-run blocks channel logic plots clean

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

channel:
	signoff sim signoff/kutqa.toml channel

logic:
	signoff sim signoff/kutqa.toml logic

plots:
	$(PYTHON) -m kutqa.channel --plot
	$(PYTHON) -m kutqa.plots build/run/tt/lane --corner tt --output doc/plots/eye_rx_tt.png

clean:
	rm -rf build
