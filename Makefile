# geopulsedriver build and benches

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/driver.toml
CORNER ?= tt
CORNERS := tt ss_cold ff_hot

.PHONY: all cosim venv test pulse dnl test_open test_nominal bench corners signoff clean

all: cosim venv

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

test: venv
	$(PYTHON) -m pytest -q tests

# one bench at one corner
pulse dnl test_open test_nominal: all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

corners: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; done

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
