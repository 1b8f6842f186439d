# ==============================================================================
# Makefile   Build, test and sign off valdetect
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP     := build/rtl/cal_sar_cosim.vvp
RTL     := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

.PHONY: all test unit logic signoff whole tables clean

all: $(VVP)

# ------------------------------------------------------------------------------
# Logic for the d_cosim benches
# ------------------------------------------------------------------------------

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all unit logic signoff

unit:
	$(PYTHON) -m pytest -q tests

logic: build/rtl/cal_sar_tb.vvp
	vvp -n $< | tee build/rtl/cal_sar_tb.log
	grep -q "^failures = 0$$" build/rtl/cal_sar_tb.log
	grep -q "^reset_unknowns = 0$$" build/rtl/cal_sar_tb.log

build/rtl/cal_sar_tb.vvp: tests/cal_sar_tb.sv rtl/cal_sar.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job: the whole channel at the typical corner
# ------------------------------------------------------------------------------

whole: all
	signoff sim signoff/valdetect.toml whole --corner tt

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) sizing/npn_table.py
	$(PYTHON) sizing/mos_table.py

clean:
	rm -rf build
