SHELL := /bin/bash
PYTHON ?= python3
VENV ?= .venv
JOBS ?= $(shell nproc)
BUILD := build
CORNER := tt_025C_1v80
VARIANT := plain
KIT_LIB := sky130_fd_sc_hd__$(CORNER)

# all six cells under make, the fixed two-cell sample under make ci
ALL_CELLS := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__ebufn_8 \
	sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__einvp_8 sky130_fd_sc_hd__einvn_4
SAMPLE_CELLS := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_1
SET := all

# set by expansion, so that a target's own SET (ci, sample) picks its cells, folders and signoff configuration
sample_set = $(filter sample,$(or $(filter all sample,$(SET)),$(error SET is all or sample, not $(SET))))
CELLS = $(if $(sample_set),$(SAMPLE_CELLS),$(ALL_CELLS))
CELL_DIR = $(BUILD)/lib/$(VARIANT)/$(if $(sample_set),sample/)$(CORNER)
LIBRARY = $(CELL_DIR).lib
REPORTS = $(if $(sample_set),$(BUILD)/reports/sample,reports)
SIGNOFF = signoff/unfloat_sky130$(if $(sample_set),,_cells).toml
SIGNOFF_OUT = $(BUILD)/signoff/unfloat_sky130$(if $(sample_set),,_cells)-$(VARIANT)
PICTURES = $(BUILD)/audit/$(if $(sample_set),sample,all)
SAMPLE := lib/$(KIT_LIB)_unfloat_$(VARIANT).lib
BENCH_CELLS := sky130_fd_sc_hd__ebufn_1

# off-grid disable probes: every one under make, the last intervals and three cell centres in CI
PROBES := full

# the package runs from this tree, so a patched copy of the project runs its own code
RUN := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m unfloat_audit --build $(BUILD) -j $(JOBS)

.PHONY: all venv calibrate synthetic capacitance characterise write merge library report pending sign audit bench test ci sample clean

all: merge report pending sign audit

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib liberty-parser pytest
	touch $@

calibrate: venv
	$(RUN) calibrate --report reports/calibration.txt

synthetic: calibrate
	$(RUN) synthetic --corner $(CORNER) --report reports/synthetic.txt

capacitance: venv
	$(RUN) capacitance --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --report $(REPORTS)/capacitance_$(CORNER).md

characterise: synthetic capacitance
	$(RUN) characterise --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --probes $(PROBES)

write: characterise
	$(RUN) write --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --folder $(CELL_DIR)

# one cell a file, merged under the corner's header; the cell files are listed when the line runs, after write
define merge_cells
	cat $(CELL_DIR)/header.part $$(LC_ALL=C ls $(CELL_DIR)/*.cell) > $(LIBRARY).partial
	printf '}\n' >> $(LIBRARY).partial
	mv $(LIBRARY).partial $(LIBRARY)
endef

merge: write
	$(merge_cells)

# write and merge again from the saved results, for a change that touches only the writer
library: venv
	$(RUN) write --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --folder $(CELL_DIR)
	$(merge_cells)

report: write
	mkdir -p $(REPORTS)
	$(RUN) report --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --output $(REPORTS)/disable_$(CORNER).md --cells-output $(REPORTS)/cells_$(CORNER).md \
		--run "make SET=$(SET) PROBES=$(PROBES) JOBS=$(JOBS)"

pending: write
	$(RUN) check-pending --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --folder $(CELL_DIR)

# only a last line of SIGNOFF PASS is signed off; OPEN exits 0 with every failure listed as pending
sign: merge
	signoff run $(SIGNOFF) -D variant=$(VARIANT)

# every installed corner file against the transistors, with histograms from signoff's reference entries
audit: sign
	$(RUN) audit --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) \
		--reference $(SIGNOFF_OUT)/models/reference.$(CORNER).csv --signoff-report $(SIGNOFF_OUT)/report.json \
		--pictures $(PICTURES) --output $(REPORTS) --run "make SET=$(SET) PROBES=$(PROBES) JOBS=$(JOBS)"

# characterisation cost of one cell from an empty cache, at -j 1 and at -j the number of cores
bench: venv
	$(RUN) bench --corner $(CORNER) --variant $(VARIANT) --cells $(BENCH_CELLS) --probes $(PROBES) --jobs-list 1 $(JOBS) --report $(REPORTS)/bench_$(CORNER).md

sample: SET := sample
sample: merge
	cp $(LIBRARY) $(SAMPLE)

test: venv
	PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m pytest -q tests

ci: SET := sample
ci: PROBES := ci
ci: all
	$(RUN) characterise --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --probes $(PROBES) --expect-cached
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
