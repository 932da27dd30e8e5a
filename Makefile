# ----------------------------------------------------------------------------
# Makefile  build, test and sign-off targets of rhbd
# ----------------------------------------------------------------------------

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
BASE     ?= python3
CONFIG   := signoff/rhbd.toml
# The library is the cell list of the sign-off configuration, so a cell folder
# whose layout is not drawn yet stays out of every build.
CELLS    := $(shell $(BASE) -c "import tomllib; print(' '.join(tomllib.load(open('$(CONFIG)', 'rb'))['library']['cells']))")
LOGIC    := $(filter-out rhbd_tap rhbd_fill%,$(CELLS))
TT_LIB   := build/lib/rhbd_tt_1p20V_25C.lib
PROOFS   := proof_inv_full proof_inv_inner proof_ring
LOCK_DIR ?= ../shared/lock

.PHONY: all venv cells lib views compare placement proofs block block-check antenna-check unit signoff hand kit-extract \
        study study-check \
        test lock lclayout-trial clean

all: signoff

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

# Only the dependencies go into the venv. Every command runs python -m from the
# project root, so it imports the rhbd package of the tree it is started in, and
# a copied or moved checkout builds into itself.
DEPENDENCIES := $(shell $(BASE) -c "import shlex, tomllib; project = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
                  print(shlex.join(project['dependencies'] + project['optional-dependencies']['test']))")

venv: $(VENV)/.installed
	@test -x $(PYTHON) || { echo "make: $(PYTHON) is missing; remove $(VENV) and run make venv" >&2; exit 1; }
	@$(PYTHON) -m rhbd.environment

$(VENV)/.installed: pyproject.toml
	rm -rf $(VENV)
	$(BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(DEPENDENCIES)
	touch $@

# ----------------------------------------------------------------------------
# Cells and views
# ----------------------------------------------------------------------------

# One generator process per cell, as many at once as there are cores, because
# routing each flip-flop takes minutes of one core.
cells: venv
	$(PYTHON) -m rhbd.layout --site build/lef/rhbd_site.lef
	printf '%s\n' $(CELLS) | xargs -P $$(nproc) -I CELL $(PYTHON) -m rhbd.layout CELL

# Characterisation runs on the netlists that signoff extracts, because
# signoff's arcs check simulates those same netlists again.
lib: cells
	signoff extract $(CONFIG)
	$(PYTHON) -m rhbd.characterise $(LOGIC)
	$(PYTHON) -m rhbd.liberty $(CELLS)
	$(PYTHON) -m rhbd.verilog $(TT_LIB)

views: lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/rhbd.v verilog/

# The kit comparison table of the datasheet, from the committed Liberty files
compare: venv
	$(PYTHON) -m rhbd.compare

# Placement and drain spacing tables of the DICE cells, from their recipes
placement: venv
	$(PYTHON) -m rhbd.placement $(DICE_CELLS)

# Drain spacing of both DICE flip-flops measured on the GDS, their
# single-strike screen at both corners, and the study report's tables written
# from them (study) or held against the committed ones (study-check). Both
# read the cells and netlists that are already built. The critical-charge
# searches take about two core-hours, so study runs them and copies their
# tables into doc/study, while study-check holds those tables to the netlists
# just extracted by their digests and checks one value of each kind again by
# a sweep of charges around it.
DICE_CELLS   := rhbd_dffdice_x1 rhbd_dffdicecom_x1
SEU_NETLISTS := --netlist build/extracted/rhbd_dffdicecom_x1.spice
SCREENS      := build/study/screen_tt.csv build/study/screen_ss.csv

# The kit cells of the study: sg13g2_dfrbp_1, the kit matches of the gates and
# their inverter load, extracted from the kit's own layouts
kit-extract: venv
	mkdir -p build/study
	$(PYTHON) -m rhbd.qcrit --kit-cells $(CELLS) > build/study/kit_cells
	signoff extract $(CONFIG) $$(cat build/study/kit_cells)

study: venv kit-extract
	$(PYTHON) -m rhbd.spacing $(DICE_CELLS)
	$(PYTHON) -m rhbd.seu $(DICE_CELLS) $(SEU_NETLISTS) --corner tt --corner ss
	$(PYTHON) -m rhbd.qcrit $(CELLS) --corner tt --corner ss
	mkdir -p doc/study
	cp build/study/qcrit_tt.csv build/study/qcrit_ss.csv doc/study/
	$(PYTHON) -m rhbd.study

# The screen bench of the sign-off configuration writes these same tables at
# each corner in every sign-off run, so study-check screens again only when a
# table is missing or older than a netlist or the code of the screen.
$(SCREENS) &: $(DICE_CELLS:%=build/extracted/%.spice) rhbd/seu.py rhbd/characterise/spice.py | venv
	$(PYTHON) -m rhbd.seu $(DICE_CELLS) $(SEU_NETLISTS) --corner tt --corner ss

study-check: venv kit-extract $(SCREENS)
	$(PYTHON) -m rhbd.spacing $(DICE_CELLS)
	$(PYTHON) -m rhbd.qcrit $(CELLS) --corner tt --corner ss --check doc/study
	$(PYTHON) -m rhbd.study --check

# Template proofs: cells at the extremes of the row template, in the kit's
# DRC decks only.
proofs: cells
	$(PYTHON) -m rhbd.layout --source tests/cases --build build/proofs $(PROOFS)
	signoff run signoff/template.toml --only drc

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

FLOW_HOME     ?= /opt/orfs/flow
BLOCK         := build/block
BLOCK_DESIGN  := flow/designs/rhbd_demo/config.mk
BLOCK_RESULTS := $(BLOCK)/work/results/ihp-sg13g2/rhbd_demo/base

# The kit's platform is copied and the rhbd overlay laid over the copy, so no
# file of the flow's own tree changes. TMPDIR is set to /tmp because Yosys's
# abc hangs where TERM is unset and TMPDIR is long.
block: lib
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)/work
	cp -R $(FLOW_HOME)/platforms/ihp-sg13g2 $(BLOCK)/platform
	chmod -R u+w $(BLOCK)/platform
	cp flow/platform/* $(BLOCK)/platform/
	cd $(BLOCK)/work && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    FLOW_HOME=$(FLOW_HOME) \
	    WORK_HOME=$(CURDIR)/$(BLOCK)/work \
	    PLATFORM_DIR=$(CURDIR)/$(BLOCK)/platform \
	    DESIGN_CONFIG=$(CURDIR)/$(BLOCK_DESIGN) \
	    RHBD_BUILD=$(CURDIR)/build \
	    NUM_CORES=$$(nproc) \
	    OR_SEED=1
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK)/

# Every flip-flop of the routed block is either named in the design's source
# or a separation-topology cell. It reads the block that is already built.
block-check: venv
	$(PYTHON) -m rhbd.blockcheck --netlist $(BLOCK)/6_final.v --top rhbd_demo \
	    $(wildcard $(dir $(BLOCK_DESIGN))*.v)

# OpenROAD's check_antennas on the routed block, which signoff does not run.
# It reads the block that is already built.
antenna-check: venv
	$(PYTHON) -m rhbd.antennacheck --odb $(BLOCK)/6_final.odb --out $(BLOCK)/antenna

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# tests/test_copy.py holds the build folder unchanged while it copies the
# project, so it runs alone before the others run one process per core.
unit: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_copy.py
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $$(nproc) --ignore=tests/test_copy.py tests

signoff: lib block
	signoff run $(CONFIG)

# The flip-flop's CLK to Q delay in the Liberty file against a deck of its own
hand: lib
	$(PYTHON) -m rhbd.handcheck

test: unit proofs signoff block-check antenna-check hand study-check

# The engine trial of the datasheet runs in a venv of its own, which CI never
# builds. lclayout 0.0.18 stops in its notch filling under klayout 0.30.12,
# the pin of the main venv, so this venv holds 0.29.12 and takes the rhbd
# package from the source tree through PYTHONPATH instead of installing it.
# The packages lclayout pulls in are pinned as well, so that the trial repeats.
LCLAYOUT_VENV     := build/venv-lclayout
LCLAYOUT_OUT      := build/lclayout
LCLAYOUT_UNITS    ?= 0.48 0.96
LCLAYOUT_PACKAGES := lclayout==0.0.18 klayout==0.29.12 lark==1.3.1 liberty-parser==0.0.29 \
                     mpmath==1.3.0 networkx==3.6.1 numpy==2.4.6 pysmt==0.9.6 scipy==1.17.1 \
                     sympy==1.14.0 toml==0.10.2 z3-solver==5.5.0.0

lclayout-trial: venv
	$(PYTHON) -m rhbd.layout --build $(LCLAYOUT_OUT)/tap --site $(LCLAYOUT_OUT)/tap/lef/rhbd_site.lef rhbd_tap
	$(BASE) -m venv $(LCLAYOUT_VENV)
	$(LCLAYOUT_VENV)/bin/pip install --quiet --disable-pip-version-check $(LCLAYOUT_PACKAGES)
	PYTHONPATH=$(CURDIR) $(LCLAYOUT_VENV)/bin/python -m rhbd.lclayout_trial \
	    $(addprefix --unit ,$(LCLAYOUT_UNITS)) $(LCLAYOUT_OUT)

# The lock is copied by a developer, never by CI, which compares it instead.
lock:
	rsync -rl --exclude pending $(LOCK_DIR)/ .

clean:
	rm -rf build
