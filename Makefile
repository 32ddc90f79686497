# ----------------------------------------------------------------------
# Makefile              Build, test and tap codes of the equalizer
# ----------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
LAYOUT_GDS := build/gds/delay_line.gds
DEVICE_GDS := build/gds/delay_line_devices.gds
MODEL_OSDI := build/model/equalizer.osdi
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= typical
TARGET_GHZ ?= 5

.PHONY: all logic layout model routed layout_plot flow test pytest signoff codes amplitude channel crossed mismatch plots clean

all: logic layout model routed

# ----------------------------------------------------------------------
# Logic: simulation image for d_cosim and gate netlist
# ----------------------------------------------------------------------

logic:
	$(MAKE) -C logic

# ----------------------------------------------------------------------
# Layout: kit PCells, then the drawn delay line
# ----------------------------------------------------------------------

layout: $(LAYOUT_GDS)

$(DEVICE_GDS): layout/devices.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/devices.py $@

$(LAYOUT_GDS): layout/delay_line.py $(DEVICE_GDS)
	$(PYTHON) layout/delay_line.py $(DEVICE_GDS) $@

layout_plot: $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py $(LAYOUT_GDS) doc/delay_line_layout.png

# ----------------------------------------------------------------------
# Verilog-A model, compiled for ngspice
# ----------------------------------------------------------------------

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/equalizer.va
	mkdir -p build/model
	openvaf model/equalizer.va -o $@

# ----------------------------------------------------------------------
# Logic through the stock OpenROAD flow, into build/flow
# ----------------------------------------------------------------------

