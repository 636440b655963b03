# ==============================================================================
# Makefile    Build, simulate and sign off the ovemeta channel
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ovemeta.toml
RTL     := rtl/calibration_cosim.sv rtl/calibration.sv

.PHONY: all deps rtl layout sine test pytest signoff pending clean mismatch crossings temperature

all: rtl

# ---- Python packages ---------------------------------------------------------------
# Installed on every call, so a fresh clone with an empty HOME runs either
# target directly; pip returns at once when they are already there.
deps:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore \
	    $(PYTHON) -m pip install --quiet -r requirements.txt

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

# ---- layout of the core ------------------------------------------------------------
# Each script writes build/layout/BLOCK.gds and refreshes its picture in layout/.
CORE := layout/comparator.py layout/detector.py layout/ramp_dac.py

layout: deps
	@mkdir -p build/layout
	for script in $(CORE); do $(PYTHON) $$script || exit 1; done

# ---- simulation ------------------------------------------------------------------
sine: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) sine --corner tt

# ---- checks ----------------------------------------------------------------------
test: deps rtl pytest signoff pending

pytest: deps
	$(PYTHON) -m pytest -q tests

# The core's short runs fill the cores that the channel's last runs leave
# idle. Its report follows the channel's.
signoff: rtl layout
	@mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/core.toml -j 2 > build/core_signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/core_signoff.log; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ---- sweeps outside CI ------------------------------------------------------------
# Longer than CI allows; their results are recorded in the README, failures too.
CROSSINGS  := ss_hot_low,ff_hot_low,ff_cold_high,sf,fs
SHORTEST   := comparator_decision detector_race ramp_steps switch_ron dac_settle

mismatch: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) calibration --corner slow,fast --samples 10 \
	    --out build/signoff/mismatch_calibration
	$(SIGNOFF) sim sweeps/last_decision.toml last_decision --corner tt --samples 10 \
	    --out build/signoff/mismatch_last_decision

crossings: deps rtl layout
	$(SIGNOFF) sim sweeps/crossings.toml $(SHORTEST) --corner $(CROSSINGS) \
	    --out build/signoff/crossings_blocks
	$(SIGNOFF) sim sweeps/crossings.toml calibration --corner ss_hot_low,ff_hot_low --samples 0 \
	    --out build/signoff/crossings_calibration

# Calibration at the other end of the temperature range from the CI corners,
# window with the code held at the far end. CI covers tt from 27 C, slow from
# -40 C and fast from 125 C. make -j3 temperature runs the three at once.
TEMPERATURE_tt   := -40,125
TEMPERATURE_slow := 125
TEMPERATURE_fast := -40

temperature: temperature-tt temperature-slow temperature-fast

temperature-%: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) calibration --corner $* --at temp=$(TEMPERATURE_$*) --samples 0 \
	    --out build/signoff/temperature_$*
