# SURLY 2.4 GHz LNA

# Python packages the scripts import, in a venv of the project's own
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy matplotlib pytest scikit-rf

# signoff's post commands run python3 from PATH, so the venv's bin goes first for every tool started here
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Magic crashes (segmentation fault) when HOME is unset, so every tool started here gets one
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

# a Python with the klayout module, for the layout picture
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/lna.toml
CORE_CONFIG := signoff/lna_core.toml
LOAD_CONFIG := signoff/lna_load.toml
MACRO_CONFIG := signoff/lna_macro.toml
FRONTEND_CONFIG := signoff/frontend.toml
BENCHES := bias band stability supply wakeup two_tone model sparams gain_step compression mode_change lp_change
SIM_RUNS := $(addprefix sim-,$(BENCHES))
# the core as the last signoff run of signoff/lna_core.toml extracted it, the same at every corner
EXTRACTED_CORE := build/signoff/lna_core/spec/band/tt/cells.spice
NOISE_CORNERS := tt ss_hot
# the cell that the antenna check reads from build/gds, and the one the planted case checks in its copy
ANTENNA_CELL ?= lna_macro
ANTENNA_CASE_CELL ?= lna_macro
ANTENNA_CASE := build/antenna_case

.PHONY: all deps sim bench $(SIM_RUNS) build sizing noise-params noise-corners unit test signoff layout pex layout-picture antenna antenna-case model duty readme plots crossings touchstone iip3 clean

all: sim

# the venv and its packages, installed again when the Makefile changes
deps: $(VENV)/packages

$(VENV)/packages: Makefile | $(PYTHON)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	@echo $(PACKAGES) >$@

# Debian's python3 makes a venv only with python3-venv installed, and leaves a broken one behind without it
$(PYTHON):
	@echo "python3 -m venv $(VENV)"
	@python3 -m venv $(VENV) || { rm -rf $(VENV); \
		echo "deps: python3 -m venv failed, install python3-venv (apt-get install python3-venv) and run make deps again"; exit 1; }

# the LNA at typical, every bench side by side on the extracted macro, each in its own folder
sim: deps pex model
	@$(MAKE) --no-print-directory -j $(words $(BENCHES)) -O $(SIM_RUNS)

$(SIM_RUNS): sim-%: deps
	@signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/sim/$*

