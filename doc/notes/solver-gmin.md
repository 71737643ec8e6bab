# Solver gmin on keeper nodes

## Symptom

No deck set gmin, so ngspice used its default of 1e-12 S. A block run of the detector and clamp at slow_cold from a 200 nA source stalled at VOUT = 0.64 V with the default and reached 1.36 V with gmin = 1e-15. With the real tank and chain on RFIN, `drive` stopped at slow_cold on 'timestep too small' 56 ns into the run, at `vout#branch`.

## Cause

The kit's diodes (the pad's ESD pair and the chain's isolbox wells) take gmin across every junction, and at 0 C 1e-12 S is as large as a picoamp keeper. The MOS devices come through OSDI and do not take gmin at all.

## Fix

gmin = 1e-15 is set once, in `[spice] options` of `signoff/vetrel.toml`, so every deck and every command bench gets it through the header.

## Check

`signoff sim signoff/vetrel.toml startup clamp_cold clamp_free --corner slow_cold`, run once with the default gmin and once with 1e-15, printed the same figures to every digit: `startup.rise_v` 1.05569 V, `startup.early_v` 0.00945 V, `clamp_cold.imax_na` 1.1505 nA, `clamp_free.trip_v` 1.52 V. These figures rest on the MOS keepers, which gmin does not reach. `drive` at slow_cold with the real load ran to its end with gmin = 1e-15 (0.420 V at RFIN) and stopped with the default.

The check was run again on the present detector and the clamp of `clamp-free-trip-cold.md`, with the clamp extracted: `signoff sim signoff/vetrel.toml startup clamp_cold clamp_free --corner slow_cold -j 1`, once as configured (gmin 1e-15) and once from a copy of the configuration with only `gmin=1e-12` changed. Both printed the same figures to every digit: `startup.rise_v` 1.01602 V, `startup.early_v` 0.000339 V, `clamp_cold.imax_na` 0.21181 nA and `clamp_free.trip_v` 1.38819 V.
