# ============================================================================
# Makefile  --  Thorel benches, layout, tests and sign-off
# ============================================================================

CONFIG     := signoff/thorel.toml
RECORDS    := runs/records.toml
CORNER     ?= tt
PYTHON     ?= python3
VENV       := build/venv
JOBS       ?= $(shell nproc)
# Python with the klayout module: the machine's EDA Python where it has one
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(PYTHON))
SIM        := signoff sim $(CONFIG)

BENCHES := sources noise cmloop boost offset comparator phase baseline modulator mismatch front_noise ctrl flow model agreement

.PHONY: all rtl layout extract plot test tools signoff $(BENCHES) records collect results \
        crossed clocks drift shares baseline_corners spectra figures clean

all: rtl layout extract test

# ---- Logic ----
rtl: build/thorel_ctrl.vvp

build/thorel_ctrl.vvp: rtl/thorel_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s thorel_ctrl_cosim -o $@ $<

# ---- Layout ----
DRAWN := poly_res cint comparator isrc_sense isrc_drive

layout: build/gds/core.gds $(DRAWN:%=build/gds/%.gds)

build/gds/core.gds: layout/core.py layout/draw.py
	mkdir -p build/gds
	@$(KLAYOUT_PY) -c "import klayout.db" 2>/dev/null || \
	  $(KLAYOUT_PY) -m pip install --quiet --disable-pip-version-check klayout
	$(KLAYOUT_PY) layout/core.py $@

# The drive source is drawn by the sense source's builder at another scale
build/gds/isrc_drive.gds: layout/isrc_sense.py

build/gds/%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds
	@$(KLAYOUT_PY) -c "import klayout.db" 2>/dev/null || \
	  $(KLAYOUT_PY) -m pip install --quiet --disable-pip-version-check klayout
	$(KLAYOUT_PY) layout/$*.py $@

# Magic's extraction through signoff, then parallel fingers merged into one
# device each, the netlist that the configurations sign off on
extract: build/extracted/core_merged.spice $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/core_merged.spice: build/gds/core.gds layout/merge.py blocks/core.spice blocks/chopper.spice \
                                   blocks/gm_fc.spice blocks/commutator.spice blocks/cmfb.spice
	signoff extract layout/extract.toml core
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

# The poly strips keep the schematic's length parameters for the poly mismatch
MERGE_poly_res := --scale 'body1=XL,FL,t1*' --scale 'body2=XR,FR,t2*'

build/extracted/%_merged.spice: build/gds/%.gds layout/merge.py blocks/%.spice
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@ $(MERGE_$*)

plot: build/gds/core.gds $(DRAWN:%=build/gds/%.gds)
	$(KLAYOUT_PY) layout/plot.py build/gds/core.gds doc/core_layout.png core 900
	for cell in $(DRAWN); do \
	  $(KLAYOUT_PY) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png $$cell 900 || exit 1; done

# ---- Tests ----
# pytest is installed on first use into a virtual environment under build,
# to leave the machine's Python untouched
tools: $(VENV)/bin/pytest

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest

test: tools
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# ---- Benches at one corner ----
$(BENCHES): rtl layout extract
	$(SIM) $@ --corner $(CORNER) -j $(JOBS)

# ---- Sign-off ----
signoff: rtl layout extract
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

# ---- Recorded runs ----
# Crossed corners of each block's shortest bench, outside CI
crossed: rtl layout extract
	mkdir -p doc/records
	{ echo "# signoff sim $(RECORDS) (crossed corners, block benches, extracted core)"; \
	  signoff sim $(RECORDS) sources comparator phase noise cmloop boost front_noise \
	    --corner ss_cold_low,ff_low_high,tt_high,tt_low --out build/records 2>&1; } \
	  | tee doc/records/crossed.txt

# Controller from its digital clock and from an analog 10 MHz clock with real
# edges, nominal tau, schematic core
clocks: rtl
	mkdir -p doc/records
	signoff sim $(RECORDS) fast analog_clock --corner tt --schematic --out build/records_clocks
	{ for bench in fast analog_clock; do \
	    echo "# signoff sim $(RECORDS) $$bench --corner tt --schematic (schematic core, nominal tau, 40 periods)"; \
	    cat build/records_clocks/spec/$$bench/tt/command.log; done; } > doc/records/clocks.txt

# Integrator drift by cause on the extracted core
drift: rtl layout extract
	mkdir -p doc/records
	{ echo "# signoff sim $(RECORDS) drift --corner tt,ss_cold,ff_hot (extracted core)"; \
	  signoff sim $(RECORDS) drift --corner tt,ss_cold,ff_hot --out build/records_drift 2>&1; } \
	  | tee doc/records/drift.txt

# Noise shares of each device group, schematic names
shares: rtl
	mkdir -p doc/records
	{ echo "# signoff sim $(RECORDS) noise_shares --corner tt,ss_cold,ff_hot --schematic"; \
	  signoff sim $(RECORDS) noise_shares --corner tt,ss_cold,ff_hot --schematic --out build/records 2>&1; } \
	  | tee doc/records/noise_shares.txt

