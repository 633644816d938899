# SURLY 2.4 GHz LNA

PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := bias band stability supply wakeup two_tone

.PHONY: all deps sim build sizing noise-params unit test signoff readme plots crossings clean

all: sim

# Python packages the scripts import; pip leaves installed ones alone
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy matplotlib pytest

# the LNA at typical, every bench
sim: deps
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# gm/ID tables, first-cut sizes and the noise parameters, from the kit's models
build: sizing noise-params

sizing: deps
	$(PYTHON) scripts/gmid_sweep.py
	$(PYTHON) scripts/size_devices.py

noise-params:
	$(PYTHON) scripts/noise_params.py --plot build/noise_params/noise_circles.png

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: deps build unit signoff

# refresh the README's results from the last signoff run, and the committed plots
readme:
	$(PYTHON) scripts/results_table.py

plots:
	$(PYTHON) scripts/noise_params.py
	$(PYTHON) scripts/plot_band.py

# outside CI: block benches at the crossings of the ranges and the wake-up and coil cases, into doc/crossings.md
crossings: deps
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
