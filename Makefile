# ebterm build

VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/.ready
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)

CELLS := eb_rterm_s
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/cells/%.lef) build/lef/site/ebterm_site.lef

CASES := $(sort $(wildcard tests/cases/*.shape))
JOBS ?= $(shell nproc)

.PHONY: all setup gds lef views res res-proof cases test pytest signoff clean

all: views res
	@echo "views:"
	@for cell in $(CELLS); do echo "  build/gds/$$cell.gds  cells/$$cell/$$cell.lef  cells/$$cell/$$cell.spice  cells/$$cell/$$cell.v"; done
	@echo "  lef/ebterm_site.lef"
	@echo "  build/res/report.csv"

# virtual environment on the kit's Python, so klayout comes from the system site
setup: $(SETUP)

$(SETUP): pyproject.toml
	@test -n "$(PYTHON_EXE)" || { echo "setup: PYTHON_EXE must name the Python that carries the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-deps -e .
	$(PYTHON) -c "import klayout.db, numpy, scipy, pytest"
	@touch $@

gds: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.py ebterm/layout/template.py | $(SETUP)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r $< -rd out=$@

lef: $(LEF)

build/lef/cells/%.lef: build/gds/%.gds ebterm/layout/lef.py | $(SETUP)
	@mkdir -p $(@D)
	$(PYTHON) -m ebterm.layout.lef cell $< -o $@

build/lef/site/ebterm_site.lef: ebterm/layout/lef.py ebterm/layout/template.py | $(SETUP)
	@mkdir -p $(@D)
	$(PYTHON) -m ebterm.layout.lef site -o $@

views: gds lef

# the solver's timing is by CPU time on one core
res: build/res/report.csv

build/res/report.csv: $(CASES) $(wildcard ebterm/res/*.py) decks/res_extract.lylvs | $(SETUP)
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m ebterm.res.report $(CASES) -o $@ -j $(JOBS)

res-proof: build/res/report.csv | $(SETUP)
	$(PYTHON) -m ebterm.res.proof build/res/report.csv --misses tests/cases/misses.txt

cases: | $(SETUP)
	$(PYTHON) tests/cases/make_cases.py

pytest: | $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/ebterm.toml

test: pytest views res-proof
	signoff run signoff/ebterm.toml

clean:
	rm -rf build
