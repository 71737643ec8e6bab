# Vetrel build, tests and sign-off

PYTHON ?= python3
# keep a failing sign-off failing through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
SIGNOFF_CONFIG := signoff/vetrel.toml

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup test layout layout-png signoff check sweep-vout chain-6dbm crossings vout-mismatch clean

all: rtl

include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Draw the chain and extract it with its isolated wells (Magic has no isolbox)
# The clamp's extraction is signoff's own, matched against its schematic.
layout:
	$(KLAYOUT) -r layout/chain.py -rd out=build/layout/chain.gds
	$(LAYOUT_PYTHON) layout/extract.py build/layout/chain.gds build/pex/chain.spice
	$(KLAYOUT) -r layout/clamp.py -rd out=build/layout/clamp.gds
	signoff extract signoff/clamp.toml clamp --to build/pex

# Pictures of the drawn blocks, committed
layout-png: layout
	$(KLAYOUT) -r layout/png.py -rd gds=build/layout/chain.gds -rd out=doc/chain_layout.png
	$(KLAYOUT) -r layout/png.py -rd gds=build/layout/clamp.gds -rd out=doc/clamp_layout.png -rd height=260

# Run the whole sign-off and show what stays open
signoff: all layout
	signoff run signoff/chain.toml 2>&1 | tee build/signoff_chain.log
	signoff run signoff/clamp.toml 2>&1 | tee build/signoff_clamp.log
	signoff run $(SIGNOFF_CONFIG) 2>&1 | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending

check: all layout test signoff

# Recorded, not in CI: net current over the cold-start VOUT range
sweep-vout: all
	signoff sim $(SIGNOFF_CONFIG) vout_sweep --corner tt --out build/vout_sweep
	{ echo "Written by make sweep-vout: schematic, tt, -18 dBm, trim straps on VOUT"; \
	  grep -v " run " build/vout_sweep/spec/vout_sweep/tt/command.log; } > doc/records/vout_sweep.txt

# Recorded, not in CI: the chain's current into a held VOUT at -6 dBm, which cold_start takes as its source
# Below 1.1 V the held runs at slow_cold stop on 'timestep too small' at RFIN.
chain-6dbm: all layout
	VETREL_SWEEP_DBM=-6 VETREL_SWEEP_VOLTS=1.1,1.2,1.3,1.4,1.5,1.6 VETREL_WORKERS=2 \
	  signoff sim $(SIGNOFF_CONFIG) vout_sweep --corner tt,slow_cold,fast_hot -j 3 --out build/chain_6dbm
	{ echo "Written by make chain-6dbm: extracted chain and clamp, -6 dBm, trim straps on VOUT"; \
	  for corner in tt slow_cold fast_hot; do echo "corner $$corner"; \
	    grep -v " run " build/chain_6dbm/spec/vout_sweep/$$corner/command.log; done; } > doc/records/chain_6dbm.txt

# Recorded, not in CI: the block benches at the corner crossings
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot,ff_cold,ff_passives_wcs,ss_passives_bcs
CROSSING_BENCHES := stage buffer drive mux_off por powergood startup board_ramp board_hold idle \
	clamp_loop clamp_cold clamp_free clamp_step clamp_burst clamp_burst_free
crossings: all layout
	signoff sim doc/records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  -j 3 --out build/crossings > build/crossings.log 2>&1 || true
	{ echo "Written by make crossings: signoff sim doc/records/crossings.toml, extracted chain and clamp, other blocks as schematics, corners $(CROSSINGS)"; \
	  grep -E "^row|^[a-z_]+ [a-z_]+: " build/crossings.log; } > doc/records/crossings.txt

# Recorded, not in CI: fixed-seed mismatch of VOUT held by the clamp at the chain's -6 dBm current
vout-mismatch: all
	signoff sim doc/records/mismatch.toml clamp_burst --samples 30 -j 4 --out build/vout_mismatch \
	  > build/vout_mismatch.log 2>&1 || true
	{ echo "Written by make vout-mismatch: signoff sim doc/records/mismatch.toml clamp_burst --samples 30, extracted clamp"; \
	  grep -E "^row|^clamp_burst " build/vout_mismatch.log; } > doc/records/vout_mismatch.txt

clean:
	rm -rf build
