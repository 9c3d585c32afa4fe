# ==============================================================
#  Makefile  Builds the LUGS library and runs sign-off
# ==============================================================

PYTHON  ?= python3
CELLS   ?=
CONFIG  := signoff/lugs.toml

.PHONY: all cells gds lef verilog signoff test clean

all: cells signoff

# --------------------------------------------------------------
#  Views
# --------------------------------------------------------------

cells: gds lef verilog

gds:
	$(PYTHON) -m lugs.generate $(CELLS)

lef: gds
	$(PYTHON) -m lugs.lef $(CELLS)

verilog:
	$(PYTHON) -m lugs.verilog $(CELLS)

# --------------------------------------------------------------
#  Sign-off and tests
# --------------------------------------------------------------

signoff: cells
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
