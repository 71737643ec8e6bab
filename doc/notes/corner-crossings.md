# Corner crossings

`make crossings` runs every block bench once at six corners that the specification's ranges allow but the signed-off corners don't cover, and writes `doc/records/crossings.txt`. The corners are in `doc/records/crossings.toml`: ss at 0 C with high supplies, ff at 70 C with low supplies, ss at 70 C, ff at 0 C, ff at 70 C with wcs passives and ss at 0 C with bcs passives.

## Mended

| Case | Figure | Fix |
|---|---|---|
| `por` at ss, 0 C, bcs passives | Release at 0.959 V of VDD12 against 0.95 V | The reset divider holds 0.57 of VDD12 instead of 0.55, so the release is 0.918 V there and 0.68 to 0.81 V at the signed-off corners |
| `drive` at ff, 70 C, wcs passives | 'timestep too small' at `xchain.n14` with gear | The deck integrates with trap (`drive-real-load.md`) |
| `drive` at ss, 70 C and at ff, 70 C, wcs passives | 'timestep too small' on the first drive edge, with the top stage's p-well 0.3104 V above its deep n-well | The deck raises VOUT from 0 V before the drive starts (`drive-first-edge.md`) |
| `clamp_loop` at ss, 70 C | No unity-gain crossing at either shunt current | Shorter free_load and wider detector sink (`clamp-unreferenced-sag.md`) |
| `clamp_cold` at ff, 0 C | 15.7 nA with VREF held at 0.2 V (schematic clamp), 33.1 nA on the first extraction | The same change, which holds free_gate at VOUT early in the ramp and lifts the latch threshold above 0.2 V |
| `clamp_free` at ff, 0 C and ss, 70 C | Trip at 1.550 V and 1.233 V (schematic clamp), 1.532 V and 1.252 V after the change above | Longer leaker, shorter free_load and narrower free_pull (`clamp-free-trip-cold.md`) |
| `clamp_burst` at ss, 70 C | VOUT 0.970 V 1 ms after the burst, because PG fell at 1.13 V as the clamp let go | Trip keeper 4 um long instead of 2 um (`pgood-fall-after-burst.md`) |

The record of the present cells reads 0.353 to 0.492 V for `drive`, 53.7 to 87.9 deg for `clamp_loop`, at most 9.14 nA for `clamp_cold`, trips from 1.283 to 1.391 V for `clamp_free` and at least 1.079 V for `clamp_burst` over the six crossings.

## Still open

This case is listed under `corner_crossings` in `signoff/pending`.

| Case | Figure | Limit |
|---|---|---|
| `board_ramp` at ss, 0 C, which is the slow_cold detector because the supplies are off in normal mode | The detector runs from VOUT alone, and the deck takes only its ramp from the supply, so this corner is the slow_cold detector on the fast_hot ramp of 1.68 mV/us, an input stronger than -18 dBm on 1 nF. PG rises at 0.961 V, and its 30 mismatch samples read 0.900 to 1.025 V, mean +-3 sigma, sigma 21 mV (`signoff sim doc/records/crossings.toml board_ramp --corner ss_cold_high --samples 30 -j 2`). PTAP rides at 0.41 of VOUT during the ramp, mostly through the gate capacitance of the comparator's input device. Holding the tap ratio makes PG late instead (1.053 V, samples to 1.124 V) and loses the 0.1 V/us row at slow_cold, so the cell was not changed for it (`pgood-ramp-tap-ratio.md`) | 0.92 to 1.08 V |

`idle` reads 41.2 nA at ff, 70 C (pgood 26.7 nA, clamp 14.5 nA) and 0.45 to 5.1 nA at the other crossings. The row holds at typical only, where it reads 3.1 nA, and the draw grows at the fast and hot corners because both blocks take their bias from leakage-based references.
