SHELL := /bin/bash
PYTHON ?= python3
VENV ?= .venv
JOBS ?= $(shell nproc)
BUILD := build
CORNER := tt_025C_1v80
VARIANT := plain
CELLS := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_1
KIT_LIB := sky130_fd_sc_hd__$(CORNER)
CELL_DIR := $(BUILD)/lib/$(VARIANT)/$(CORNER)
LIBRARY := $(BUILD)/lib/$(VARIANT)/$(CORNER).lib
SAMPLE := lib/$(KIT_LIB)_unfloat_$(VARIANT).lib

# off-grid disable probes: every one under make, the last intervals and three cell centres in CI
PROBES := full

# the package runs from this tree, so a patched copy of the project runs its own code
RUN := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m unfloat_audit --build $(BUILD) -j $(JOBS)

.PHONY: all venv calibrate synthetic characterise write merge report pending sign test ci sample clean

all: merge report pending sign

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib liberty-parser pytest
	touch $@

calibrate: venv
	$(RUN) calibrate --report reports/calibration.txt

synthetic: calibrate
	$(RUN) synthetic --corner $(CORNER) --report reports/synthetic.txt

characterise: synthetic
	$(RUN) characterise --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --probes $(PROBES)

write: characterise
	$(RUN) write --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS)

# one cell a file, merged under the corner's header
merge: write
	cat $(CELL_DIR)/header.part $(sort $(wildcard $(CELL_DIR)/*.cell)) > $(LIBRARY).partial
	printf '}\n' >> $(LIBRARY).partial
	mv $(LIBRARY).partial $(LIBRARY)

report: write
	$(RUN) report --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --output reports/disable_$(CORNER).md --cells-output reports/cells_$(CORNER).md

pending: write
	$(RUN) check-pending --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS)

# only a last line of SIGNOFF PASS is signed off; OPEN exits 0 with every failure listed as pending
sign: merge
	signoff run signoff/unfloat_sky130.toml -D variant=$(VARIANT)

sample: merge
	cp $(LIBRARY) $(SAMPLE)

test: venv
	PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m pytest -q tests

ci: PROBES := ci
ci: all
	$(RUN) characterise --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --probes $(PROBES) --expect-cached
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
