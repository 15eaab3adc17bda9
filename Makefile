# moina: benches, tables and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/moina.toml
BENCHES := ac noise sp power function iip3
SPICE := $(wildcard spice/*.spice)

.PHONY: run check test signoff install netlists tables crossings rules clean

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# every bench at tt, then the results table
run: install
	$(PYTHON) tools/results.py --config $(CONFIG) --corner tt $(BENCHES)

check: test signoff

test:
	$(PYTHON) spice/repeat.py --check $(SPICE)
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

netlists:
	$(PYTHON) spice/repeat.py $(SPICE)

tables:
	$(PYTHON) tables/sweep.py

# LU.b and wide-metal spacing on the drawn core
rules:
	$(PYTHON) layout/rules.py build/gds/moina_core.gds --cell moina_core

# the ac bench at the crossings of the specification's ranges, outside CI
crossings: install
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
