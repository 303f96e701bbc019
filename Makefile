PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/pll.toml
CORNER ?= tt
SIM = signoff sim $(CONFIG) $(1) --corner $(CORNER) --out build/sim/$(1)
BENCHES := bias pfd cp bbpd dac vi ring div outbuf osc cost

.PHONY: all venv test signoff loop loop-behav logic-image $(BENCHES) plots pending clean

all: test

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

test: venv
	$(PY) -m pytest -q tests

$(BENCHES): venv
	$(call SIM,$@)

loop: venv
	$(call SIM,loop)

build/pll_logic_cosim.vvp: rtl/*.sv
	mkdir -p build
	iverilog -g2012 -s pll_logic_cosim -o $@ rtl/pll_logic_cosim.sv rtl/pll_logic.sv rtl/pll_integral.sv rtl/pll_lock.sv

logic-image: build/pll_logic_cosim.vvp

loop-behav: build/pll_logic_cosim.vvp
	ngspice -b bench/loop_behav.sp

plots: venv
	$(PY) scripts/plot_lock.py build/sim/loop doc/lock_transient.png

signoff: venv
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