# The flow places and routes the gate netlist that logic/ synthesises. Its
# final netlist is written as SPICE on the kit's cells, which the
# power-down bench runs; the flow bench reads its reports.
FLOW_V := build/flow/results/ihp-sg13g2/equalizer_control/base/6_final.v
FLOW_IN := build/logic/equalizer_control_gates.v $(wildcard flow/*)

routed: logic
	$(MAKE) --no-print-directory $(FLOW_V)
	$(MAKE) -C logic routed

$(FLOW_V): $(FLOW_IN)
	flow/run.sh

flow: routed
	$(PYTHON) -m benches.flow

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: pytest signoff

# tests/test_layout_ties.py reads the drawn line
pytest: $(LAYOUT_GDS)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the line's checks overlap the
# equalizer's simulations; each log is printed once both have ended.
signoff: all
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    log=build/signoff_$$(basename $$config .toml).log; \
	    echo "== signoff run $$config"; \
	    cat $$log; \
	    tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------
# Tap codes for a notch
# ----------------------------------------------------------------------

# From the fit that the last notch run stored for the corner, in
# seconds; CHECK=1 also runs the notch bench on transistors at that corner.
# TEMP picks a fit at another temperature, and CALIBRATION a part's weight
# readings taken at that corner and temperature.
codes:
	@$(PYTHON) -m model.codes "$(TARGET_GHZ)" "$(CORNER)" \
	    $(if $(TEMP),--temp "$(TEMP)") $(if $(CALIBRATION),--calibration "$(CALIBRATION)")
	@if [ "$(CHECK)" = 1 ]; then \
	    $(MAKE) --no-print-directory all && \
	    NOTCH_TARGETS_GHZ=$(TARGET_GHZ) signoff sim signoff/equalizer.toml notch --corner $(CORNER) \
	        $(if $(TEMP),--at temp=$(TEMP)); \
	fi

# ----------------------------------------------------------------------
# Notch and compression against input amplitude (not part of CI)
# ----------------------------------------------------------------------

# signoff sim reports the notch rows as not measured in this mode, so its
# status is ignored and the run must leave a fresh doc/amplitude.csv instead
amplitude: all
	@mkdir -p build && touch build/amplitude.start
	-NOTCH_SWEEP=amplitude signoff sim signoff/equalizer.toml notch --corner typical --at temp=27 \
	    --out build/signoff/amplitude
	@test doc/amplitude.csv -nt build/amplitude.start || \
	    { echo "error: the amplitude sweep wrote no doc/amplitude.csv" >&2; exit 1; }

# ----------------------------------------------------------------------
# PRBS through a multimode fibre and the equalizer model (not part of CI)
# ----------------------------------------------------------------------

# Each corner fits its own model from its block simulations, so the two
# runs share nothing and go side by side. Slow is taken at 85 C, where the
# last tap's bandwidth is lowest. Their status is ignored as for the
# amplitude sweep, and the record holds each corner's figures or its
# failure; make fails with it.
CHANNEL_RUNS := build/signoff/channel_typical build/signoff/channel_slow

channel: all
	rm -rf $(CHANNEL_RUNS)
	-NOTCH_SWEEP=channel signoff sim signoff/equalizer.toml notch --corner typical --at temp=27 \
	    --out build/signoff/channel_typical > build/channel_typical.log 2>&1 & \
	NOTCH_SWEEP=channel signoff sim signoff/equalizer.toml notch --corner slow --at temp=85 \
	    --out build/signoff/channel_slow > build/channel_slow.log 2>&1; \
	wait; cat build/channel_typical.log build/channel_slow.log
	$(PYTHON) -m benches.channel record $(addsuffix /spec/notch/*,$(CHANNEL_RUNS))

clean:
	rm -rf build
	$(MAKE) -C logic clean

# ----------------------------------------------------------------------
# Notch over mismatch, nominal and calibrated codes (not part of CI)
# ----------------------------------------------------------------------

# The nominal notch bench at each corner stores the fit that the samples
# read, and at typical -20 C and 85 C the fits on which a 27 C calibration's
# corrections are scored. The four run at once. The notch bench's status is
# ignored, because the typical-only rows are judged at the fast corner too
# when the corner is forced, and each stored fit is checked instead. A
# sample fails when any of its calibrated figures is missing, so the status
# of the sample runs is ignored and the record holds what each one left;
# make fails with it. The two corners' samples run at once, JOBS each.
# SAMPLES and JOBS set the size and the cores.
SAMPLES       ?= 10
JOBS          ?= 4
MISMATCH_SEED ?= 20260
MISMATCH_RUNS := build/signoff/mismatch_typical build/signoff/mismatch_fast
MISMATCH_FITS := typical:27 typical:-20 typical:85 fast:-20

# numpy's BLAS takes one thread a sample, as ngspice does
mismatch: export OMP_NUM_THREADS = 1
mismatch: export OPENBLAS_NUM_THREADS = 1
mismatch: all
	rm -rf $(MISMATCH_RUNS)
	for fit in $(MISMATCH_FITS); do \
	    corner=$${fit%%:*}; temp=$${fit#*:}; \
	    rm -f build/model/fits/$${corner}_$${temp}C.json; \
	    signoff sim signoff/equalizer.toml notch --corner $$corner --at temp=$$temp \
	        --out build/signoff/mismatch_nominal_$${corner}_$$temp > build/mismatch_nominal_$${corner}_$$temp.log 2>&1 & \
	done; wait
	for fit in $(MISMATCH_FITS); do \
	    corner=$${fit%%:*}; temp=$${fit#*:}; \
	    test -f build/model/fits/$${corner}_$${temp}C.json \
	        || { cat build/mismatch_nominal_$${corner}_$$temp.log; exit 1; }; \
	done
	signoff sim signoff/mismatch/record.toml mismatch --corner typical --at temp=27 \
	    --samples $(SAMPLES) --seed $(MISMATCH_SEED) -j $(JOBS) --out build/signoff/mismatch_typical \
	    > build/mismatch_typical.log 2>&1 & \
	signoff sim signoff/mismatch/record.toml mismatch --corner fast --at temp=-20 \
	    --samples $(SAMPLES) --seed $(MISMATCH_SEED) -j $(JOBS) --out build/signoff/mismatch_fast \
	    > build/mismatch_fast.log 2>&1 & \
	wait; cat build/mismatch_typical.log build/mismatch_fast.log
	$(PYTHON) -m benches.mismatch record build/signoff/mismatch_typical/spec/mismatch/*/ \
	    build/signoff/mismatch_fast/spec/mismatch/*/
	$(PYTHON) -m doc.mismatch_table

# ----------------------------------------------------------------------
# Datasheet plots from the last sign-off run
# ----------------------------------------------------------------------

plots: $(LAYOUT_GDS)
	$(PYTHON) -m doc.plots

# ----------------------------------------------------------------------
# Crossed corners, run once outside CI (doc/design_notes.rst records them)
# ----------------------------------------------------------------------

crossed: all
	signoff run signoff/crossed/corners.toml > build/crossed.log 2>&1; cat build/crossed.log
