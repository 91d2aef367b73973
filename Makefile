SHELL := /bin/bash
PYTHON ?= python3
VENV ?= .venv
JOBS ?= $(shell nproc)
BUILD := build
CORNER := tt_025C_1v80

# make and make ci run every variant, each in a make of its own; a single step takes VARIANT
VARIANTS := plain extracted
VARIANT := plain

# variants whose CI sample holds a corner to sign; the extracted tt_025C_1v80 corner misses signoff's 10 % median,
# so it is left out and listed in signoff/pending, and signoff stops a run that has no corner left
SIGNED_VARIANTS := plain

# variants whose six-cell library is signed; none, because signoff's enable fall run of einvp_8 between points at
# tt_025C_1v80 starts from Z pulled to the rail for 1.5 ns after a recent disable, where the project's bench starts
# from Z held at the rail, and the two disagree by more than the bound, so the library stays out and is listed
SIGNED_CELL_VARIANTS :=
signed_variants = $(if $(sample_set),$(SIGNED_VARIANTS),$(SIGNED_CELL_VARIANTS))
KIT_LIB := sky130_fd_sc_hd__$(CORNER)

# all six cells under make, the fixed two-cell sample under make ci
ALL_CELLS := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__ebufn_8 \
	sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__einvp_8 sky130_fd_sc_hd__einvn_4
SAMPLE_CELLS := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_1
SET := all

# the extracted CI sample is ebufn_1 alone, because the disable arcs at four to 256 times the kit's largest load
# would take CI past 45 minutes on two cores with both cells in both variants
EXTRACTED_SAMPLE_CELLS := sky130_fd_sc_hd__ebufn_1
sample_cells = $(if $(filter extracted,$(1)),$(EXTRACTED_SAMPLE_CELLS),$(SAMPLE_CELLS))

# set by expansion, so that a target's own SET (ci, sample) picks its cells, folders and signoff configuration
sample_set = $(filter sample,$(or $(filter all sample,$(SET)),$(error SET is all or sample, not $(SET))))
CELLS = $(if $(sample_set),$(call sample_cells,$(VARIANT)),$(ALL_CELLS))
CELL_DIR = $(BUILD)/lib/$(VARIANT)/$(if $(sample_set),sample/)$(CORNER)
LIBRARY = $(CELL_DIR).lib
AUDIT_REPORTS = $(if $(sample_set),$(BUILD)/reports/sample,reports)
REPORTS = $(AUDIT_REPORTS)$(if $(filter plain,$(VARIANT)),,/$(VARIANT))
SIGNOFF_NAME = unfloat_sky130$(if $(sample_set),,_cells)
SIGNOFF = signoff/$(SIGNOFF_NAME).toml
PICTURES = $(BUILD)/audit/$(if $(sample_set),sample,all)
SAMPLE := lib/$(KIT_LIB)_unfloat_$(VARIANT).lib
BENCH_CELLS := sky130_fd_sc_hd__ebufn_1

# the pooled case of make bench: two cells at two corners in one pool
POOL_CELLS := sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_1
POOL_CORNERS := tt_025C_1v80 ff_n40C_1v95

# off-grid disable probes: every one under make, the last intervals and three cell centres in CI
PROBES := full

# the installed corners other than CORNER, on the plain netlist, all in one pool: every one under make, none in CI,
# or a list of names; the list is read from the kit's folder when the recipe runs
CORNERS := all
corner_names = $(if $(filter all,$(CORNERS)),$(filter-out $(CORNER),$(shell $(RUN) corners --names)),$(filter-out none,$(CORNERS)))
CORNER_REPORTS := reports/corners

SIGNOFF_RUN := signoff run

# the package runs from this tree, so a patched copy of the project runs its own code
RUN := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m unfloat_audit --build $(BUILD) -j $(JOBS)

.PHONY: all variant variants corners merge-folder median-study venv calibrate synthetic capacitance characterise write merge library report pending sign audit bench test ci sample clean

all: audit

# every step of one variant up to its signoff run
variant: merge report pending sign

define each_variant
	+@start=$$(date +%s) && $(MAKE) --no-print-directory variant VARIANT=$(1) SET=$(SET) PROBES=$(PROBES) JOBS=$(JOBS) \
		&& echo "wall time of the $(1) variant: $$(( $$(date +%s) - start )) s"

endef

variants: venv
	$(foreach variant,$(VARIANTS),$(call each_variant,$(variant)))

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

# make writes the rows of what the run left out; the CI sample only checks that the committed list holds them
pending: write
	$(RUN) check-pending --corner $(CORNER) --variant $(VARIANT) --cells $(CELLS) --folder $(CELL_DIR) $(if $(sample_set),--check)

# only a last line of SIGNOFF PASS is signed off; OPEN exits 0 with every failure listed as pending
sign: merge
	$(if $(filter $(VARIANT),$(signed_variants)),signoff run $(SIGNOFF) -D variant=$(VARIANT),@echo "signoff: no $(VARIANT) corner of $(SIGNOFF) to sign; $(CORNER) is left out of the $(VARIANT) library and listed in signoff/pending")

