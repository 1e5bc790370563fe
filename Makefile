# ============================================================================
# Makefile    build, run and test the converter
# ============================================================================

CONFIG  := signoff/tdc.toml
TYPICAL := tt_027C_1v80
RTL     := rtl/tdc_encoder.sv rtl/tdc_encoder_cosim.sv
VVP     := build/tdc_encoder.vvp

.PHONY: all deps run edges crossings power recovery shares flow test rtl layout pictures plots signoff clean

# ----------------------------------------------------------------------------
# Main job: whole converter at the typical corner
# ----------------------------------------------------------------------------
all: run

run: deps rtl layout
	signoff sim $(CONFIG) convert --corner $(TYPICAL) --samples 0

# Linearity at the two corner crossings, outside CI
crossings: layout
	for corner in ff_070C_1v70_rchigh ss_000C_1v70_rclow; do \
	    signoff sim corners/offline.toml linearity --corner $$corner --samples 0 --out build/crossings-$$corner; \
	done

# Every code edge bisected at Q1 to Q15 on both ranges, outside CI
edges: rtl layout
	signoff sim corners/offline.toml edges --corner $(TYPICAL) --samples 0 --out build/edges

# Supply power of each block at 10 MS/s, RANGE low, outside CI
power: layout
	signoff sim corners/offline.toml power --corner $(TYPICAL) --samples 0 --out build/power

# Conversions at shrinking gaps after STOP falls, three corners, outside CI
recovery: layout
	for corner in tt_027C_1v80 ss_000C_1v70 ff_070C_1v90; do \
	    signoff sim corners/offline.toml recovery --corner $$corner --samples 0 --out build/recovery-$$corner; \
	done

# Each device group's share of the LSB spread between dies at the slow
# corner, against the line bench's 30 seeds, schematic, outside CI
SLOW := ss_000C_1v70

shares:
	signoff sim corners/offline.toml shares --corner $(SLOW) --schematic --samples 0 --at part=1,2,3 -j 3 --out build/shares
	signoff sim signoff/tdc_line.toml line --corner $(SLOW) --schematic --samples 30 --seed 1 -j 3 --out build/line-seeds
	python3 -m tdc.shares build/shares --seeds build/line-seeds

# The encoder through the stock OpenROAD flow, as the flow bench runs it
flow:
	python3 flow/run.py --out build/flow

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# Python packages of the measurement code, the tests and the layout scripts
deps:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy klayout matplotlib

test: deps rtl
	python3 -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Encoder for ngspice's d_cosim
# ----------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -s tdc_encoder_cosim -o $@ $(RTL)

# ----------------------------------------------------------------------------
# Layout of the drawn blocks, GDS in build/gds
# ----------------------------------------------------------------------------
DRAWN := tdc_mirror tdc_line

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/tdc_line.gds: layout/tdc_linebias.py

$(DRAWN:%=build/gds/%.gds): layout/painter.py

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	python3 $< $@

# Datasheet plots from a whole run, for example
# make plots RUN=build/signoff/tdc COMMIT=abc1234
plots: deps
	python3 doc/plots.py $(RUN) --run "whole .ci/run at commit $(COMMIT)"

pictures: layout
	python3 layout/render.py build/gds/tdc_line.gds doc/tdc_line.png 1200 600
	python3 layout/render.py build/gds/tdc_mirror.gds doc/tdc_mirror.png 900 540

clean:
	rm -rf build
