# ============================================================================
# Makefile    build, run and test the converter
# ============================================================================

CONFIG  := signoff/tdc.toml
TYPICAL := tt_027C_1v80
RTL     := rtl/tdc_encoder.sv rtl/tdc_encoder_cosim.sv
VVP     := build/tdc_encoder.vvp

.PHONY: all run edges test rtl signoff clean

# ----------------------------------------------------------------------------
# Main job: whole converter at the typical corner
# ----------------------------------------------------------------------------
all: run

run: rtl
	signoff sim $(CONFIG) convert --corner $(TYPICAL) --samples 0

# Every code edge bisected at Q1 to Q15 on both ranges, outside CI
edges:
	signoff sim corners/offline.toml edges --corner $(TYPICAL) --samples 0 --out build/edges

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: rtl
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Encoder for ngspice's d_cosim
# ----------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -s tdc_encoder_cosim -o $@ $(RTL)

clean:
	rm -rf build
