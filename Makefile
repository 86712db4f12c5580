# apace-quad build

IVERILOG ?= iverilog
PYTHON ?= python3
RTL_SOURCES = rtl/calibration_logic.sv rtl/calibration_logic_cosim.sv
CONFIG = signoff/apace_quad.toml
TOP_WAVE = build/signoff/apace_quad.sim.top/spec/top/tt/top_wave.txt

.PHONY: all deps rtl top test pytest signoff gds layout-png core-wires clean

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

# Draw the core with the kit's PCells and fixed npn13G2 cell
KLAYOUT ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds:
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py

layout-png: gds
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py

# Extract the core and add the emitter wire resistance that the script counted
core-wires: gds
	signoff extract signoff/apace_core.toml
	$(PYTHON) layout/wires.py build/gds/core_wires.txt build/extracted/core.spice build/extracted/core_wired.spice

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

clean:
	rm -rf build
