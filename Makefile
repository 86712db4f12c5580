# apace-quad build

IVERILOG ?= iverilog
PYTHON ?= python3
RTL_SOURCES = rtl/calibration_logic.sv rtl/calibration_logic_cosim.sv
CONFIG = signoff/apace_quad.toml
TOP_WAVE = build/signoff/apace_quad.sim.top/spec/top/tt/top_wave.txt
EXTRA = benches/extra.toml
CROSSINGS = slow_cold_low,fast_hot_low,fast_cold_high,slow_hot_low,res_bcs,res_wcs
TODAY = $(shell date -u +%F)
comma = ,

.PHONY: all deps rtl top test pytest signoff gds layout-png extracted flow crossings mismatch mismatch-cal mismatch-thd thd-half-x thd-quarter-x against-x eye curves trim-params records clean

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

# Draw every drawn block with the kit's PCells and fixed npn13G2 cell
KLAYOUT ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN = core xconv load cal_switch
# blocks whose layout script counts wire resistance for the extracted netlist
WIRED = core xconv load
ANALOG_CONFIGS = signoff/apace_core.toml $(foreach cell,$(filter-out core,$(DRAWN)),signoff/$(cell).toml)

gds:
	for cell in $(DRAWN); do $(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/$$cell.py || exit 1; done

layout-png: gds
	for cell in $(DRAWN); do $(KLAYOUT_ENV) $(KLAYOUT) -zz -rd cell=$$cell -r layout/plot.py || exit 1; done

# Extract the drawn blocks and add the wire resistance that their scripts counted
extracted: gds
	for config in $(ANALOG_CONFIGS); do signoff extract $$config || exit 1; done
	for cell in $(WIRED); do \
	  $(PYTHON) layout/wires.py build/gds/$${cell}_wires.txt build/extracted/$$cell.spice build/extracted/$${cell}_wired.spice || exit 1; \
	done

# Take the controller through the kit's stock OpenROAD flow
flow:
	flow/run.sh build/flow

# Run the whole circuit at tt and plot the trim and the product
top: deps rtl extracted
	signoff sim $(CONFIG) top --corner tt
	$(PYTHON) benches/plot_top.py $(TOP_WAVE) doc/top_tt.png

pytest: deps
	$(PYTHON) -m pytest -q tests

# Print the open items, then sign off each drawn block and the whole IP
signoff: deps rtl extracted
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	status=0; for config in $(ANALOG_CONFIGS) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

# Build from source, run the unit tests, then sign off
test: rtl pytest signoff

# Runs outside CI, written up in doc/runs/ whether or not every row is met.
# $(call extra_run,NAME,BENCHES AND OPTIONS,TITLE,OPTIONS,CONFIG) runs signoff sim on CONFIG
# (benches/extra.toml if not given) into build/extra/NAME and writes doc/runs/NAME.md with the
# sim's exit status; OPTIONS go to benches/extra_report.py.
define extra_run
	mkdir -p build/extra doc/runs
	signoff sim $(or $(5),$(EXTRA)) $(2) --out build/extra/$(1); \
	echo "The signoff sim run ended with exit status $$?." > build/extra/$(1).status
	$(PYTHON) benches/extra_report.py build/extra/$(1) --title "$(3)" \
	  --command "make $@" --date $(TODAY) $(4) > doc/runs/$(1).md
	echo >> doc/runs/$(1).md
	cat build/extra/$(1).status >> doc/runs/$(1).md
endef

# Each block's shortest bench, the THD bench and the whole circuit at the crossings of the ranges that no corner reaches
crossings: deps rtl extracted
	$(call extra_run,crossings,ac_y dac alternating power level_up cal thd top --corner $(CROSSINGS) --samples 0,Crossings outside CI)

# Offset and feedthrough over the 20 samples at slow and fast, THD after the trim over the 20 samples at tt
mismatch: mismatch-cal mismatch-thd

mismatch-cal: deps rtl extracted
	$(call extra_run,mismatch_cal,cal --corner slow$(comma)fast,Offset and feedthrough over 20 mismatch samples at slow and fast)

mismatch-thd: deps rtl extracted
	$(call extra_run,mismatch_thd,thd --corner tt,THD after the trim over 20 mismatch samples at tt)

# THD over the 20 samples at tt with X stepped to FS/2 and to FS/4 after the trim
thd-half-x: deps rtl extracted
	$(call extra_run,mismatch_thd_half_x,thd --corner tt,THD at FS/2 X after the trim over 20 mismatch samples at tt,,benches/thd_half_x.toml)

thd-quarter-x: deps rtl extracted
	$(call extra_run,mismatch_thd_quarter_x,thd --corner tt,THD at FS/4 X after the trim over 20 mismatch samples at tt,,benches/thd_quarter_x.toml)

# Offset and THD after the trim against X over the 20 samples, from CI's cal run at tt and the runs above
against-x: deps
	$(PYTHON) benches/plot_against_x.py --cal tt=build/signoff/apace_quad --cal slow=build/extra/mismatch_cal \
	  --cal fast=build/extra/mismatch_cal --thd-half build/extra/mismatch_thd_half_x \
	  --thd-quarter build/extra/mismatch_thd_quarter_x --out doc/plots

# The transistor eye against the model's at every corner
eye: deps rtl extracted
	$(call extra_run,eye,eye --corner tt$(comma)slow$(comma)fast --samples 0 -j 3,PAM4 eye at 10 GBd after the trim,--figures eye)

# Datasheet curves: gain against X, Y response at three corners, THD against the Y level
curves: deps rtl extracted
	$(call extra_run,curves,gain_x ac_curve thd_level --samples 0 -j 2,Datasheet curves at tt$(comma) slow and fast)
	$(PYTHON) benches/plot_curves.py build/extra/curves doc/plots

# Trim model inputs at each corner: the DAC tables of both codes, and the comparator sigma over its 40 samples
trim-params: deps extracted
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) comparator --corner $$corner --out build/extra/comparator_$$corner || exit 1; \
	done
	for corner in tt slow fast; do \
	  $(PYTHON) benches/trim_params.py --corner $$corner --comparator build/extra/comparator_$$corner || exit 1; \
	done

# Long records on the error model, fitted by the model bench at five corners
records: deps extracted
	mkdir -p build/extra doc/runs doc/plots
	signoff sim $(EXTRA) model --corner tt,slow,fast,tt_cold,tt_hot --samples 0 -j 2 --out build/extra/model; \
	echo $$? > build/extra/model.status
	$(PYTHON) benches/records.py build/extra/model --status build/extra/model.status --date $(TODAY)

clean:
	rm -rf build
