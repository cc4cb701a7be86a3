# Juxel entry points. Python 3.12 venv in .venv (scripts/setup-venv.sh); every other tool is the
# machine's (ngspice, klayout, signoff). Only the default spec writes the committed paths.
PY      := .venv/bin/python
CELLS   := jx_setfilt_1 jx_dicelat_1 jx_dfdiceff_1
SPEC    ?= spec/default.yaml
JOBS    ?= $(shell nproc)
BLOCK_WORK    := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/juxel_block/base
BLOCK_CORES   ?= $(JOBS)

.PHONY: setup cells pex views lib loop block signoff test clean kit-dicelat kit-dfdiceff
.DELETE_ON_ERROR:

setup: .venv/.juxel-stamp
.venv/.juxel-stamp: pyproject.toml scripts/setup-venv.sh
	bash scripts/setup-venv.sh

# GDS, extracted netlist and LEF of every cell built so far, into build/ (nothing committed is
# touched: `make views` copies the LEF and CELL_sizing.param into the repository). One cell a job, side
# by side; `make cells` always builds, `make test` only the cells whose sources changed.
CELL_SOURCES := $(shell find juxel -name '*.py' -not -path '*/__pycache__/*') spec/template.yaml \
                lib/juxel_tt.lib
STAMPS := $(addprefix build/stamp/,$(CELLS))
cells: setup
	rm -f $(STAMPS)
	$(MAKE) --no-print-directory -j$(JOBS) $(STAMPS)

.SECONDEXPANSION:
build/stamp/%: $(CELL_SOURCES) $$(wildcard cells/$$*/*) | setup
	$(PY) -m juxel cells $*
	$(PY) -m juxel.views.verilog $* --lib lib/juxel_tt.lib --out build/verilog/$*.v
	@mkdir -p build/stamp && touch $@
pex: cells

# views: the LEF and CELL_sizing.param, the Liberty of `make lib` (build/lib/juxel_CORNER.lib to lib/),
# then each cell's Verilog model (its specify block written again from the new lib/juxel_tt.lib,
# copied to cells/CELL/CELL.v) and datasheet (datasheets/CELL.md, build/datasheets/CELL.pdf).
views: cells
	$(PY) -m juxel views $(CELLS)
	@for c in tt ss ff; do test -f build/lib/juxel_$$c.lib || { echo "make views: no \
	build/lib/juxel_$$c.lib: run make lib first" >&2; exit 1; }; cp build/lib/juxel_$$c.lib lib/ || exit 1; done
	@for c in $(CELLS); do $(PY) -m juxel.views.verilog $$c --lib lib/juxel_tt.lib \
	  --out build/verilog/$$c.v && cp build/verilog/$$c.v cells/$$c/$$c.v && \
	  echo "views: $$c: cells/$$c/$$c.v" && $(PY) -m juxel.views.datasheet $$c || exit 1; done

# Liberty of every cell at tt, ss, ff from our own ngspice runs on the netlists that `signoff
# extract` writes (Magic's, the ones every signoff check simulates), into build/lib/ (juxel.characterise,
# one worker a job). CI runs it after `make cells`; [[rebuilt]] holds lib/ equal to build/lib/.
lib: setup
	@for c in $(CELLS); do test -f build/gds/$$c.gds || { $(MAKE) cells && break; } || exit 1; done
	signoff extract signoff/juxel.toml $(CELLS)
	$(PY) -m juxel.characterise --cells $(CELLS) --jobs $(JOBS)

loop: setup
	$(PY) -m juxel loop $(SPEC) --jobs $(JOBS)

# the routed block (block/): OpenROAD-flow-scripts from $(FLOW_HOME) on ihp-sg13g2, from a clean
# build/block/; signoff's routed check judges its GDS (DRC and LVS) against the cells as drawn
block: setup
	@for c in $(CELLS); do test -f build/gds/$$c.gds || { $(MAKE) cells && break; } || exit 1; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make block: no OpenROAD-flow-scripts at FLOW_HOME='$(FLOW_HOME)'" >&2; exit 1; }
	rm -rf $(BLOCK_WORK) && mkdir -p $(BLOCK_WORK)
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) finish > $(BLOCK_WORK)/flow.log 2>&1 || \
	  { tail -20 $(BLOCK_WORK)/flow.log; echo "make block: the flow failed; see $(BLOCK_WORK)/flow.log" >&2; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.def $(BLOCK_WORK)/

signoff:
	signoff run signoff/juxel.toml

# the kit latch sg13g2_dlhq_1, extracted from the kit's GDS, in jx_dicelat_1's bench ("jx_dicelat_1: DICE latch with preset and clear")
kit-dicelat: setup
	mkdir -p build/benches/dicelat
	for c in tt ss ff; do $(PY) -m juxel.benches.dicelat --kit --corner $$c \
	  --dir build/benches/dicelat/kit_$$c > build/benches/dicelat/kit_$$c.txt || exit 1; done

# the kit flip-flop sg13g2_dfrbp_1, extracted from the kit's GDS, in jx_dfdiceff_1's bench ("jx_dfdiceff_1: DF-DICE flip-flop")
kit-dfdiceff: setup
	mkdir -p build/benches/dfdiceff
	for c in tt ss ff; do $(PY) -m juxel.benches.dfdiceff --kit --corner $$c \
	  --dir build/benches/dfdiceff/kit_$$c > build/benches/dfdiceff/kit_$$c.txt || exit 1; done

test: setup
	$(MAKE) --no-print-directory -j$(JOBS) $(STAMPS)
	$(PY) -m pytest -q -rxX -p no:cacheprovider -n $(JOBS) tests

clean:
	rm -rf build/stamp build/gds build/pex build/lef build/cells build/extract build/runs build/signoff $(BLOCK_WORK)
