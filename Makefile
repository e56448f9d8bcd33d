SIGNOFF ?= signoff
CONFIG := signoff/luzsensetrim.toml
PYTHON ?= python3
RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

COSIM := build/cosim/cal_sar_cosim.so
OPEN_LOOP := build/bench/sense_open.spice
LOCAL_LOOP := build/bench/sense_local.spice
TRIM_TRANSFER := build/bench/sense_trim.spice

.PHONY: all build layout merged png rules check test signoff gmid crossings mismatch curves fixed_sweep compare flow yield clean

all: build
	$(SIGNOFF) sim $(CONFIG) full --corner tt --samples 0

RAMP := build/bench/supply_ramp.spice

build: $(COSIM) $(OPEN_LOOP) $(LOCAL_LOOP) $(TRIM_TRANSFER) $(RAMP)

# vlnggen names its library after the first .v file, so the .sv sources give
# a bare ".so" that is renamed here.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

$(OPEN_LOOP): cells/sense_top.spice tools/open_loop_netlist.py
	$(PYTHON) tools/open_loop_netlist.py $< $@

$(LOCAL_LOOP): cells/opamp.spice cells/core.spice cells/sense_top.spice tools/local_loop_netlist.py tools/subcircuits.py
	$(PYTHON) tools/local_loop_netlist.py cells $@

$(TRIM_TRANSFER): cells/opamp.spice cells/core.spice cells/sense_top.spice tools/trim_transfer_netlist.py tools/subcircuits.py
	$(PYTHON) tools/trim_transfer_netlist.py cells $@

# The benches include the committed benches/supply_ramp.spice; this copy is made fresh so that
# signoff's rebuilt check compares the two.
$(RAMP): tools/supply_ramp.py
	mkdir -p $(dir $@)
	$(PYTHON) tools/supply_ramp.py $@

DEPS := build/python-packages.stamp
GDS := build/gds/core.gds

$(DEPS): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: build $(DEPS)
	$(PYTHON) -m pytest -q tests

# The core's drawing, and the picture of it in doc/, which needs KLayout's Python
layout: $(GDS)

# Magic's netlist of the core with each device's fingers merged into one instance, for trial runs
# outside CI (doc/layout.rst)
MERGED := build/extracted/core_merged.spice

merged: $(MERGED)

$(MERGED): $(GDS) tools/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice $@

png: $(GDS)
	$(PYTHON_EXE) tools/layout_png.py $(GDS) doc/core_layout.png

$(GDS): layout/core.py cells/core.spice cells/opamp.spice cells/trim_dac.spice $(DEPS)
	$(PYTHON) layout/core.py $@

# LU.b and the wide-metal spacings, measured by our own script
rules: $(GDS)
	$(PYTHON) tools/layout_rules.py $(GDS)

# Both configurations run even when the first fails, and either failure fails the target.
signoff: build layout
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(SIGNOFF) run signoff/core.toml || status=$$?; exit $$status

check: test rules signoff

# CROSSINGS AND MISMATCH
# Both run outside CI. Their figures are recorded in doc/crossings.rst and doc/mismatch.rst.
# The mismatch run takes the schematic, because a run of the extracted core takes twice as long.
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,sf,fs,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := feedback_ratio cal_switch_ron detector_trip bias_op trim_dac_code loop openloop full
JOBS ?= 8

crossings: build layout
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossings > build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status

mismatch: build layout
	$(SIGNOFF) sim $(CONFIG) full --corner tt,ss_cold,ff_hot --samples 100 --seed 1 --schematic -j $(JOBS) \
		--out build/mismatch > build/mismatch.log 2>&1; \
		status=$$?; cat build/mismatch.log; exit $$status

# DATASHEET CURVES
# Outside CI. The offset histograms read the runs of make mismatch, the drift reads those of
# make yield, and the phase-margin curve those of make compare.
curves: build layout $(DEPS)
	$(SIGNOFF) sim curves/curves.toml openloop_curve step trim_curve --corner tt,ss_cold,ff_hot --samples 0 \
		-j $(JOBS) --out build/curves > build/curves.log 2>&1 || { cat build/curves.log; exit 1; }
	cat build/curves.log
	$(PYTHON) tools/curves.py build doc

