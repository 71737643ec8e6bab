# Power-good early with VOUT held below the trip

## Symptom

With VOUT ramped to 0.90 V in 2 ms and then held, the first-cut detector raised PG to 0.90 V at slow_cold, 100 mV below its trip. `board_hold` reproduces it on the first-cut `cells/pgood.sp` (`signoff sim signoff/vetrel.toml board_hold --corner slow_cold`): pg_max_mv = 899.99 in the 2 ms run, against 9.7 mV in the run at the board rate.

## Cause

PGB was pulled up only by a quarter of the comparator's sub-nanoamp tail current and by a capacitor to VOUT, so during the ramp it lagged VOUT by about 0.2 V. The hysteresis switch, a PMOS across the top divider unit with its gate on PGB, then conducted and lifted PTAP from 4/11 to about 0.40 of VOUT. Held at 0.90 V, PTAP crossed VREF and the comparator flagged power-good.

## Fix

PGB is now the output of a CMOS inverter driven from the second-stage node trip, so it sits at VOUT with microamps of pull-up whenever trip is low, and the hysteresis switch stays off until the comparator has decided. Until the reference is up and PTAP has passed about 0.3 V, trip has no pull-up at all (`pgood-comparator-start-up.md`).

`board_hold` now reads pg_max_mv of 0.23, 0.43 and 0.26 at tt, slow_cold and fast_hot, the worst of its two runs (board rate and 2 ms), and every one of 30 mismatch samples at each corner stays below 0.5 mV.
