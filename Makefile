# Knetra: thin Make targets calling `knetra` subcommands.
#   make        the main job: every cell at the three corners into lib/<corner>/, joined into build/lib/<corner>/
#   make test   the unit tests (pytest), no long simulation
PYTHON ?= python3.11
VENV ?= .venv
KNETRA = $(VENV)/bin/knetra
CELLS = sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1
CORNERS = typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

.PHONY: all typ test extract characterise library fit drivers-report layers sample signoff pending-check runcount cells-report constraint-proof reference clean

all: layers characterise library fit constraint-proof

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

extract: $(foreach cell,$(CELLS),build/extracted/$(cell).spice)

build/extracted/%.spice:
	signoff extract signoff/knetra.toml $*

characterise: $(VENV)/.installed extract
	for corner in $(CORNERS); do for cell in $(CELLS); do \
	  $(KNETRA) characterise --cell $$cell --corner $$corner || exit 1; done; done

library: $(VENV)/.installed
	for corner in $(CORNERS); do $(KNETRA) library-join --corner $$corner || exit 1; done

FITTED = sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1
CURRENT_SOURCES = sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1

fit: $(VENV)/.installed extract
	for cell in $(FITTED); do for corner in $(CORNERS); do \
	  $(KNETRA) fit-driver --cell $$cell --corner $$corner || exit 1; \
	  $(KNETRA) fit-receiver --cell $$cell --corner $$corner || exit 1; done; done
	for cell in $(CURRENT_SOURCES); do for corner in $(CORNERS); do \
	  $(KNETRA) fit-csm --cell $$cell --corner $$corner || exit 1; done; done
	$(VENV)/bin/python tests/faults/remake_model_faults.py

drivers-report: $(VENV)/.installed
	$(KNETRA) drivers-report

layers: $(VENV)/.installed
	$(KNETRA) layers-report --out reports/layers.md

typ: $(VENV)/.installed extract
	for cell in $(CELLS); do $(KNETRA) characterise --cell $$cell --corner typ_1p20V_25C || exit 1; done

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q

sample: $(VENV)/.installed extract
	$(KNETRA) sample --cell sg13g2_dfrbp_1 --corner typ_1p20V_25C

runcount: $(VENV)/.installed
	for cell in $(CELLS); do $(KNETRA) runcount --cell $$cell || exit 1; done

cells-report: $(VENV)/.installed
	$(KNETRA) cells-report --out reports/cells.md --cells $(CELLS)

# the three flip-flops' constraint tables between their points by bracket tests; reports/constraints.md
constraint-proof: $(VENV)/.installed extract
	$(KNETRA) constraint-proof --cell sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 --corner $(CORNERS)
	$(KNETRA) constraints-report --out reports/constraints.md

pending-check: $(VENV)/.installed
	$(KNETRA) pending-check signoff/pending

signoff: extract
	signoff run signoff/knetra.toml

# the sign-off with every held-out point in the benches, where CI judges the sample of knetra/bench/heldout.py;
# the constraint proof with a search at every point, for the report's error figures
reference: $(VENV)/.installed extract
	signoff run signoff/knetra.toml -D bench_sample=all
	$(KNETRA) constraint-proof --cell sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 --corner $(CORNERS) --search
	$(KNETRA) constraints-report --out reports/constraints.md

clean:
	rm -rf build
