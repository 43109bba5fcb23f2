# ----------------------------------------------------------------------------
# Makefile : benches, tests and sign-off of the 2.4 GHz LNA
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/lna.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL    := tt_027C_1v80
BENCHES    := sparam noise twotone drift powerup bias_start

.PHONY: all typical check test signoff sweep crossings cputime gate-path layout layout-plot clean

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

check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, even after one has failed.
signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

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

cputime: layout
	$(PYTHON) runs/bench_cpu.py

gate-path: layout
	$(PYTHON) runs/gate_path.py

clean:
	rm -rf build
