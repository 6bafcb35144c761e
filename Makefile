# Abecurve

PYTHON ?= python3
BENCH ?= op
# every configuration in signoff/ (the locked limits file is included, not run)
CONFIGS = signoff/abecurve.toml signoff/crossings.toml $(filter-out signoff/abecurve.toml signoff/crossings.toml signoff/%.limits.toml,$(sort $(wildcard signoff/*.toml)))
CORNER ?= tt

.PHONY: all netlists layout gmid test signoff check sim crossings spread docs clean

all: netlists layout

# regenerate the resistor array, the feedback string and the selector's switch tree
netlists:
	$(PYTHON) tools/gen_res.py
	$(PYTHON) tools/gen_fb.py
	$(PYTHON) tools/gen_mtrim.py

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
	signoff run sweeps/crossings.toml $(if $(JOBS),-j $(JOBS)) 2>&1 | tee build/crossings.log

# untrimmed Vref spread over 100 fixed-seed samples of bench op at tt on the extracted
# leaves (outside CI; record in doc/design_notes.rst): the sample sigma of vref_mv from the
# run's values.csv and its one-sided 95% upper bound sigma sqrt((n - 1) / chi2_0.05(n - 1)),
# the chi-square quantile by Wilson and Hilferty (77.05 at 99 degrees). JOBS=3 limits the cores.
SPREAD_OUT = build/signoff/spread
spread: netlists layout
	signoff sim signoff/abecurve.toml op --corner tt --samples 100 --out $(SPREAD_OUT) $(if $(JOBS),-j $(JOBS))
	@$(PYTHON) -c 'import csv, re, statistics; \
	row = [r for r in csv.DictReader(open("$(SPREAD_OUT)/spec/values.csv")) if r["row"] == "vref_sigma"][0]; \
	n = int(re.search(r"sigma of (\d+) samples", row["where"]).group(1)); sigma = float(row["value"]); net = row["netlist"]; \
	z = statistics.NormalDist().inv_cdf(0.05); k = n - 1; chi2 = k * (1 - 2 / (9 * k) + z * (2 / (9 * k)) ** 0.5) ** 3; \
	print(f"vref_mv over {n} samples ({net}): sigma {sigma:.3f} mV, one-sided 95% upper bound {sigma * (k / chi2) ** 0.5:.3f} mV (chi2_0.05({k}) = {chi2:.2f})")'

# plots and datasheet from the last signoff run (needs matplotlib)
docs:
	$(PYTHON) tools/plots.py --build build/signoff/abecurve --out doc/img
	$(PYTHON) tools/layout_png.py build/gds/bgr_ref.gds doc/img/layout.png --width 1000 --height 420
	$(PYTHON) tools/datasheet.py --build build/signoff/abecurve --out doc/datasheet.md --areas build/signoff/abecurve_top/report.json --readme README.md

clean:
	rm -rf build spec
