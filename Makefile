PYTHON ?= python3
CORNER ?= tt

.PHONY: test unit signoff lane blocks channel logic plots clean

# unit tests, then every check of the configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest

signoff:
	signoff run signoff/kutqa.toml

# the lane at one corner, transistors, with the codes the logic finds on the model
lane:
	signoff sim signoff/kutqa.toml lane --corner $(CORNER)

blocks:
	signoff sim signoff/kutqa.toml blocks --corner $(CORNER)

channel:
	signoff sim signoff/kutqa.toml channel

logic:
	signoff sim signoff/kutqa.toml logic

plots:
	$(PYTHON) -m kutqa.channel --plot

clean:
	rm -rf build
