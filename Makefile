# ============================================================================
# Makefile  --  Thorel benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/thorel.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

BENCHES := sources noise cmloop comparator phase baseline modulator

.PHONY: all rtl test signoff $(BENCHES) power255 corners mismatch clean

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
	$(SIM) power255 --corner tt | tee doc/records/power255.txt

corners: rtl
	mkdir -p doc/records
	for bench in noise cmloop comparator sources; do \
	  $(SIM) $$bench --corner tt,ss_cold,ff_hot; \
	done | tee doc/records/corners.txt

# ---- Sign-off ----
signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

# Heated residual of a 10% transducer mismatch, nominal process
mismatch: rtl
	mkdir -p doc/records
	$(SIM) mismatch_plus --corner tt | tee doc/records/mismatch.txt
	$(SIM) mismatch_minus --corner tt | tee -a doc/records/mismatch.txt
