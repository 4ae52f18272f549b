# geopulsedriver build and benches

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/driver.toml
CORNER ?= tt
CORNERS := tt ss_cold ff_hot

.PHONY: all deps cosim venv test pulse dnl test_open test_nominal bench corners signoff clean \
	review-preset review-duty review-low-code review-phase review-loss

all: deps cosim venv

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

# design review runs, each recorded in doc/review_runs.rst
# signoff sim runs every row of a bench, so the pulse targets also run its 2.7 V and code 1 rows.
review-preset: all
	signoff sim $(CONFIG) pulse --corner $(CORNER) --at force=1 --at force_high=0 --out build/review/preset_low
	signoff sim $(CONFIG) pulse --corner $(CORNER) --at force=1 --at force_high=1 --out build/review/preset_high

review-duty: all
	signoff sim $(CONFIG) pulse --corner ff_hot --at duty=0.49,0.51 --out build/review/duty

review-low-code: all
	signoff sim $(CONFIG) pulse --corner $(CORNER) --at code=1 --out build/review/low_code

review-phase: all
	signoff sim $(CONFIG) phase_gen --corner tt,ss_cold,ff_hot --out build/review/phase

review-loss: all
	signoff sim $(CONFIG) clock_loss vddl_loss --corner tt,ss_cold,ff_hot --out build/review/loss

clean:
	rm -rf build
