# ==============================================================================
# Makefile    Build, simulate and sign off the ovemeta channel
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ovemeta.toml
RTL     := rtl/calibration_cosim.sv rtl/calibration.sv

.PHONY: all rtl sine test pytest signoff pending clean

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
