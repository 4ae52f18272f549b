# geopulsedriver build and benches

PYTHON_SYSTEM ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/driver.toml
REVIEW := benches/review.toml
CORNER ?= tt
CORNERS := tt,ss_cold,ff_hot

.PHONY: all deps cosim venv layout layout-png test pulse dnl test_open test_nominal bench corners signoff clean \
	model logic flow figures \
	review-preset review-duty review-loads review-phase review-loss review-first-edge review-gap review-edges review-powerup \
	mismatch crossings single-faults

all: deps cosim venv layout

# system packages the build needs
deps:
	@dpkg -s python3-venv >/dev/null 2>&1 || { apt-get update -q && apt-get install -y -q python3-venv; }

# controller compiled for d_cosim
cosim: build/cosim/drv_ctrl

build/cosim/drv_ctrl: rtl/drv_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# measurement environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# drawn bridge and sink, their extracted netlists with the parallel fingers merged for the driver benches, and their LEF views
layout: build/layout/hfcs_bridge.gds build/layout/hfcs_bridge_merged.spice build/layout/hfcs_bridge.lef \
	build/layout/dac_sink.gds build/layout/dac_sink_merged.spice build/layout/dac_sink.lef

build/layout/hfcs_bridge.gds: layout/hfcs_bridge.py layout/drawing.py
	$(PYTHON_EXE) layout/hfcs_bridge.py

build/layout/dac_sink.gds: layout/dac_sink.py layout/drawing.py circuits/dac_sink.spice
	$(PYTHON_EXE) layout/dac_sink.py

build/layout/hfcs_bridge_merged.spice: build/layout/hfcs_bridge.gds layout/merge_fingers.py circuits/hfcs_bridge.spice
	signoff extract signoff/bridge.toml hfcs_bridge
	$(PYTHON_SYSTEM) layout/merge_fingers.py build/extracted/hfcs_bridge.spice $@ --schematic circuits/hfcs_bridge.spice

# Coupling capacitors under 0.1 fF (447 of the sink's 1429, 0.02 pF together) are dropped. With them,
# the pulse bench's operating point at tt fell back to a transient one that did not finish.
build/layout/dac_sink_merged.spice: build/layout/dac_sink.gds layout/merge_fingers.py circuits/dac_sink.spice
	signoff extract -D netlist= signoff/sink.toml dac_sink
	$(PYTHON_SYSTEM) layout/merge_fingers.py build/extracted/dac_sink.spice $@ --schematic circuits/dac_sink.spice --smallest 1e-16

build/layout/%.lef: build/layout/%.gds layout/write_lef.sh
	sh layout/write_lef.sh $*

# layout pictures for the docs, committed
layout-png: build/layout/hfcs_bridge.gds build/layout/dac_sink.gds
	$(PYTHON_EXE) layout/picture.py hfcs_bridge
	$(PYTHON_EXE) layout/picture.py dac_sink

test: venv
	$(PYTHON) -m pytest -q tests

# one full-scale pulse at one corner
# The corner's own supply is given with --at, so that the stretch row's 2.7 V run does not come along.
VDD_tt := 3.6
VDD_ss_cold := 3.0
VDD_ff_hot := 5.5

pulse: all
	@test -n "$(VDD_$(CORNER))" || { echo "error: CORNER must be tt, ss_cold or ff_hot"; exit 1; }
	@echo "== pulse bench at $(CORNER), $(VDD_$(CORNER)) V: whole driver, code 255, 10 us cathodic, 2 us interphase, 10 us anodic"
	@echo "== one ngspice run of several minutes on one core; the figures follow when it ends"
	signoff sim $(CONFIG) pulse --corner $(CORNER) --at vdd=$(VDD_$(CORNER)) --out build/pulse/$(CORNER)

# one bench at one corner, or at the three sign-off corners
dnl test_open test_nominal: all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/$@/$(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/$(BENCH)/$(CORNER)

# real-number model: block figures, 100-pulse drift and the short transistor window at one corner
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# controller's self-checking bench and reset test in Icarus
logic: venv
	$(PYTHON) -m analysis.logic

# controller through the stock OpenROAD flow: routing violations, slack at slow and fast, power at typical
flow:
	sh flow/run_flow.sh

# datasheet plots from the last sign-off run of the driver, committed
figures: venv
	$(PYTHON) -m analysis.figures build/signoff/driver doc

corners: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNERS) --out build/corners/$(BENCH)

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml
	signoff run signoff/bridge.toml
	signoff run signoff/sink.toml

# design review runs, each recorded in doc/review_runs.rst
review-preset: all
	signoff sim $(REVIEW) pulse_forced --corner $(CORNER) --at force=1 --at force_high=0 --out build/review/preset_low
	signoff sim $(REVIEW) pulse_forced --corner $(CORNER) --at force=1 --at force_high=1 --out build/review/preset_high

review-duty: all
	signoff sim $(CONFIG) pulse --corner ff_hot --at vdd=5.5 --at duty=0.49,0.51 --out build/review/duty

review-loads: all
	signoff sim $(CONFIG) pulse --corner $(CORNER) --at vdd=$(VDD_$(CORNER)) --at rload=500,2k --out build/review/loads

review-phase: all
	signoff sim $(CONFIG) phase_gen --corner $(CORNERS) --out build/review/phase

review-loss: all
	signoff sim $(CONFIG) clock_loss vddl_loss --corner $(CORNERS) --out build/review/loss
	signoff sim $(CONFIG) clock_loss --corner $(CORNERS) --at clock_hold=1 --out build/review/loss_high

review-first-edge: all
	signoff sim $(REVIEW) first_edge --corner $(CORNERS) --schematic --out build/review/first_edge
	signoff sim $(REVIEW) first_edge --corner tt --at rload=500,1.5k,2k --schematic --out build/review/first_edge_loads

review-gap: all
	signoff sim $(REVIEW) conduction_gap --corner $(CORNERS) --schematic --out build/review/gap

# first edges of the short pulse on other loads, and with no capacitance at the pins
review-edges: all
	signoff sim $(CONFIG) short_pulse --corner tt --at rload=500,1.5k,2k --out build/review/edge_loads
	signoff sim $(CONFIG) short_pulse --corner $(CORNERS) --at cpin=0 --out build/review/edge_no_pins
	signoff sim signoff/crossings.toml short_pulse --corner slow_hot,fast_passives_high --at cpin=0 \
		--out build/review/edge_no_pins_crossings

# the first pulse after a fast power-up, sent sooner than the datasheet's wait
review-powerup: all
	signoff sim $(CONFIG) powerup_pulse --corner $(CORNERS) --at wait=5u,10u,20u --out build/review/powerup

# single-fault safety: every case at tt, those of least margin at ss_cold and ff_hot, outside CI
JOBS ?= 2
single-faults: all
	$(PYTHON) -m analysis.single_faults --jobs $(JOBS)

# mismatch of the matched blocks at every sign-off corner
mismatch: all
	signoff sim $(CONFIG) dnl comply_comp --corner $(CORNERS) --samples 30 --out build/review/mismatch

# each block's shortest bench at the crossings of the ranges
crossings: all
	signoff sim $(REVIEW) level_shift phase_gen comply_comp hfcs_bridge bridge_switches dnl \
		--corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high --out build/review/crossings

clean:
	rm -rf build
