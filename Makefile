SIGNOFF ?= signoff
CONFIG := signoff/luzsensetrim.toml
PYTHON ?= python3
RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

COSIM := build/cosim/cal_sar_cosim.so
OPEN_LOOP := build/bench/sense_open.spice
LOCAL_LOOP := build/bench/sense_local.spice
TRIM_TRANSFER := build/bench/sense_trim.spice

.PHONY: all build layout merged png rules check test signoff gmid crossings mismatch curves flow yield clean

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
# Outside CI. The loop comparison of the tracking MZ with a fixed resistor runs on the schematic,
# because the fixed-resistor copy is written from it. The offset histograms read the runs of
# make mismatch, and the drift reads those of make yield.
FIXED_RZ := build/bench/sense_fixed_rz.spice

$(FIXED_RZ): cells/opamp.spice cells/core.spice cells/sense_top.spice tools/fixed_nulling_netlist.py tools/open_loop_netlist.py tools/subcircuits.py
	$(PYTHON) tools/fixed_nulling_netlist.py cells $@

curves: build layout $(FIXED_RZ) $(DEPS)
	$(SIGNOFF) sim curves/curves.toml openloop_curve step trim_curve --corner tt,ss_cold,ff_hot --samples 0 \
		-j $(JOBS) --out build/curves > build/curves.log 2>&1 || { cat build/curves.log; exit 1; }
	$(SIGNOFF) sim curves/curves.toml loop loop_fixed_rz --schematic --corner tt,ss_cold,ff_hot --samples 0 --at vin=0.01,0.05,0.1 \
		-j $(JOBS) --out build/curves_schematic > build/curves_schematic.log 2>&1 || { cat build/curves_schematic.log; exit 1; }
	cat build/curves.log build/curves_schematic.log
	$(PYTHON) tools/curves.py build doc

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
