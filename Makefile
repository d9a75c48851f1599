PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := signoff/ikatrimadc.limits.toml
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: setup cosim adc adc-inputs adc-mismatch sarcomp-stop test pytest signoff pending clean layout layout-png crossed plots model-margins

setup: $(VENV)/.done cosim

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# the whole macro converting at typical
adc: setup layout
	signoff sim signoff/ikatrimadc.toml adc --corner typical

# pytest runs beside the sign-off; both take the model's binary from one build
test: setup
	@$(MAKE) --no-print-directory -j 3 --output-sync=target pytest signoff

pytest: $(VENV)/.done model-sim
	$(VENV)/bin/python -m pytest -q

# The configurations run side by side, each printing its report when it ends, so the short
# analog ones finish within the models configuration's run.
signoff: setup layout model-sim pending
	@$(MAKE) --no-print-directory --keep-going --output-sync=target -j $(words $(RUNS)) $(RUNS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

RTL := rtl/lfsr14.sv rtl/cfcs_correct.sv rtl/ikatrimadc_ctrl.sv rtl/ikatrimadc_logic.sv

# the logic for ngspice's d_cosim under icarus
cosim: build/cosim/ikatrimadc_cosim.vvp

build/cosim/ikatrimadc_cosim.vvp: $(RTL) tb/ikatrimadc_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s ikatrimadc_cosim -o $@ $^

# the logic with the real-number model, for long captures
MODEL := model/ikatrimadc_model.sv model/ikatrimadc_run.sv

.PHONY: model-sim

model-sim: build/model/ikatrimadc_run

build/model/ikatrimadc_run: $(RTL) $(MODEL)
	mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -j 2 \
		--top-module ikatrimadc_run -Mdir build/model/obj -o ../ikatrimadc_run $^

# ota, cmfb, mdac and sardac from the kit's pcells
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# pictures of the drawn core and sar dac for the documents
layout-png: layout
	klayout -zz -r layout/png.py

# the whole macro with the deck's further sets of eight inputs at every corner, recorded in
# doc/adc_inputs.rst, failures too
adc-inputs: setup layout
	-signoff sim signoff/ikatrimadc.toml adc --corner typical,slow_cold,fast_hot --at input_set=1,2,3 \
		-j 3 --out build/adc_inputs
	$(VENV)/bin/python benches/adc_inputs.py build/adc_inputs

# the sar comparator alone at typical, strobed near balance for 300 us; it stopped the simulator
# in under a second before the comparator's tail was changed, and now runs through (design notes)
SPICE_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
sarcomp-stop:
	mkdir -p build/sarcomp_stop
	printf '.lib %s/models/cornerMOSlv.lib mos_tt\n.lib %s/models/cornerRES.lib res_typ\n.lib %s/models/cornerCAP.lib cap_typ\n.temp 27\n' \
		$(SPICE_MODELS) $(SPICE_MODELS) $(SPICE_MODELS) > build/sarcomp_stop/header.spice
	{ echo 'set num_threads=1'; echo 'set norefvalue'; for f in $(SPICE_MODELS)/osdi/*.osdi; do echo "osdi $$f"; done; } \
		> build/sarcomp_stop/.spiceinit
	-cd build/sarcomp_stop && ngspice -b ../../benches/sarcomp_stop.sp > run.log 2>&1
	grep -E 'Timestep too small|end_time|Accepted' build/sarcomp_stop/run.log

# the whole macro at three mismatch samples, recorded in doc/adc_mismatch.rst
adc-mismatch: setup layout
	-signoff sim signoff/ikatrimadc.toml adc --corner typical --samples 3
	$(VENV)/bin/python benches/adc_mismatch.py

# crossings of process, supply and temperature outside ci, recorded in doc/crossed_corners.rst
crossed:
	crossed/run.sh

.PHONY: logic flow

# the logic's self-checking bench around the model and its reset test, in icarus
logic:
	benches/logic.sh

# the logic through the kit's stock openroad flow, with slack at the slow and fast corners
flow:
	benches/flow.sh

# a characterisation at typical on the extracted core, through the model bench
CHARACTERISED := build/char/spec/model/typical/char/model.params

$(CHARACTERISED): | setup layout model-sim
	signoff sim signoff/ikatrimadc.toml model --corner typical --samples 0 --out build/char

# the datasheet's plots of the model: trimmed spectra, dnl and inl, residue transfer
plots: $(CHARACTERISED) layout-png
	$(VENV)/bin/pip install -q -e ".[plot]"
	$(VENV)/bin/python -m ikatrim.plots $(CHARACTERISED)

# the model with +-10 mV of mdac offset and with the comparator at its noise limit,
# recorded in doc/model_margins.rst
model-margins: $(CHARACTERISED)
	$(VENV)/bin/python -m ikatrim.margins $(CHARACTERISED) \
		--source "the model bench's characterisation at typical (make model-margins)"

clean:
	rm -rf build
