PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all cells views test pytest signoff clean

all: cells

cells:
	$(PYTHON) -m elect build

# refresh the committed views from the build
views: cells
	cp build/spice/*.spice cells/
	cp build/lef/*.lef lef/

pytest:
	$(PYTHON) -m pytest -q

signoff: cells
	$(SIGNOFF) run signoff/ota3.toml

test: cells
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run signoff/ota3.toml

clean:
	rm -rf build