# Residual of the mismatch signs that trim at the resistor corners
baseline_corners: rtl layout extract
	mkdir -p doc/records
	{ echo "# signoff sim $(RECORDS) baseline_trimmed --corner ss_cold,ff_hot --at temp=27 --samples 0"; \
	  signoff sim $(RECORDS) baseline_trimmed --corner ss_cold,ff_hot --at temp=27 --samples 0 --out build/records 2>&1; } \
	  | tee doc/records/baseline_corners.txt

# Value files for the README table, each headed by the run that made it
records: rtl layout extract
	signoff run $(CONFIG) || true
	signoff run signoff/core.toml || true
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || true; done
	$(MAKE) collect SIGNED=build/signoff RUN="$(RUN)"
	$(SIM) noise cmloop --corner tt,ss_cold,ff_hot --schematic --out build/records_schematic
	{ echo "# $(SIM) noise cmloop --corner tt,ss_cold,ff_hot --schematic (schematic core)"; \
	  cat build/records_schematic/spec/values.csv; } > doc/records/schematic_core.csv
	$(PYTHON) doc/tabulate.py doc/records/*.csv

# Value files, command logs and bench CPU from the sign-off folders under
# SIGNED (a clean clone's build/signoff, for example), headed by RUN
SIGNED ?= build/signoff
RUN    ?= signoff run on this tree
collect:
	mkdir -p doc/records
	{ echo "# signoff run $(CONFIG) (the whole configuration, extracted blocks), $(RUN)"; \
	  cat $(SIGNED)/thorel/spec/values.csv; } > doc/records/signoff_run.csv
	{ echo "# signoff run $(CONFIG), modulator and mismatch command logs, $(RUN)"; \
	  for corner in tt ss_cold ff_hot; do echo "# modulator $$corner"; \
	  cat $(SIGNED)/thorel/spec/modulator/$$corner/command.log; done; \
	  echo "# mismatch tt"; cat $(SIGNED)/thorel/spec/mismatch/tt/command.log; } > doc/records/modulator.txt
	{ echo "# signoff run $(CONFIG), model and agreement command logs, $(RUN)"; \
	  for bench in model agreement; do for corner in tt ss_cold ff_hot; do echo "# $$bench $$corner"; \
	  cat $(SIGNED)/thorel/spec/$$bench/$$corner/command.log; done; done; } > doc/records/model.txt
	{ echo "# signoff run signoff/core.toml (extracted core), $(RUN)"; \
	  cat $(SIGNED)/core/spec/values.csv; } > doc/records/core_run.csv
	{ echo "# signoff run signoff/BLOCK.toml for each drawn block (extracted blocks), $(RUN)"; \
	  echo "row,where,value,unit,netlist"; \
	  for cell in $(DRAWN); do tail -n +2 $(SIGNED)/$$cell/spec/values.csv; done; } > doc/records/blocks_run.csv
	$(PYTHON) doc/cpu.py $(SIGNED)/thorel "signoff run $(CONFIG), bench CPU in seconds, $(RUN)" > doc/records/ci_cpu.txt

# README results table from the recorded value files
results:
	$(PYTHON) doc/tabulate.py doc/records/*.csv

# ---- Datasheet ----
# Noise spectrum and CM loop gain at tt on the extracted core
spectra: rtl layout extract
	mkdir -p doc/records/spectra
	$(SIM) noise cmloop --corner tt --out build/records_spectra
	{ echo "# $(SIM) noise cmloop --corner tt, noise bench at tt and 27 C, extracted core, tree of commit $(shell git rev-parse --short HEAD); input-referred density from the deck's wrdata line (printed: $$(grep -E '^(gm_us|rout_mohm|vn_avg_nv) =' build/records_spectra/spec/noise/tt_temp_27/run.log | paste -sd, - | sed 's/,/, /g'))"; \
	  echo "frequency_hz,density_nv_rthz"; \
	  awk '{ printf "%.6g,%.5f\n", $$1, $$2 * 1e9 }' build/records_spectra/spec/noise/tt_temp_27/noise_spectrum.txt; } \
	  > doc/records/spectra/noise_in_tt.csv
	{ echo "# $(SIM) noise cmloop --corner tt, cmloop bench at tt and 27 C, extracted core, tree of commit $(shell git rev-parse --short HEAD); loop gain by double injection from the deck's wrdata line (printed: $$(grep -E '^(ugf_mhz|pm_deg) =' build/records_spectra/spec/cmloop/tt_temp_27/run.log | paste -sd, - | sed 's/,/, /g'))"; \
	  echo "frequency_hz,gain_db,phase_deg"; \
	  awk '{ printf "%.6g,%.4f,%.4f\n", $$1, $$2, $$4 }' build/records_spectra/spec/cmloop/tt_temp_27/loop_gain.txt; } \
	  > doc/records/spectra/cm_loop_tt.csv

# Datasheet figures from the recorded values
figures: tools
	@$(VENV)/bin/python -c "import matplotlib" 2>/dev/null || \
	  $(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	$(VENV)/bin/python doc/plots.py

clean:
	rm -rf build
