# apace-quad build

IVERILOG ?= iverilog
PYTHON ?= python3
RTL_SOURCES = rtl/calibration_logic.sv rtl/calibration_logic_cosim.sv
CONFIG = signoff/apace_quad.toml
TOP_WAVE = build/signoff/apace_quad.sim.top/spec/top/tt/top_wave.txt
EXTRA = benches/extra.toml
CROSSINGS = slow_cold_low,fast_hot_low,fast_cold_high,slow_hot_low,res_bcs,res_wcs
TODAY = $(shell date -u +%F)

.PHONY: all deps rtl top test pytest signoff crossings mismatch clean

all: rtl

# Install the Python packages the scripts import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

rtl: build/rtl/calibration_logic.vvp

# Compile the d_cosim image with the wrapper as the only top module
build/rtl/calibration_logic.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s calibration_logic_cosim -o $@ $(RTL_SOURCES)

# Run the whole circuit at tt and plot the trim and the product
top: deps rtl
	signoff sim $(CONFIG) top --corner tt
	$(PYTHON) benches/plot_top.py $(TOP_WAVE) doc/top_tt.png

pytest: deps
	$(PYTHON) -m pytest -q tests

# Print the open items, then sign off
signoff: deps rtl
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)

# Build from source, run the unit tests, then sign off
test: rtl pytest signoff

# Run each block's shortest bench at the crossings outside CI and record the result
# A missed row is recorded too: the report is written whatever the sim returns.
crossings: deps rtl
	mkdir -p build/extra doc/runs
	signoff sim $(EXTRA) ac_y dac comparator power level_up cal --corner $(CROSSINGS) --samples 0 --out build/extra/crossings; \
	echo "The signoff sim run ended with exit status $$?." > build/extra/crossings.status
	$(PYTHON) benches/extra_report.py build/extra/crossings --title "Crossings outside CI" \
	  --command "make crossings" --date $(TODAY) > doc/runs/crossings.md
	echo >> doc/runs/crossings.md
	cat build/extra/crossings.status >> doc/runs/crossings.md

# Run the offset and feedthrough samples at slow and fast, and THD after the trim over the samples at tt
mismatch: deps rtl
	mkdir -p build/extra doc/runs
	signoff sim $(EXTRA) cal --corner slow,fast --out build/extra/mismatch_cal; \
	echo "The signoff sim run ended with exit status $$?." > build/extra/mismatch_cal.status
	signoff sim $(EXTRA) thd --corner tt --out build/extra/mismatch_thd; \
	echo "The signoff sim run ended with exit status $$?." > build/extra/mismatch_thd.status
	$(PYTHON) benches/extra_report.py build/extra/mismatch_cal --title "Offset and feedthrough over 20 mismatch samples at slow and fast" \
	  --command "make mismatch" --date $(TODAY) > doc/runs/mismatch_cal.md
	echo >> doc/runs/mismatch_cal.md
	cat build/extra/mismatch_cal.status >> doc/runs/mismatch_cal.md
	$(PYTHON) benches/extra_report.py build/extra/mismatch_thd --title "THD after the trim over 20 mismatch samples at tt" \
	  --command "make mismatch" --date $(TODAY) > doc/runs/mismatch_thd.md
	echo >> doc/runs/mismatch_thd.md
	cat build/extra/mismatch_thd.status >> doc/runs/mismatch_thd.md

clean:
	rm -rf build
