# Abecurve

PYTHON ?= python3
BENCH ?= op
# every configuration in signoff/ (the locked limits file is included, not run)
CONFIGS = signoff/abecurve.toml signoff/crossings.toml $(filter-out signoff/abecurve.toml signoff/crossings.toml signoff/%.limits.toml,$(sort $(wildcard signoff/*.toml)))
CORNER ?= tt

.PHONY: all netlists layout gmid test signoff check sim crossings docs clean

all: netlists layout

# regenerate the resistor array from its generator
netlists:
	$(PYTHON) tools/gen_res.py

# every drawn cell into build/gds
layout:
	$(PYTHON) layout/abecurve.py

# gm/ID tables from the kit models
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# whole sign-off, every configuration in signoff/, after the list of what is still open
signoff: netlists layout
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# what CI runs
check: test signoff

# one bench at one corner while working
sim: netlists layout
	signoff sim signoff/abecurve.toml $(BENCH) --corner $(CORNER)

# every bench that a row uses, and each block's own bench, at the crossings that the sign-off corners do not pair
# (outside CI; its record goes in doc/crossings.rst)
crossings: netlists layout
	signoff run sweeps/crossings.toml 2>&1 | tee build/crossings.log

# plots and datasheet from the last signoff run (needs matplotlib)
docs:
	$(PYTHON) tools/plots.py --build build/signoff/abecurve --out doc/img
	$(PYTHON) tools/layout_png.py build/gds/abecurve.gds doc/img/layout.png --width 1000 --height 420
	$(PYTHON) tools/datasheet.py --build build/signoff/abecurve --out doc/datasheet.md --areas build/signoff/abecurve_top/report.json --readme README.md

clean:
	rm -rf build spec
