# Corner crossings

`make crossings` runs every block bench once at six corners that the specification's ranges allow but the signed-off corners don't cover, and writes `doc/records/crossings.txt`. The corners are in `doc/records/crossings.toml`: ss at 0 C with high supplies, ff at 70 C with low supplies, ss at 70 C, ff at 0 C, ff at 70 C with wcs passives and ss at 0 C with bcs passives.

## Mended

| Case | Figure | Fix |
|---|---|---|
| `por` at ss, 0 C, bcs passives | Release at 0.959 V of VDD12 against 0.95 V | The reset divider holds 0.57 of VDD12 instead of 0.55, so the release is 0.918 V there and 0.68 to 0.81 V at the signed-off corners |
| `drive` at ff, 70 C, wcs passives | 'timestep too small' at `xchain.n14` with gear | The deck integrates with trap (`drive-real-load.md`) and reads 0.375 to 0.509 V over the crossings |
| `drive` at ss, 70 C and at ff, 70 C, wcs passives | 'timestep too small' on the first drive edge, with the top stage's p-well 0.3104 V above its deep n-well | The deck raises VOUT from 0 V before the drive starts, and reads 0.353 to 0.492 V over the crossings (`drive-first-edge.md`) |

## Still open

These cases are listed under `corner_crossings` in `signoff/pending`, with the figures of the record.

| Case | Figure | Limit |
|---|---|---|
| `board_ramp` at ss, 0 C, high supplies | The deck picks its ramp from the supply, so this corner ramps at the fast_hot rate of 1.68 mV/us with slow devices at 0 C. PG rises at 0.955 V, and its 30 mismatch samples read 0.897 to 1.017 V, mean +-3 sigma, sigma 20 mV (`signoff sim doc/records/crossings.toml board_ramp --corner ss_cold_high --samples 30 -j 2`). PTAP rides at 0.41 of VOUT during the ramp, mostly through the gate capacitance of the comparator's input device. Holding the tap ratio makes PG late instead (1.053 V, samples to 1.124 V) and loses the 0.1 V/us row at slow_cold, so the cell was not changed (`pgood-ramp-tap-ratio.md`) | 0.92 to 1.08 V |
| `clamp_loop` at ss, 70 C | No unity-gain crossing at either shunt current | at least 45 deg |
| `clamp_cold` at ff, 0 C | 15.7 nA with VREF held at 0.2 V | at most 10 nA |
| `clamp_free` at ff, 0 C and ss, 70 C | Trip at 1.550 V and 1.233 V | 1.25 to 1.45 V |

`idle` reads 41.6 nA at ff, 70 C (pgood 26.1 nA, clamp 15.5 nA). The row holds at typical only, where it reads 2.0 nA, but the draw grows about 300 times from ss at 0 C to ff at 70 C because both blocks take their bias from a leakage-based reference.

## Clamp cases on the extracted clamp

The clamp's cases were run again on the extracted clamp with the sizes of `clamp-extracted-rows.md` (`signoff sim doc/records/crossings.toml clamp_loop clamp_cold clamp_free --corner ss_hot,ff_cold -j 2`). `doc/records/crossings.txt` was not rewritten, because `make crossings` was not run.

| Case | Figure | Limit |
|---|---|---|
| `clamp_loop` at ss, 70 C | No unity-gain crossing at either shunt current | at least 45 deg |
| `clamp_loop` at ff, 0 C | 85.3 deg | at least 45 deg |
| `clamp_cold` at ff, 0 C | 16.5 nA with VREF at 0 V, 33.1 nA with VREF held at 0.2 V | at most 10 nA |
| `clamp_cold` at ss, 70 C | 1.71 nA | at most 10 nA |
| `clamp_free` at ff, 0 C and ss, 70 C | Trip at 1.522 V and 1.218 V | 1.25 to 1.45 V |

All four clamp cases stay open. The cold-start case at ff, 0 C read 15.7 nA on the schematic clamp and is worse on the extraction.


## Clamp cases after the sag fix and the wider detector sink

The same command, `signoff sim doc/records/crossings.toml clamp_loop clamp_cold clamp_free --corner ss_hot,ff_cold -j 1`, was run on the extraction of the cell described in `clamp-unreferenced-sag.md`.

| Case | Figure | Limit |
|---|---|---|
| `clamp_loop` at ss, 70 C | 89.4 deg (light) and 97.4 deg (full shunt) | at least 45 deg |
| `clamp_loop` at ff, 0 C | 85.3 deg | at least 45 deg |
| `clamp_cold` at ff, 0 C | 2.09 nA with VREF at 0 V, 2.45 nA with VREF held at 0.2 V | at most 10 nA |
| `clamp_cold` at ss, 70 C | 3.04 nA | at most 10 nA |
| `clamp_free` at ss, 70 C | Trip at 1.252 V | 1.25 to 1.45 V |
| `clamp_free` at ff, 0 C | Trip at 1.532 V | 1.25 to 1.45 V |

The cold-start case at ff, 0 C is met. The shorter free_load holds free_gate at VOUT early in the ramp, and with the latch threshold above 0.2 V the set NMOS no longer draws against keepb_p. The loop at ss, 70 C now has a unity-gain crossing at both shunt currents, and the trip at ss, 70 C is inside its window by 2 mV. The trip at ff, 0 C stays open.

## Clamp cases after the VREF-free trip fix

The same command with `-j 2` was run on the extraction of the cell of `clamp-free-trip-cold.md`, which has a longer leaker, a shorter free_load and a narrower free_pull.

| Case | Figure | Limit |
|---|---|---|
| `clamp_loop` at ss, 70 C | 80.3 deg (light) and 87.9 deg (full shunt) | at least 45 deg |
| `clamp_loop` at ff, 0 C | 85.2 deg | at least 45 deg |
| `clamp_cold` at ss, 70 C | 6.36 nA | at most 10 nA |
| `clamp_cold` at ff, 0 C | 2.23 nA | at most 10 nA |
| `clamp_free` at ss, 70 C | Trip at 1.281 V | 1.25 to 1.45 V |
| `clamp_free` at ff, 0 C | Trip at 1.376 V | 1.25 to 1.45 V |

Every clamp case is met at both crossings. Before the fix the trip at ss, 70 C read 1.2498 V in a rerun of the same command, just outside its window. The cold-start current at ss, 70 C rose from 3.04 nA to 6.36 nA, because vfree sits higher with less leak. `doc/records/crossings.txt` was not rewritten, because `make crossings` was not run.

## Clamp release after a burst at ss, 70 C

`make crossings` on the merged cells reads 0.970 V for `clamp_burst` at ss, 70 C, against at least 1.0 V. Power-good falls at 1.13 V as the clamp lets go at the end of the burst, and its second stage then draws about 160 nA from VOUT. The cause and the variants that were run are in `pgood-fall-after-burst.md`. The case stays open.
