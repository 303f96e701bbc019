PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/pll.toml
CORNER ?= tt
# one simulation for every two cores: eight runs at once on eight cores cost 1.31 times the CPU of one, four runs 1.03
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))
# one store of block runs for the whole check, planted-fault copies included
export CORDON_MEMO ?= $(CURDIR)/build/memo
SIM = signoff sim $(CONFIG) $(1) --corner $(CORNER) --out build/sim/$(1)
BENCHES := bias pfd cp bbpd dac vi ring div outbuf osc hop ripple mismatch cost model logic reset flow

LAYOUTS := pll_ring pll_bias
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv test check layout extracted layout-plots signoff loop loop-full loop-behav logic-image $(BENCHES) hop-settle crossings plots pending clean

all: test

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

test: venv
	$(PY) -m pytest -q tests

check: test extracted
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done
	@echo "pending items:"
	@cat signoff/pending

layout: $(LAYOUTS:%=build/layout/%.gds)

extracted: $(LAYOUTS:%=build/extracted/%.joined.spice)

# magic exits 0 after a script error, which stops the script before it writes the gds
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../$< < /dev/null > $*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# magic's extraction as signoff reads it, with the fingers of each array joined into lines with m
build/extracted/%.joined.spice: build/layout/%.gds
	signoff extract layout/extract.toml $*
	$(PYTHON) -m cordon.parallel build/extracted/$*.spice $@

$(BENCHES): venv extracted
	$(call SIM,$@)

loop: venv extracted
	$(call SIM,loop)

build/pll_logic_cosim.vvp: rtl/*.sv
	mkdir -p build
	iverilog -g2012 -s pll_logic_cosim -o $@ rtl/pll_logic_cosim.sv $(filter-out rtl/pll_logic_cosim.sv,$(wildcard rtl/*.sv))

logic-image: build/pll_logic_cosim.vvp

loop-behav: build/pll_logic_cosim.vvp
	ngspice -b bench/loop_behav.sp

hop-settle: venv
	signoff sim signoff/sweeps/hop_settle.toml hop_settle --corner $(CORNER) --out build/sim/hop_settle_$(CORNER)

loop-full: venv
	signoff sim signoff/sweeps/loop_full.toml loop_full --corner $(CORNER) --out build/sim/loop_full_$(CORNER)

crossings: venv
	$(PY) scripts/crossings.py

MODEL_RUN = build/sim/model/spec/model/tt

# klayout's python module renders the gds
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-plots: layout
	$(foreach cell,$(LAYOUTS),$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/$(cell).gds doc/$(cell).png &&) true

plots: venv
	$(PY) scripts/plot_lock.py build/sim/loop_full_tt doc/lock_transient.png
	$(PY) scripts/plot_noise.py $(MODEL_RUN)/params.json $(MODEL_RUN)/noise.json doc/phase_noise.png --codes $(MODEL_RUN)/codes.json

signoff: venv extracted
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