# one bench at one corner, with the extraction and the model built first:
# make bench BENCH=conversion BENCH_CONFIG=signoff/frontend.toml CORNER=ss_hot
BENCH ?= band
BENCH_CONFIG ?= $(CONFIG)
CORNER ?= tt
bench: deps pex model
	signoff sim $(BENCH_CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/bench/$(BENCH)

# gm/ID tables, first-cut sizes and the noise parameters, from the kit's models
build: sizing noise-params

sizing: deps
	$(PYTHON) scripts/gmid_sweep.py
	$(PYTHON) scripts/size_devices.py
	$(PYTHON) scripts/size_mixer.py

noise-params: deps
	$(PYTHON) scripts/noise_params.py --plot build/noise_params/noise_circles.png

# outside CI, after a signoff run: the noise parameters on the extracted core at tt and the worst noise corner
noise-corners: deps
	@test -f $(EXTRACTED_CORE) || { echo "noise-corners: $(EXTRACTED_CORE) is missing, run make signoff first"; exit 1; }
	@for corner in $(NOISE_CORNERS); do \
		echo "== $$corner"; \
		$(PYTHON) scripts/noise_params.py --corner $$corner --core-netlist $(EXTRACTED_CORE) \
			--out build/noise_params/$$corner --plot doc/noise_circles_$$corner.png || exit 1; \
	done

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps pex model
	signoff run $(CORE_CONFIG)
	signoff run $(LOAD_CONFIG)
	signoff run $(MACRO_CONFIG)
	signoff run $(CONFIG)
	signoff run $(FRONTEND_CONFIG)

# the drawn core, tuned load and the macro that places them, from the kit's device generators in Magic; Magic exits 0 even when a script stops early
layout:
	mkdir -p build/gds
	@for cell in lna_core lna_load lna_macro; do \
		echo "magic layout/$$cell.tcl"; \
		rm -f build/gds/$$cell.gds; \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl \
			</dev/null >build/gds/$$cell.log 2>&1 || { echo "layout: Magic failed on $$cell, see build/gds/$$cell.log"; exit 1; }; \
		test -s build/gds/$$cell.gds || { grep -i error build/gds/$$cell.log; echo "layout: no GDS for $$cell, see build/gds/$$cell.log"; exit 1; }; \
	done

# The macro as signoff extracts it, with each transistor's repeated fingers written once with m (the same
# circuit): the netlist that signoff/lna.toml's benches simulate.
pex: layout
	signoff extract $(MACRO_CONFIG) lna_macro
	python3 scripts/parallel_mos.py build/extracted/lna_macro.spice build/pex/lna_macro.spice

# Magic's antenna check of a drawn cell, reported in build/antenna. The script exits 1 on a violation and 2 when the check could not run.
antenna: deps layout
	$(PYTHON) scripts/antenna_check.py build/gds/$(ANTENNA_CELL).gds $(ANTENNA_CELL)

# the planted long line on lp, drawn in a copy, which the check must report. A check that could not run fails here too.
antenna-case: deps
	rm -rf $(ANTENNA_CASE)
	mkdir -p $(ANTENNA_CASE)
	cp -r Makefile layout $(ANTENNA_CASE)/
	patch -s -p1 -d $(ANTENNA_CASE) <tests/faults/antenna_long_line.patch
	$(MAKE) --no-print-directory -C $(ANTENNA_CASE) layout
	@$(PYTHON) scripts/antenna_check.py --out $(ANTENNA_CASE)/build/antenna \
		$(ANTENNA_CASE)/build/gds/$(ANTENNA_CASE_CELL).gds $(ANTENNA_CASE_CELL); status=$$?; \
	case $$status in \
		1) echo "antenna-case: the planted line is reported";; \
		0) echo "antenna-case: the check missed the planted line"; exit 1;; \
		*) echo "antenna-case: the check could not run"; exit 1;; \
	esac

# the behavioural model, loaded by every signoff simulation through [spice] osdi
model: build/models/lna.osdi

build/models/lna.osdi: models/lna.va
	mkdir -p build/models
	openvaf models/lna.va -o $@

layout-picture: layout
	$(KLAYOUT_PYTHON) scripts/layout_picture.py lna_core
	$(KLAYOUT_PYTHON) scripts/layout_picture.py lna_load
	$(KLAYOUT_PYTHON) scripts/layout_picture.py --pins lna_macro

test: deps build unit antenna antenna-case signoff

# refresh the README's results, the fitted model cards and the plots from the last signoff run
readme: deps
	$(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/model_cards.py
	$(PYTHON) scripts/plot_band.py
	$(PYTHON) scripts/plot_compression.py
	$(PYTHON) scripts/plot_power_nf.py

# outside CI: the model over 100 slots of the link's rhythm, recorded in the datasheet
duty: deps model
	$(PYTHON) scripts/duty_cycle.py

plots: deps
	$(PYTHON) scripts/noise_params.py
	$(PYTHON) scripts/plot_band.py
	$(PYTHON) scripts/plot_compression.py
	$(PYTHON) scripts/plot_power_nf.py

# outside CI: block benches at the crossings of the ranges and the wake-up and coil cases, into doc/crossings.md
crossings: deps pex model
	$(PYTHON) scripts/crossings.py

# S-parameters of the macro on its extraction, a .s2p a corner in build/touchstone/, and doc/s11_smith.png from tt
touchstone: deps pex model
	$(PYTHON) scripts/touchstone.py

# the two-tone bench at tt on the extracted macro, recorded in the datasheet's Linearity section
iip3: deps pex model
	rm -rf build/iip3
	signoff sim $(CONFIG) two_tone --corner tt --samples 0 --out build/iip3
	$(PYTHON) scripts/record_iip3.py build/iip3 --date $$(date -u +%F)

clean:
	rm -rf build
