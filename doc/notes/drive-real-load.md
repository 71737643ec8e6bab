# Test drive on its real load

## Symptom

With the real `tank_trim` (code 15) and `chain` on RFIN, the `drive` bench stopped at slow_cold on 'timestep too small' a few nanoseconds after the first drive edge, so the bench carried a 0.60 pF cap_cmim and the ESD pair in their place.

## Cause

The run stopped at `vout#branch`, where the ESD diode to VOUT and the isolbox junctions of the chain meet. With ngspice's default gmin of 1e-12 S across every kit junction, the first edge forward-biases those junctions into a step that the solver could not follow at 0 C (`doc/notes/solver-gmin.md`).

## Fix

With gmin set to 1e-15 the bench runs on the real load at every corner, and the stand-in is gone. `signoff sim signoff/vetrel.toml drive` gave 0.420 V at slow_cold, 0.440 V at tt and 0.449 V at fast_hot against the 0.3 V row.

At the corner crossings (`make crossings`), gear stopped once more, at ff 70 C with wcs passives, 211 ns into the run at `xchain.n14`. There the top stage's anode swings to 1.42 V against the held 1.0 V VOUT, so its p-well forward-biases into the deep n-well on every drive edge, and VOUT carries current peaks of about 0.5 mA. The deck now integrates with trap, which ran through at every corner and crossing. At the three signed-off corners it gave the same amplitudes as gear within 0.5 mV (0.4195, 0.4394 and 0.4486 V).
