# ==============================================================================
# Makefile    Build, simulate and sign off the ovemeta channel
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ovemeta.toml
RTL     := rtl/calibration_cosim.sv rtl/calibration.sv

.PHONY: all rtl sine test pytest signoff pending clean last-decision

all: rtl

# ---- calibration logic for d_cosim -------------------------------------------
# vlnggen names its library after the first .v file, so with SystemVerilog
# sources it writes '.so', which is renamed here.
rtl: build/rtl/calibration.so

build/rtl/calibration.so: $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && POSIXLY_CORRECT=1 ngspice vlnggen --top-module calibration_cosim \
	    $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	test -f build/rtl/.so || { cat build/rtl/vlnggen.log; exit 1; }
	mv build/rtl/.so $@

# ---- simulation ------------------------------------------------------------------
sine: rtl
	$(SIGNOFF) sim $(CONFIG) sine --corner tt

# ---- checks ----------------------------------------------------------------------
test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ---- sweeps outside CI ------------------------------------------------------------
# The thresholds of the LSB decision take whole conversions, so they run here
# and their results are recorded in the README.
last-decision: rtl
	$(SIGNOFF) sim sweeps/last_decision.toml last_decision --corner tt,slow,fast --samples 0 \
	    --out build/signoff/last_decision
