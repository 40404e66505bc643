# ============================================================================
# Makefile  --  Thorel benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/thorel.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

BENCHES := sources noise cmloop comparator phase baseline modulator

.PHONY: all rtl test signoff $(BENCHES) power255 records mismatch results clean

all: rtl test

# ---- Logic ----
rtl: build/phase_select.vvp

build/phase_select.vvp: rtl/phase_select.sv
	mkdir -p build
	iverilog -g2012 -s phase_select_cosim -o $@ $<

# ---- Tests ----
test:
	$(PYTHON) -m pytest -q tests

# ---- Benches at one corner ----
$(BENCHES): rtl
	$(SIM) $@ --corner $(CORNER)

# ---- Recorded runs ----
power255: rtl
	mkdir -p doc/records
	{ echo "# $(SIM) power255 --corner tt (every trim code at 255, nominal tau, schematic)"; \
	  $(SIM) power255 --corner tt; } | tee doc/records/power255.txt

# Value files for the README table, each headed by the run that made it
records: rtl
	mkdir -p doc/records
	signoff run $(CONFIG) || true
	{ echo "# signoff run $(CONFIG) (the whole configuration, schematic)"; \
	  cat build/signoff/thorel/spec/values.csv; } > doc/records/signoff_run.csv
	{ echo "# signoff run $(CONFIG), modulator command logs"; \
	  for corner in tt ss_cold ff_hot; do echo "# $$corner"; \
	  cat build/signoff/thorel/spec/modulator/$$corner/command.log; done; } > doc/records/modulator.txt
	{ echo "# $(SIM) baseline --corner ss_cold,ff_hot --samples 0"; \
	  $(SIM) baseline --corner ss_cold,ff_hot --samples 0 2>&1 || true; } > doc/records/baseline_corners.txt
	$(PYTHON) doc/tabulate.py doc/records/*.csv

# ---- Sign-off ----
signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

# Heated residual of a 10% transducer mismatch, nominal process
mismatch: rtl
	mkdir -p doc/records
	{ echo "# $(SIM) mismatch_plus and mismatch_minus --corner tt"; \
	  $(SIM) mismatch_plus --corner tt; $(SIM) mismatch_minus --corner tt; } | tee doc/records/mismatch.txt

# README results table from the recorded value files
results:
	$(PYTHON) doc/tabulate.py doc/records/*.csv
