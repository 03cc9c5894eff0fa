PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all cells views check test pytest signoff clean

all: cells

cells:
	$(PYTHON) -m elect build

# refresh the committed views from the build
views: cells
	cp build/spice/*.spice cells/
	cp build/lef/*.lef lef/

pytest:
	$(PYTHON) -m pytest -q

# guard rings, n-well separation, substrate ties and wide metal on every built cell
check: cells
	$(PYTHON) -m elect check build/gds/*.gds

signoff: cells
	$(SIGNOFF) run signoff/ota3.toml

test: cells
	$(PYTHON) -m pytest -q
	$(PYTHON) -m elect check build/gds/*.gds
	$(SIGNOFF) run signoff/ota3.toml

clean:
	rm -rf build
