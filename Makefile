PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := signoff/ikatrimadc.limits.toml
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: setup cosim adc test pytest signoff pending clean

setup: $(VENV)/.done cosim

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# the whole macro converting at typical
adc: setup
	signoff sim signoff/ikatrimadc.toml adc --corner typical

test: setup pytest signoff

pytest: $(VENV)/.done
	$(VENV)/bin/python -m pytest -q

signoff: setup pending
	@set -e; for config in $(RUNS); do signoff run $$config; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

RTL := rtl/lfsr14.sv rtl/cfcs_correct.sv rtl/ikatrimadc_ctrl.sv rtl/ikatrimadc_logic.sv

# the logic for ngspice's d_cosim under icarus
cosim: build/cosim/ikatrimadc_cosim.vvp

build/cosim/ikatrimadc_cosim.vvp: $(RTL) tb/ikatrimadc_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s ikatrimadc_cosim -o $@ $^

clean:
	rm -rf build
