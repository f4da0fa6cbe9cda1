# gotphase build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt_027C_1v80 ss_n40C_1v62 ss_125C_1v62 ff_n40C_1v98
comma := ,
space := $(subst ,, )
SIM_DIR := build/sim

# Python environment from requirements.txt, first on the path of every recipe and bench
VENV := build/venv
SYSTEM_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff sim blocks crossed cases loadstudy clean layout picture tables plots datasheet venv mismatch studies ripple split

test: unit signoff

# Make the Python environment once, and again when requirements.txt changes
venv: $(VENV)/installed
$(VENV)/installed: requirements.txt
	@echo "installing the Python packages of requirements.txt into $(VENV)"
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Run the unit tests; no collected test is a failure
unit: venv
	@echo "running the unit tests"
	@python3 -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

# Run sign-off on every configuration, on the drawn core as built from its script
# The configurations run side by side, so the small ones fill the cores that the
# macro's long runs leave idle; each log is printed whole when its run ends.
signoff: layout venv
	@mkdir -p build/logs; jobs=""; \
	for config in $(CONFIGS); do \
	name=$$(basename $$config .toml); echo "signoff run $$config (log in build/logs/$$name.log)"; \
	signoff run $$config > build/logs/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; done; \
	status=0; for job in $$jobs; do \
	if wait $${job%%:*}; then result="exit status 0"; else result="failed"; status=1; fi; \
	echo "==== signoff run signoff/$${job#*:}.toml: $$result"; cat build/logs/$${job#*:}.log; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# Draw the core cells into build/gds; the klayout module may live outside the test environment
LAYOUT_PYTHON := $(or $(PYTHON_EXE),/usr/bin/python3)
layout:
	$(LAYOUT_PYTHON) layout/core.py

# Picture the drawn ring for the documents
picture: layout
	$(LAYOUT_PYTHON) layout/picture.py gp_ring --out doc/gp_ring.png

# Run the macro at typical and plot its phases
sim: layout venv
	signoff sim signoff/gotphase.toml phases --corner tt_027C_1v80 --samples 0 --out $(SIM_DIR)
	python3 -m gotphase.plot $(SIM_DIR)/spec/phases/tt_027C_1v80/phases.txt doc/phases.png

# Run the block benches at every corner
blocks: venv
	@for bench in ring_gain d2s_levels latch_ring loop bias enable_low; do \
	signoff sim signoff/gotphase.toml $$bench --corner $(subst $(space),$(comma),$(CORNERS)) --out build/blocks/$$bench || exit 1; done

# Run the code ends, the block benches and the macro at the crossed corners, outside CI
CROSSED := signoff/crossed/gotphase_crossed.toml
CROSSED_CORNERS := ss_n40C_1v98 ff_125C_1v62 ff_125C_1v98 ss_n40C_1v62_rc_low ss_125C_1v62_rc_low \
	ff_n40C_1v98_rc_high ff_125C_1v62_rc_high tt_027C_1v80_rhigh_clow tt_027C_1v80_rlow_chigh \
	sf_n40C_1v62 fs_n40C_1v62 sf_125C_1v62 fs_125C_1v62
CROSSED_JOBS ?= 3
CROSSED_TRIM := fs_125C_1v62 ff_125C_1v62_rc_high fs_n40C_1v62 tt_027C_1v80_rlow_chigh
crossed: layout venv
	@status=0; \
	echo "crossed: code ends"; \
	signoff sim $(CROSSED) code_step loop --samples 0 -j $(CROSSED_JOBS) \
	--corner $(subst $(space),$(comma),$(strip $(CROSSED_CORNERS))) --out build/crossed/ends || status=1; \
	echo "crossed: block benches"; \
	signoff sim $(CROSSED) bias enable_low ring_gain d2s_levels latch_ring --samples 0 -j $(CROSSED_JOBS) \
	--corner $(subst $(space),$(comma),$(strip $(CROSSED_CORNERS))) --out build/crossed/blocks || status=1; \
	echo "crossed: phases at code 16"; \
	signoff sim $(CROSSED) phases --samples 0 -j $(CROSSED_JOBS) \
	--corner $(subst $(space),$(comma),$(strip $(CROSSED_CORNERS))) --out build/crossed/phases || status=1; \
	echo "crossed: trim search"; \
	signoff sim $(CROSSED) trim --samples 0 -j $(CROSSED_JOBS) \
	--corner $(subst $(space),$(comma),$(strip $(CROSSED_TRIM))) --out build/crossed/trim || status=1; \
	exit $$status

# Run the phases bench on 30 fixed seeds at the corners that CI does not sample, outside CI
MISMATCH_CORNERS ?= ss_n40C_1v62 ss_125C_1v62 ff_n40C_1v98
MISMATCH_JOBS ?= 4
mismatch: layout venv
	@status=0; for corner in $(MISMATCH_CORNERS); do \
	echo "mismatch: phases on 30 samples at $$corner"; \
	signoff sim signoff/gotphase.toml phases --corner $$corner --samples 30 -j $(MISMATCH_JOBS) \
	--out build/mismatch/$$corner > build/mismatch-$$corner.log 2>&1 || status=1; \
	tail -n 3 build/mismatch-$$corner.log; done; \
	python3 -m gotphase.mismatch build/mismatch $(MISMATCH_CORNERS) || status=1; exit $$status

# Run the studies that judge no row at typical
STUDY := signoff/study/gotphase_study.toml
studies: layout venv
	signoff sim $(STUDY) d2s_offset d2s_spacing ck_spacing wellstudy --corner tt_027C_1v80 --samples 0 -j 4 --out build/studies

# Run the supply ripple bench at ss_n40C_1v62 over the ripple frequency, outside CI
RIPPLE_MHZ := 0.3 0.5 1 1.3 2.24 3
RIPPLE_JOBS ?= 2
ripple: layout venv
	@status=0; \
	signoff sim signoff/gotphase.toml supply_ripple --corner ss_n40C_1v62 --samples 0 -j $(RIPPLE_JOBS) \
	--at ripple_mhz=$(subst $(space),$(comma),$(RIPPLE_MHZ)) --out build/ripple || status=1; \
	python3 -m gotphase.ripple --table build/ripple/spec/supply_ripple || status=1; \
	exit $$status

# Split the spacing of 30 fixed-seed samples into ring, converter and latch-and-buffer parts
SPLIT_CORNERS := tt_027C_1v80 ss_n40C_1v62
SPLIT_DIR := build/split
split: layout venv
	signoff sim signoff/study/gotphase_study.toml split --corner $(subst $(space),$(comma),$(SPLIT_CORNERS)) \
	--samples 30 -j 3 --out $(SPLIT_DIR)
	python3 -m gotphase.split --summary $(SPLIT_DIR) --samples 30

# Run the model at every corner and write the search bench's f(code) tables
tables: layout venv
	signoff sim signoff/gotphase.toml model --samples 0 -j 4 --corner $(subst $(space),$(comma),$(CORNERS)) --out build/tables
	python3 -m gotphase.model --tables build/tables/spec/model rtl/tables

# Compare ring loads over temperature and process, about 15 minutes
loadstudy: venv
	python3 -m gotphase.loadstudy --out build/loadstudy --jobs 3

# Draw the datasheet's plots from a sign-off run folder
# TABLES names another folder of model tables where the run has no model bench,
# and TABLESNAME the run that made them.
RUN ?=
TABLES ?=
RUNNAME ?=
TABLESNAME ?=
plots: venv
	@test -n "$(RUN)" || { echo "plots: give the run folder, for example RUN=build/signoff/gotphase/spec"; exit 1; }
	python3 -m gotphase.plot phases $(RUN)/phases/tt_027C_1v80/phases.txt doc/phases.png
	python3 -m gotphase.plot trim $(RUN) doc/frequency_code.png $(if $(TABLES),--tables $(TABLES))
	python3 -m gotphase.plot drift $(RUN) doc/frequency_temperature.png
	python3 -m gotphase.plot sigma $(RUN) doc/spacing_mismatch.png

# Write the results of a sign-off run into the datasheet, with its plots
datasheet: venv
	@test -n "$(RUNNAME)" || { echo "datasheet: name the run, for example RUNNAME=\"clean-clone run of commit abc1234, bash .ci/run, 8 cores\""; exit 1; }
	@$(MAKE) --no-print-directory plots
	python3 -m gotphase.datasheet $(RUN) --name "$(RUNNAME)" --out doc/results.rst $(if $(TABLES),--tables $(TABLES) --tables-name "$(TABLESNAME)")

# Write the synthetic waveforms, timing chains and f(code) tables of the tests
cases: venv
	cd tests/cases && python3 make_cases.py && python3 fll_cases.py && python3 ripple_cases.py && python3 split_cases.py && python3 make_code_step_cases.py

clean:
	rm -rf build
