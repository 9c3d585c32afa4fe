# ==============================================================
#  Makefile  Builds the LUGS library and runs sign-off
# ==============================================================

PYTHON  ?= python3
CELLS   ?=
WORKERS ?= 2
CONFIG  := signoff/lugs.toml
DRAWN    = $(shell $(PYTHON) -c "from lugs.recipes import RECIPES; print(*RECIPES)")
UNRINGED := lugs_inv_1 lugs_nand2_1 lugs_aoi21_1 lugs_nor2_1 lugs_oai21_1 lugs_inv_4 lugs_buf_2 \
            lugs_mux2_1
KIT      = $(shell $(PYTHON) -c "from lugs.study.kit import KIT_CELLS; print(*KIT_CELLS.values())")

.PHONY: all setup cells gds geometry lef extract unringed lib verilog corners kitflop block routed antenna gatesim vectors probes signoff hardening well sizing test clean

all: cells lib verilog unringed block signoff

# --------------------------------------------------------------
#  Python packages
# --------------------------------------------------------------
# Every Python step needs this, so that make works on a fresh
# machine; pip leaves pinned packages that are already there.

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# --------------------------------------------------------------
#  Layout views
# --------------------------------------------------------------

cells: gds geometry lef

gds: setup
	$(PYTHON) -m lugs.generate $(CELLS)

# The generator always writes; the geometry checks fail the build.
geometry: gds
	$(PYTHON) -m lugs.geometry $(CELLS)

lef: gds
	$(PYTHON) -m lugs.lef $(CELLS)

# --------------------------------------------------------------
#  Characterisation and timing views
# --------------------------------------------------------------

extract: gds
	signoff extract $(CONFIG) $(DRAWN)

# Unringed builds of architecture 6.1 go to their own folder, with
# their own signoff logs, so that the ringed views are never touched.
unringed: setup
	$(PYTHON) -m lugs.generate --unringed --out build/unringed/gds $(UNRINGED)
	signoff extract $(CONFIG) -D central_gds=build/unringed/gds -j $(WORKERS) \
	    --out build/unringed/signoff/extract --to build/unringed/extracted $(UNRINGED)

lib: extract
	$(PYTHON) -m lugs.char --workers $(WORKERS)

verilog: lib
	$(PYTHON) -m lugs.verilog

# The fast corner goes to its own folder, outside the committed views.
corners: extract
	$(PYTHON) -m lugs.char --workers $(WORKERS) --corner fast_1p32V_m40C --out build/corners

# The kit flip-flop goes through the flip-flop characteriser into
# build/flop, with a scratch sign-off configuration for it there.
kitflop: setup
	$(PYTHON) -m lugs.char.kitflop --workers $(WORKERS)

# --------------------------------------------------------------
#  Routed block
# --------------------------------------------------------------

block: cells lib
	$(MAKE) routed

# OpenROAD flow into folder $(1), then the cells' GDS merged there
place_and_route = openroad -exit -no_init -threads $(WORKERS) -log $(1)/flow.log block/flow.tcl > /dev/null \
	    || { tail -n 20 $(1)/flow.log; exit 1; }; \
	grep '^flow:' $(1)/flow.log && $(PYTHON) block/merge.py $(1)

# Routes from the views already in build/, without building them
# again. signoff's routed check leaves antennas out, so the kit's
# antenna rules judge the block's GDS here.
routed: setup
	mkdir -p build/block
	TMPDIR=/tmp yosys -q -l build/block/synth.log -c block/synth.tcl
	$(PYTHON) -m lugs.usage build/block/secded.v
	$(call place_and_route,build/block)
	$(PYTHON) -m lugs.antenna build/block/6_final.gds --out build/block/kit

# --------------------------------------------------------------
#  Antenna run
# --------------------------------------------------------------
# The reach block is routed from the views already in build/,
# once without and once with antenna repair, and the kit's antenna
# rules judge both GDS. The unrepaired route is expected to break
# them, so only the repaired one fails the target.

REACH       := 604.80
REACH_BLOCK  = BLOCK_TOP=reach BLOCK_NETLIST=block/reach.v INPUT_REACH=$(REACH)

antenna: setup
	rm -rf build/antenna
	mkdir -p build/antenna/before build/antenna/after
	$(REACH_BLOCK) BLOCK_OUT=build/antenna/before ANTENNA_REPAIR=0 $(call place_and_route,build/antenna/before)
	$(REACH_BLOCK) BLOCK_OUT=build/antenna/after  ANTENNA_REPAIR=1 $(call place_and_route,build/antenna/after)
	$(PYTHON) -m lugs.antenna build/antenna/before/6_final.gds --out build/antenna/before/kit \
	    > build/antenna/before/antenna.txt; [ $$? -le 1 ] || { cat build/antenna/before/antenna.txt; exit 1; }
	grep '^rule' build/antenna/before/antenna.txt || true
	echo "antenna: before repair, $$(grep -c '^violation' build/antenna/before/antenna.txt) violations of the kit's antenna rules"
	$(PYTHON) -m lugs.antenna build/antenna/after/6_final.gds --out build/antenna/after/kit

# Icarus on the Verilog models against ngspice on the extracted cells
gatesim: block verilog
	$(PYTHON) -m lugs.gatesim --workers $(WORKERS)

vectors: setup
	$(PYTHON) -m lugs.gatesim.vectors

# --------------------------------------------------------------
#  Checks, sign-off and tests
# --------------------------------------------------------------

probes: setup
	$(PYTHON) -m lugs.probes

signoff: cells lib verilog unringed block
	signoff run $(CONFIG)

# Tables of doc/hardening from the study records of the last sign-off
hardening: setup
	$(PYTHON) -m lugs.study.report

# Well-lift model at every end of its constants' ranges
well: cells extract unringed
	signoff extract $(CONFIG) $(KIT) -j $(WORKERS) --out build/kit/signoff --to build/kit
	$(PYTHON) -m lugs.study.well --workers $(WORKERS)

# Width search of each logic cell (architecture 7), outside CI,
# with its runs in build/sizing; CELL names one cell
CELL ?=

sizing: setup
	$(PYTHON) -m lugs.study.sizing --workers $(WORKERS) $(CELL)

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
