# ----------------------------------------------------------------------------
# Makefile : benches, tests and sign-off of the 2.4 GHz LNA
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/lna.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL    := tt_027C_1v80
BENCHES    := sparam noise twotone drift powerup bias_start

.PHONY: all typical check test model signoff sweep crossings cputime gate-path gate-resistance gate-capacitance coupling coil-margin linearity plots layout layout-plot clean

all: typical

# ----------------------------------------------------------------------------
# Benches at typical
# ----------------------------------------------------------------------------

typical: layout
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $(TYPICAL) --samples 0 || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: test model layout signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, even after one has failed.
signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

MODEL_CASES := tests/cases/model
MODEL_BAD   := $(foreach bad,not_a_number missing_name unknown_name repeated_name \
                   not_finite negative,$(MODEL_CASES)/bad_$(bad).params)

# The typical case must pass, and a missing file and every bad parameter file
# must stop the testbench with the model's own message.
model:
	model/build.sh build/model lna_model_tb
	build/model/Vlna_model_tb +verilator+quiet \
	    +lna_params=$(MODEL_CASES)/lna_typical.params >build/model/typical.log 2>&1; \
	    status=$$?; cat build/model/typical.log; \
	    test $$status -eq 0 && grep -qx 'failures = 0' build/model/typical.log
	@for case in $(MODEL_BAD); do \
	    test -f $$case || { echo "model: $$case is missing"; exit 1; }; \
	done
	@rm -f build/model/absent.params
	@for case in build/model/absent.params $(MODEL_BAD); do \
	    if build/model/Vlna_model_tb +verilator+quiet +lna_params=$$case \
	            >build/model/bad_case.log 2>&1; then \
	        echo "model: $$case was accepted"; exit 1; \
	    fi; \
	    grep -m1 'lna_model: ' build/model/bad_case.log \
	        || { echo "model: $$case stopped without the model's message"; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Layout of the drawn core
# ----------------------------------------------------------------------------

layout:
	mkdir -p build/layout
	rm -f build/layout/lna_core.gds
	cd build/layout && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/lna_core.tcl </dev/null >magic.log 2>&1 \
	    && test -s lna_core.gds || { tail -5 magic.log; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

# ----------------------------------------------------------------------------
# Longer sweeps, outside CI
# ----------------------------------------------------------------------------

sweep:
	$(PYTHON) sweep/source_sweep.py

crossings: layout
	$(PYTHON) crossings/run_crossings.py

# CI_MINUTES, the wall time of one clean-clone .ci/run, goes into the record.
cputime: layout
	$(PYTHON) runs/bench_cpu.py $(if $(CI_MINUTES),--ci-minutes $(CI_MINUTES))

gate-path: layout
	$(PYTHON) runs/gate_path.py

gate-resistance: layout
	$(PYTHON) runs/gate_resistance.py

gate-capacitance: layout
	$(PYTHON) runs/gate_capacitance.py

coupling: layout
	$(PYTHON) runs/coupling.py

coil-margin: layout
	$(PYTHON) runs/coil_margin.py

linearity: layout
	$(PYTHON) runs/linearity.py

# The linearity plot reads runs/linearity.csv, which make linearity writes.
plots: layout
	$(PYTHON) runs/plots.py

clean:
	rm -rf build