# the other corners: one characterisation of every cell at every corner, then a library, reports and pending rows
# per corner, and one signoff run with a [[corner]] per point; a point whose steps fail is named at the end, after
# the other points, signoff and the report have run
CORNERS_FAILED = $(BUILD)/corners_failed.txt

define corner_library
	( $(RUN) write --corner $(1) --variant plain --cells $(ALL_CELLS) --folder $(BUILD)/lib/plain/$(1) \
		&& $(MAKE) --no-print-directory merge-folder CELL_DIR=$(BUILD)/lib/plain/$(1) \
		&& $(RUN) report --corner $(1) --variant plain --cells $(ALL_CELLS) --output $(CORNER_REPORTS)/disable_$(1).md \
			--cells-output $(CORNER_REPORTS)/cells_$(1).md --run "make CORNERS=$(CORNERS) PROBES=$(PROBES) JOBS=$(JOBS)" \
		&& $(RUN) check-pending --corner $(1) --variant plain --cells $(ALL_CELLS) --folder $(BUILD)/lib/plain/$(1) ) \
		|| echo $(1) >> $(CORNERS_FAILED)

endef

define corner_steps
	mkdir -p $(BUILD) && rm -f $(CORNERS_FAILED)
	$(RUN) characterise --corner $(corner_names) --variant plain --cells $(ALL_CELLS) --probes $(PROBES)
	mkdir -p $(CORNER_REPORTS)
	$(foreach corner,$(corner_names),$(call corner_library,$(corner)))
	$(SIGNOFF_RUN) signoff/unfloat_sky130_corners.toml -D variant=plain; status=$$?; \
		$(RUN) corners-report --variant plain --cells $(ALL_CELLS) --output reports/corners.md \
			--signoff-report $(if $(filter plain,$(SIGNED_CELL_VARIANTS)),$(BUILD)/signoff/unfloat_sky130_cells-plain/report.json) \
				$(BUILD)/signoff/unfloat_sky130_corners-plain/report.json \
			--failed $$(cat $(CORNERS_FAILED) 2>/dev/null) --run "make CORNERS=$(CORNERS) PROBES=$(PROBES) JOBS=$(JOBS)" \
		&& exit $$status
	@if [ -s $(CORNERS_FAILED) ]; then echo "corners: these points failed: $$(tr '\n' ' ' < $(CORNERS_FAILED))" >&2; exit 1; fi
endef

corners: calibrate
	$(if $(corner_names),$(corner_steps),@echo "corners: none chosen besides $(CORNER)")

# a merge of one folder's cell files alone, for the corner steps
merge-folder:
	$(merge_cells)

# every installed corner file against the transistors of each variant, with histograms at the corner
audit: variants corners
	$(RUN) audit --corner $(CORNER) --variants $(VARIANTS) --cells $(CELLS) \
		$(if $(sample_set),--variant-cells $(foreach cell,$(EXTRACTED_SAMPLE_CELLS),extracted=$(cell))) \
		--signed $(filter $(VARIANTS),$(signed_variants)) --signoff-report '$(BUILD)/signoff/$(SIGNOFF_NAME)-{variant}/report.json' \
		--pictures $(PICTURES) --output $(AUDIT_REPORTS) --run "make SET=$(SET) PROBES=$(PROBES) JOBS=$(JOBS)" \
		$(if $(corner_names),--points $(corner_names) --point-reports $(BUILD)/signoff/unfloat_sky130_corners-plain/report.json)

# the extracted median against the kit under other extraction options, model library and load convention
median-study: venv
	$(RUN) median-study --corner $(CORNER) --cells $(CELLS) --output $(AUDIT_REPORTS)/extracted/median_study_$(CORNER).md --run "make median-study JOBS=$(JOBS)"

# characterisation cost from an empty cache at -j 1 and at -j the number of cores, of one cell and of the pooled case
bench: venv
	$(RUN) bench --corner $(CORNER) --variant $(VARIANT) --cells $(BENCH_CELLS) --probes $(PROBES) --jobs-list 1 $(JOBS) --report $(REPORTS)/bench_$(CORNER).md
	$(RUN) bench-pool --corners $(POOL_CORNERS) --variant $(VARIANT) --cells $(POOL_CELLS) --probes $(PROBES) --jobs-list 1 $(JOBS) --report $(REPORTS)/bench_pool.md

define cached
	$(RUN) characterise --corner $(CORNER) --variant $(1) --cells $(call sample_cells,$(1)) --probes $(PROBES) --expect-cached

endef

sample: SET := sample
sample: merge
	$(if $(filter $(VARIANT),$(SIGNED_VARIANTS)),,$(error the $(VARIANT) library has no signed corner, so no sample of it is committed))
	cp $(LIBRARY) $(SAMPLE)

test: venv
	PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m pytest -q tests

ci: SET := sample
ci: PROBES := ci
ci: CORNERS := none
ci: all
	$(foreach variant,$(VARIANTS),$(call cached,$(variant)))
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
