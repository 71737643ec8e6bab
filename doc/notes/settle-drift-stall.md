# Held runs that stop settling

## Symptom

The first clean-clone CI run after the chain was drawn failed in `sens_search`: the point with the test circuitry at -22 dBm read a largest node drift worth 3.195, 0.164, 0.112, 0.118 and 0.113 nA in its five runs of 250 cycles, against the 0.1 nA that a settled run allows, so the bench stopped and `sensitivity_typical` and `powerdown_cost` had no value.

## Cause

The Newton step on the chain's presets removed what it could after three runs, and the rest decayed on its own. Run 5's deck, extended to 500 cycles, gave a drift worth 0.155, 0.105 and 0.042 nA between successive 100-cycle windows, so the remainder was real settling with the chain's own slow time constant, not the resolution of the runs.

## Fix

`settle.settle` now runs twice as long (up to 1,000 cycles) whenever a run's drift fell by less than a fifth from the run before. The tolerance is unchanged. `signoff sim signoff/vetrel.toml sens_search --corner tt` then settled both -22 dBm points in their fifth run of 500 cycles, at 0.042 and 0.041 nA, and read -23.207 dBm and a cost of -0.056 dB, as the following clean-clone CI run did.
