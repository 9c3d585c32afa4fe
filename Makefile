# ==============================================================
#  Makefile  Builds the LUGS library and runs sign-off
# ==============================================================

PYTHON  ?= python3
CELLS   ?=
WORKERS ?= 2
CONFIG  := signoff/lugs.toml
DRAWN    = $(shell $(PYTHON) -c "from lugs.recipes import RECIPES; print(*RECIPES)")

.PHONY: all cells gds geometry lef extract lib verilog corners probes signoff test clean

all: cells lib verilog signoff

# --------------------------------------------------------------
#  Layout views
# --------------------------------------------------------------

cells: gds geometry lef

gds:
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

lib: extract
	$(PYTHON) -m lugs.char --workers $(WORKERS)

verilog: lib
	$(PYTHON) -m lugs.verilog

# The fast corner goes to its own folder, outside the committed views.
corners: extract
	$(PYTHON) -m lugs.char --workers $(WORKERS) --corner fast_1p32V_m40C --out build/corners

# --------------------------------------------------------------
#  Checks, sign-off and tests
# --------------------------------------------------------------

probes:
	$(PYTHON) -m lugs.probes

signoff: cells lib verilog
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
