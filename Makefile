# ==============================================================================
# Makefile   Build, test and sign off valdetect
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
PACKAGES := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
VVP     := build/rtl/cal_sar_cosim.vvp
RTL     := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

.PHONY: all test unit logic flow model signoff whole powerup plots breakdown numerics trimseeds tables layout layout-picture clean

all: $(VVP) $(PACKAGES)

# ------------------------------------------------------------------------------
# Python packages for the post scripts and tests
# ------------------------------------------------------------------------------

# A virtual environment, because the system's python3 refuses pip installs
# (PEP 668).
$(PACKAGES): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Logic for the d_cosim benches
# ------------------------------------------------------------------------------

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all unit signoff

unit: $(PACKAGES)
	$(PY) -m pytest -q tests

logic: build/rtl/cal_sar_tb.vvp
	vvp -n $< | tee build/rtl/cal_sar_tb.log
	grep -q "^logic bench complete$$" build/rtl/cal_sar_tb.log
	grep -q "^failures = 0$$" build/rtl/cal_sar_tb.log
	grep -q "^reset_unknowns = 0$$" build/rtl/cal_sar_tb.log

build/rtl/cal_sar_tb.vvp: rtl/cal_sar.sv model/valdetect.sv tests/cal_sar_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

flow: $(PACKAGES)
	$(PY) flow/flow.py
	@echo "results above; flow run and slack reports in build/flow/cal_sar"

signoff: all layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job: the whole channel at one corner (CORNER=tt, slow_cold or fast_hot)
# ------------------------------------------------------------------------------

whole: all layout
	signoff sim signoff/valdetect.toml whole --corner $(CORNER) --out build/whole/$(CORNER)
	@echo "results above; decks, logs and values in build/whole/$(CORNER)/spec/whole/$(CORNER)"

# Whole channel from a 100 ns supply ramp, start at the datasheet's wait,
# calibration and residual, at one corner
powerup: all layout
	signoff sim signoff/valdetect.toml powerup --corner $(CORNER) --out build/powerup/$(CORNER)
	@echo "results above; decks, logs and values in build/powerup/$(CORNER)/spec/powerup/$(CORNER)"

# ------------------------------------------------------------------------------
# Datasheet plots from a finished sign-off run in build/signoff/valdetect
# ------------------------------------------------------------------------------

plots: $(PACKAGES)
	$(if $(RUN),,$(error RUN must name the sign-off run, for example RUN="CI run of commit 1d14180, 2026-12-24"))
	$(PY) doc/plots.py build/signoff/valdetect --run "$(RUN)"
	@echo "plots in doc/plot_powerpoints.png, doc/plot_codes.png, doc/plot_loopgain.png and doc/plot_residual.png"

# ------------------------------------------------------------------------------
# Pre-trim offset by device group, 20 samples at tt (about 15 minutes)
# ------------------------------------------------------------------------------

breakdown: $(PACKAGES)
	$(PY) benches/breakdown.py --samples 20 --out build/breakdown
	@echo "results above; decks and logs in build/breakdown"

numerics: $(PACKAGES) layout
	signoff extract signoff/valdetect.toml detcore
	$(PY) benches/numerics.py
	@echo "results above; decks and logs in build/numerics"

# ------------------------------------------------------------------------------
# Trim bench over seeds that CI does not run (SEEDS=101-200, four jobs)
# ------------------------------------------------------------------------------

SEEDS ?= 101-200

trimseeds: $(PACKAGES) layout
	signoff extract signoff/valdetect.toml detcore
	$(PY) benches/trim.py --seeds $(SEEDS) --jobs 4 --out build/trimseeds
	@echo "results in build/trimseeds/seeds.txt, one folder a seed"

# ------------------------------------------------------------------------------
# Detector core layout
# ------------------------------------------------------------------------------

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/detcore.gds

build/layout/detcore.gds: layout/detcore.py spice/detcore.sp
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/detcore.py
	@echo "layout in $@"

layout-picture: build/layout/detcore.gds
	$(KLAYOUT) -r layout/picture.py
	@echo "picture in doc/detcore_layout.png"

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) sizing/npn_table.py
	$(PYTHON) sizing/mos_table.py

clean:
	rm -rf build