# NULLING RESISTOR COMPARISON
# Outside CI (doc/nulling_comparison.rst). The tracking MZ against MZ, ceiling and switch replaced
# by a fixed chain of FIXED_SEGMENTS rppd segments, both on the schematic, because the fixed copy
# is written from it. make fixed_sweep runs each count of FIXED_SWEEP without mismatch and picks
# the best. make compare runs both designs, writes build/compare/table.rst and redraws
# doc/phase_margin.png.
FIXED_RZ := build/bench/sense_fixed_rz.spice
# The pick of make fixed_sweep, 287 kOhm at tt
FIXED_SEGMENTS ?= 23
FIXED_SWEEP ?= 8 12 14 16 17 18 19 20 21 22 23 24 32
COMPARE := curves/compare.toml
COMPARE_INPUTS := vin=0.01,0.02,0.05,0.1
COMPARE_JOBS := 3
comma := ,

fixed_sweep: build $(DEPS)
	rm -rf build/compare/sweep_* && mkdir -p build/compare
	for segments in $(FIXED_SWEEP); do \
		$(PYTHON) tools/fixed_nulling_netlist.py cells $(FIXED_RZ) --segments $$segments || exit 1; \
		$(SIGNOFF) sim $(COMPARE) loop_fixed_rz --schematic --corner tt,ss_cold,ff_hot,$(CROSSINGS) \
			--samples 0 --at $(COMPARE_INPUTS) -j $(COMPARE_JOBS) --out build/compare/sweep_$$segments \
			> build/compare/sweep_$$segments.log 2>&1 || { cat build/compare/sweep_$$segments.log; exit 1; }; \
	done
	$(PYTHON) tools/nulling_compare.py sweep build/compare build/compare/sweep.rst

# A missed row is a finding of the comparison, not a failed run, so signoff's exit 1 passes when
# every row reads met or missed. nulling_compare.py still fails on a run without its figures.
define compare_sim
	$(SIGNOFF) sim $(COMPARE) loop loop_fixed_rz --schematic $(2) -j $(COMPARE_JOBS) --out build/compare/$(1) \
		> build/compare/$(1).log 2>&1; status=$$?; \
	if [ $$status -eq 1 ] && grep -q ', missed on the schematic' build/compare/$(1).log && \
		! grep '^row ' build/compare/$(1).log | grep -q -v -E ', (met|missed) on the schematic'; then \
		grep ', missed on the schematic' build/compare/$(1).log | sort -u; status=0; fi; \
	[ $$status -eq 0 ] || { cat build/compare/$(1).log; exit 1; }
endef

compare: build $(DEPS)
	mkdir -p build/compare
	$(PYTHON) tools/fixed_nulling_netlist.py cells $(FIXED_RZ) --segments $(FIXED_SEGMENTS)
	$(call compare_sim,mismatch,--corner tt$(comma)ss_cold$(comma)ff_hot --samples 20 --at $(COMPARE_INPUTS) --at ibias=200n$(comma)250n$(comma)300n)
	$(call compare_sim,crossings,--corner $(CROSSINGS) --samples 0 --at $(COMPARE_INPUTS))
	$(PYTHON) tools/nulling_compare.py compare build/compare build/compare/table.rst
	$(PYTHON) tools/curves.py build doc margin

# cal_sar through the stock OpenROAD flow, routed and timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# CALIBRATION YIELD
# Outside CI. The model bench runs with mismatch samples, and the model then draws 10,000 parts a
# corner from their spread. The figures are recorded in doc/yield.rst.
YIELD_SAMPLES ?= 30

yield: build layout
	rm -rf build/yield
	$(SIGNOFF) sim $(CONFIG) model --samples $(YIELD_SAMPLES) --seed 1 --corner tt,ss_cold,ff_hot -j 3 \
		--out build/yield > build/yield.log 2>&1; \
		status=$$?; tail -n 5 build/yield.log; exit $$status
	$(PYTHON) -m model.calibration_yield build/yield --parts 10000 --seed 1 | tee build/yield.txt

# gm/ID and intrinsic-gain tables for sizing, tt and 27 C
gmid:
	rm -rf build/gmid && mkdir -p build/gmid
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gmid/
	cd build/gmid && PDK=ihp-sg13g2 ngspice -b ../../sizing/gmid_sweep.sp > sweep.log 2>&1
	$(PYTHON) sizing/gmid_plot.py build/gmid build/gmid/table.txt sizing/gmid.png
	cat build/gmid/table.txt

clean:
	rm -rf build
