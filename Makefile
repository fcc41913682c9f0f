# ufabench: make setup ; make ; make test        (README.md explains each target)
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME
export TMPDIR ?= /tmp

PYTHON ?= python3.11
VENV   := .venv
UFA    := $(VENV)/bin/python -m ufabench
JOBS   ?= $(shell nproc)
CELLS  ?=
ADDERS  = $(notdir $(wildcard cells/ufa_fa_*))
BENCHED = $(filter %_1,$(ADDERS)) ufa_xor2_6t_1 ufa_xnor2_1
BLOCKS  = $(notdir $(patsubst %/,%,$(dir $(wildcard blocks/*/config.mk))))
# What CI characterises and benches (tests/conftest.py reads these two lines): the Liberty of
# CI_CELLS is regenerated and compared with lib/, the other cells' by fingerprint; CI_BENCH
# goes through the whole bench. CI_CELLS: the cheapest cells to characterise, as many as keep
# the cells stage of .ci/run within its budget (brief.yaml, fig.stage_cells) with room to
# spare: drive 1 and 2 of the XOR, XNOR and majority cells, New-14T and 16T drive 1 (char CPU
# on 2 cores in the .ci/run on a clean clone of 37e8df8: 30-91 s each for the first six,
# 196 and 228 s for the adders). That run also had SS16T drive 2 (302 s): the cells stage
# took 1558 s of its 1600 s, so it left again.
CI_CELLS = ufa_maj3_1 ufa_maj3_2 ufa_xor2_6t_1 ufa_xor2_6t_2 ufa_xnor2_1 ufa_xnor2_2 ufa_fa_n14t_1 ufa_fa_16t_1
CI_BENCH = ufa_fa_cmos28_1
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV   := .venv-kpex

.PHONY: all setup tools layout access drc lvs extract sim kitxor admit build bench size lib char-accuracy power-check datasheets array block blocks-report waves report unmet release ci-flow test clean help

all: build array report

help:
	@grep -E '^[a-z]+:.*## ' Makefile | sed 's/:.*## /\t/'

setup: tools $(VENV)/.setup-done $(KPEX_VENV)/.setup-done  ## install what the project needs (idempotent)

tools:  ## check every tool the flow calls; apt-get what Debian packages and is missing (scripts/setup-tools.sh)
	@sh scripts/setup-tools.sh $(PYTHON)

$(VENV)/.setup-done: pyproject.toml
	@test -d $(PDK_ROOT)/$(PDK)/libs.tech || { echo "setup: no $(PDK) under PDK_ROOT=$(PDK_ROOT)"; exit 2; }
	@test -d $(FLOW_HOME)/platforms/$(PDK) || { echo "setup: no OpenROAD-flow-scripts with the $(PDK) platform at FLOW_HOME=$(FLOW_HOME)"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

# klayout-pex needs Python 3.12: a venv of its own, used only by the bench (uv if present)
$(KPEX_VENV)/.setup-done:
	@test -x $(KPEX_PYTHON) || { echo "setup: $(KPEX_PYTHON) (Python 3.12, for klayout-pex) not found"; exit 2; }
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	if command -v uv >/dev/null; then uv pip install -q --python $(KPEX_VENV)/bin/python klayout-pex; \
	else $(KPEX_VENV)/bin/pip install -q --upgrade pip && $(KPEX_VENV)/bin/pip install -q klayout-pex; fi
	$(KPEX_VENV)/bin/kpex --version
	@touch $@

layout access drc lvs extract sim kitxor admit char: setup  ## one flow step (and what it needs) for every cell, or CELLS="..."
	$(UFA) build --steps $@ -j $(JOBS) $(CELLS)

build: setup  ## every per-cell step
	$(UFA) build -j $(JOBS) $(CELLS)

bench: setup  ## the bench on every adder, XOR and XNOR and the kit composites: 3 netlists, typ and slow, RCA, sweeps (BENCH_CELLS=...)
	$(VENV)/bin/python -m ufabench.benchrun -j $(JOBS) $(or $(BENCH_CELLS),$(CELLS),$(BENCHED))
	$(UFA) bench-report

size: setup  ## size the passing adders for least PDP after extraction; widths into their CDL, reports/sizing.md (SIZE_CELLS=, SIZE_EVALS=)
	$(UFA) size -j $(JOBS) $(if $(SIZE_EVALS),--max-evals $(SIZE_EVALS)) $(SIZE_CELLS)

lib: setup  ## characterise every passing cell (typ, slow, fast) and write lib/: LEF, Liberty, Verilog; then the datasheets
	@t0=$$(date +%s); \
	$(UFA) build --steps admit,char -j $(JOBS) $(CELLS) && \
	$(UFA) lib --seconds $$(( $$(date +%s) - t0 )) && \
	$(UFA) datasheets $(CELLS)

char-accuracy: setup  ## the characteriser against references with a maximum step under 2 ps on a fixed list of grid points (after make lib; build/charref/result.json, read by reports/library.md)
	$(UFA) char-accuracy -j $(JOBS)
	$(UFA) lib-report

power-check: setup  ## internal power of lib/ against a deck of its own, every cell at typ, slow and fast, and each table's smoothness (build/powercheck/result.json; reports/library.md reads it)
	$(UFA) power-check -j $(JOBS) $(CELLS)

datasheets: setup  ## doc/datasheets/<cell>.md for every characterised cell; pictures into build/datasheets/ (CELLS=...)
	$(UFA) datasheets $(CELLS)

array: setup  ## abutment array of all cells beside kit cells, kit DRC
	$(UFA) array

block: setup  ## place, route and sign off a block of blocks/: make block BLOCK=rca8 (ORFS; kit DRC and LVS; OpenRCX and OpenSTA at the three corner/RC pairs; gate-level simulation)
	@test -n "$(BLOCK)" || { echo "usage: make block BLOCK=<name>   (blocks: $(BLOCKS))"; exit 2; }
	$(UFA) block -j $(JOBS) $(BLOCK)

blocks-report: setup  ## reports/blocks.md from the blocks' last runs in build/
	$(UFA) blocks-report

waves: setup  ## plot a cell's worst failing case: make waves CELL=ufa_fa_ss16t_1 [CORNER=slow]
	@test -n "$(CELL)" || { echo "usage: make waves CELL=<cell> [CORNER=typ|slow]"; exit 2; }
	$(UFA) waves $(CELL) $(if $(CORNER),--corner $(CORNER))

report: setup  ## regenerate reports/cells.md and reports/rejected.md (deterministic: a rebuild writes the same bytes)
	$(UFA) report > /dev/null
	@echo "reports/cells.md and reports/rejected.md written"

unmet: setup  ## the one list: every item of brief.yaml that this build has not met, with its measured value
	$(UFA) unmet

release: setup  ## refused while the one list holds a row; else lib/, doc/ and reports/ packed into build/release/
	$(UFA) unmet --release
	mkdir -p build/release
	tar czf build/release/ufa_sg13g2-$$(git rev-parse --short HEAD).tar.gz lib doc reports brief.yaml
	@echo "build/release/ufa_sg13g2-$$(git rev-parse --short HEAD).tar.gz written"

ci-flow: setup  ## the flow steps the tests read besides make all: char of CI_CELLS and the bench of CI_BENCH, side by side
	@$(UFA) build --steps bench $(CI_BENCH) & b=$$!; \
	  $(UFA) build --steps char -j $(JOBS) $(CI_CELLS); c=$$?; wait $$b; r=$$?; \
	  test $$c = 0 || echo "ci-flow: the char step of $(CI_CELLS) could not run: see the lines above"; \
	  test $$r = 0 || echo "ci-flow: the bench step of $(CI_BENCH) could not run: see the lines above"; \
	  test $$c = 0 && test $$r = 0

test: setup  ## build everything, check the Liberty's internal power, build every block, then the test suite (also what CI runs); each stage's time into build/stage_times.txt
	@mkdir -p build/tests && : > build/stage_times.txt
	@t=$$(date +%s); $(MAKE) --no-print-directory all || { echo "make test: make all failed (a step could not run): see the lines above"; exit 1; }; \
	  $(MAKE) --no-print-directory ci-flow || { echo "make test: make ci-flow failed: see the lines above"; exit 1; }; \
	  s=$$(( $$(date +%s) - t )); echo "[time] cells, array, reports, CI char and bench: $$s s"; echo "cells $$s" >> build/stage_times.txt
	@t=$$(date +%s); $(MAKE) --no-print-directory power-check CELLS= || { echo "make test: make power-check could not run: see the lines above"; exit 1; }; \
	  s=$$(( $$(date +%s) - t )); echo "[time] power check: $$s s"; echo "power $$s" >> build/stage_times.txt
	@for b in $(BLOCKS); do t=$$(date +%s); \
	  $(MAKE) --no-print-directory block BLOCK=$$b || { echo "make test: block $$b failed: see the lines above"; exit 1; }; \
	  s=$$(( $$(date +%s) - t )); echo "[time] block $$b: $$s s"; echo "block $$b $$s" >> build/stage_times.txt; done
	@t=$$(date +%s); $(VENV)/bin/python -m pytest -q -n $(JOBS) --dist loadfile --junitxml=build/tests/junit.xml; rc=$$?; \
	  s=$$(( $$(date +%s) - t )); echo "[time] tests: $$s s"; echo "tests $$s" >> build/stage_times.txt; exit $$rc

clean:  ## remove the build folder
	rm -rf build
