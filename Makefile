# Vetrel build, tests and sign-off

PYTHON ?= python3
# keep a failing sign-off failing through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
SIGNOFF_CONFIG := signoff/vetrel.toml

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup test layout layout-png signoff check sweep-vout clean

all: rtl

include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Draw the chain and extract it with its isolated wells (Magic has no isolbox)
layout:
	$(KLAYOUT) -r layout/chain.py -rd out=build/layout/chain.gds
	$(LAYOUT_PYTHON) layout/extract.py build/layout/chain.gds build/pex/chain.spice

# Picture of the drawn chain, committed
layout-png: layout
	$(KLAYOUT) -r layout/png.py -rd gds=build/layout/chain.gds -rd out=doc/chain_layout.png

# Run the whole sign-off and show what stays open
signoff: all layout
	signoff run signoff/chain.toml 2>&1 | tee build/signoff_chain.log
	signoff run $(SIGNOFF_CONFIG) 2>&1 | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending

check: all layout test signoff

# Recorded, not in CI: net current over the cold-start VOUT range
sweep-vout: all
	signoff sim $(SIGNOFF_CONFIG) vout_sweep --corner tt --out build/vout_sweep
	{ echo "Written by make sweep-vout: schematic, tt, -18 dBm, trim straps on VOUT"; \
	  grep -v " run " build/vout_sweep/spec/vout_sweep/tt/command.log; } > doc/records/vout_sweep.txt

clean:
	rm -rf build
