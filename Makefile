# moina: benches, tables and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/moina.toml
BENCHES := ac noise sp power function iip3
SPICE := $(wildcard spice/*.spice)
CORE := signoff/moina_core.toml

.PHONY: run check test signoff install netlists tables crossings clean gds extracted layout_png

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# every bench at tt, then the results table
run: install
	$(PYTHON) tools/results.py --config $(CONFIG) --corner tt $(BENCHES)

check: test signoff

test:
	$(PYTHON) spice/repeat.py --check $(SPICE)
	$(PYTHON) -m pytest -q tests

signoff: extracted
	@set -e; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

# the drawn core, from the kit's PCells and layout/draw_core.py
gds:
	$(PYTHON) layout/draw_core.py

# Magic's netlist of the core, and our own copy of it with pre_layout=1 on every
# MOS device, because Magic's rules for this kit leave out the in-device contact
# and Metal1 to gate capacitance that pre_layout=0 expects an extractor to add.
# own= clears the configuration's extracted key, since with the key set signoff
# extract hands back our own netlist instead of extracting the GDS.
extracted: gds
	$(SIGNOFF) extract -D own= $(CORE) moina_core
	sed '/ sg13_lv_[np]mos /s/pre_layout=0/pre_layout=1/' build/extracted/moina_core.spice \
		> build/extracted/moina_core_own.spice

layout_png: gds
	$(PYTHON) layout/plot_core.py build/gds/moina_core.gds doc/moina_core_layout.png

netlists:
	$(PYTHON) spice/repeat.py $(SPICE)

tables:
	$(PYTHON) tables/sweep.py

# the ac bench at the crossings of the specification's ranges, outside CI
crossings: install
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
