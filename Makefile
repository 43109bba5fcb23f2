# ----------------------------------------------------------------------------
# Makefile : benches, tests and sign-off of the 2.4 GHz LNA
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lna.toml
TYPICAL := tt_027C_1v80
BENCHES := sparam noise twotone drift powerup bias_start

.PHONY: all typical check test signoff sweep crossings cputime clean

all: typical

# ----------------------------------------------------------------------------
# Benches at typical
# ----------------------------------------------------------------------------

typical:
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $(TYPICAL) --samples 0 || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Longer sweeps, outside CI
# ----------------------------------------------------------------------------

sweep:
	$(PYTHON) sweep/source_sweep.py

crossings:
	$(PYTHON) crossings/run_crossings.py

cputime:
	$(PYTHON) runs/bench_cpu.py

clean:
	rm -rf build
