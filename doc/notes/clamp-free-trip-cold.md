# VREF-free trip late at ff and 0 C

## What failed

`clamp_free` lifts VOUT at 16 mV/us with VREF held at 0 V and reads VOUT where the shunt takes 100 uA. The row `clamp_vref_free` asks for 1.25 to 1.45 V. On the extraction of the cell before this fix, the trip was met at the signed-off corners but not at two crossings.

| Corner | tt | slow_cold | fast_hot | ss, 70 C | ff, 0 C |
|---|---|---|---|---|---|
| Trip (V) | 1.348 | 1.304 | 1.337 | 1.2498 | 1.529 |

The figures come from `signoff sim signoff/vetrel.toml clamp_free --corner tt,slow_cold,fast_hot` and `signoff sim doc/records/crossings.toml clamp_free --corner ss_hot,ff_cold`. The case at ss and 70 C, recorded earlier at 1.252 V, read 1.2498 V in this run, so it was also just outside.

## Cause

The trip is where vfree, below the three hv PMOS diodes, reaches the level at which free_pull overcomes free_load. During the bench's fast rise the diodes carry only a few picoamps at every corner but fast_hot, less than the lv leaker free_leak (0.3/4, gate at VSS) draws from vfree. vfree then rises through the diodes' capacitance alone, by about 0.3 V for every volt of VOUT, and the leaker's current holds it down.

The currents below were read at VOUT = 1.2 V in copies of the decks that `signoff sim` wrote, with the device currents saved (ngspice, 16 mV/us).

| Corner | free_leak (pA) | Stack (pA) | vfree at VOUT = 1.0 V | vfree per volt of VOUT, 1.0 to 1.4 V | Trip (V) |
|---|---|---|---|---|---|
| tt | 48 | 6.6 | 0.457 | 0.30 | 1.348 |
| slow_cold | 1.6 | 0.08 | 0.527 | 0.29 | 1.304 |
| fast_hot | 1300 | 2400 | 0.171 | 0.86 | 1.337 |
| ss, 70 C | 59 | 55 | 0.457 | 0.30 | 1.250 |
| ff, 0 C | 83 | 6.1 | 0.395 | 0.30 | 1.529 |

At ff and 0 C the leaker passes more than at tt or at ss and 70 C, because the fast model lowers the lv threshold by more than the cold raises it, while the cold hv diodes pass no more than at tt. vfree is 62 mV lower than at tt when VOUT passes 1.0 V, and at 0.3 V per volt that costs about 0.18 V of VOUT. The trip is therefore set by the leakage of free_leak against the stack's capacitive coupling, not by a threshold. Only at fast_hot do the diodes carry the leak, so that vfree follows VOUT at a fixed offset.

A 4u to 8u change of the leaker's length alone moved the trip by -98 mV at ff and 0 C, -53 mV at tt, -31 mV at ss and 70 C, -30 mV at fast_hot and -1 mV at slow_cold.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| free_leak | L 4u | L 24u | Less leak, so vfree is no longer held down at ff and 0 C |
| free_load | L 10u | L 3u | vfree must rise further before free_pull overcomes the stronger load, which brings ss and 70 C back into the window |
| free_pull | W 2u | W 1.5u | With less leak, vfree sits higher during a cold start, and the narrower pull keeps its current at 70 C down |

The sizes were chosen with ngspice on copies of the extracted decks of all five corners, with the device edited in the netlist. The other sizes tried are listed below with their trips at ss and 70 C and at ff and 0 C. The first five were run on the extraction of the old cell and the last three on a drawing with the 24u leaker and the 3u load.

| Leaker L, load L, other | ss, 70 C (V) | ff, 0 C (V) | Why not kept |
|---|---|---|---|
| 16u, 5u | 1.250 | 1.402 | ss and 70 C at the limit |
| 24u, 4u | 1.255 | 1.383 | ss and 70 C at the limit |
| 32u, 3u | 1.273 | 1.391 | longer device, no better margin |
| hv leaker 4/0.5 | 1.115 | 1.210 | too little leak, every corner trips low |
| leaker source on fall | 1.096 | 1.208 | the leak stops during any rise |
| 24u, 3u, free_pull 2u | 1.278 | 1.378 | `clamp_cold` 8.95 nA at fast_hot and 8.79 nA at ss and 70 C |
| 24u, 3u, free_pull 1u | 1.303 | 1.398 | slow-ramp level at 400 nA 36 mV above the old cell at tt and 33 mV at fast_hot |
| 24u, 3u, free_pull 2u, stack 6u, leaker 32u | 1.338 | 1.439 | slow_cold trips at 1.489 V |

A 0.15u wide leaker leaks more at ff and 0 C than a 0.3u one, and pushed that corner above 1.55 V. The leaker's own current falls less than its length suggests. At a drain voltage of 0.4 V (operating point of the single device) the 24u leaker passes 20 pA at tt and 28 pA at ff and 0 C, against 45 pA and 81 pA for the 4u one, because junction and edge leakage take a larger share.

The leaker is drawn 20 um longer, so the clamp is now 201.9 um by 37.7 um (7616.2 um2) and its wiring is 223.6 fF.

## Results

Every figure below is on the extraction of the new cell. The clamp rows come from `signoff sim signoff/vetrel.toml clamp_loop clamp_cold clamp_free clamp_sag clamp_latch clamp_step clamp_step34 clamp_burst clamp_burst_free --corner tt,slow_cold,fast_hot -j 2`, `idle` from `signoff sim signoff/vetrel.toml idle --corner tt`, and `clamp_shunt_current` from `signoff run signoff/clamp.toml -j 1` (SIGNOFF PASS, DRC clean, LVS match).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `clamp_vref_free` (V) | 1.25 to 1.45 | 1.325 | 1.388 | 1.358 |
| `clamp_stability`, light / full shunt (deg) | at least 45 | 84.6 / 87.9 | 87.3 / 87.9 | 53.7 / 86.9 |
| `clamp_cold_start`, VREF 0 / 0.2 V (nA) | at most 10 | 0.729 / 0.782 | 0.212 / 0.212 | 8.01 / 8.41 |
| `clamp_unreferenced_sag` (V) | at least 1.0 | 1.199 | 1.224 | 1.164 |
| `clamp_latch_stuck` (V) | at most 0.1 | 0.00002 | 0.00001 | 0.00005 |
| `clamp_latch_valid` (V) | at least 0.98 | 1.080 | 1.080 | 1.074 |
| `clamp_step_peak` (V) | at most 1.32 | 1.2742 | 1.3134 | 1.2595 |
| `clamp_step_catch` (us) | at most 2 | 1.46 | 1.76 | 1.89 |
| `clamp_step34_peak` (V) | at most 1.32 | 1.2623 | 1.2955 | 1.2458 |
| `clamp_step34_catch` (us) | at most 1.5 | 2.21 | 2.55 | 2.71 |
| `clamp_burst_release` (V) | at least 1.0 | 1.133 | 1.172 | 1.078 |
| `clamp_burst_free_release` (V) | at least 1.0 | 1.320 | 1.219 | 1.182 |
| `clamp_shunt_current` (uA) | at least 60 | 1350.8 | 1120.3 | 1503.1 |
| `idle_current`, detector and clamp (nA) | at most 20 | 3.11 | | |

Both settling rows read a slope between -0.0006 and 0 mV/us. `clamp_step34_catch` stays open as before. The light-shunt phase margin at fast_hot fell from 87.0 deg (clean-clone CI run of ffd2471) to 53.7 deg with this change, and reads 53.6 deg at ff, 70 C with wcs passives in `make crossings`. It still meets the 45 deg row, and its cause was not looked into.

The crossings come from `signoff sim doc/records/crossings.toml clamp_loop clamp_cold clamp_free --corner ss_hot,ff_cold -j 2`.

| Case | ss, 70 C | ff, 0 C | Limit |
|---|---|---|---|
| `clamp_free`, trip (V) | 1.281 | 1.376 | 1.25 to 1.45 |
| `clamp_loop`, light / full shunt (deg) | 80.3 / 87.9 | 85.2 / 87.7 | at least 45 |
| `clamp_cold`, VREF 0 / 0.2 V (nA) | 6.32 / 6.36 | 1.93 / 2.23 | at most 10 |

The trip now spans 1.281 to 1.388 V over the five corners, against 1.250 to 1.529 V before.

## Caveats

Note that `clamp_cold` rose at the hot corners, from 8.28 to 8.41 nA at fast_hot and from 3.04 to 6.36 nA at ss and 70 C. With less leak, vfree sits higher at the end of the cold-start ramp (0.45 V at ss and 70 C), and free_pull conducts. The current is set by vfree and the pull's width, not by the load. With free_pull at 2u, a 4u load read the same.

The level that the path holds on a slow rise moved little. With VOUT rising at 0.16 mV/us from 0.9 V (copies of the `clamp_free` decks with a 100 times slower ramp), VOUT at 400 nA of clamp current reads 1.4335 V at tt, 1.4928 V at slow_cold and 1.3167 V at fast_hot, against 1.4215, 1.4938 and 1.3104 V before. At 100 uA it reads 1.457, 1.545 and 1.340 V, against 1.431, 1.506 and 1.324 V. The unreferenced stress row of `overvoltage` rests on that level and was not rerun.

The trip depends on the capacitance of vfree, as the cause implies. In copies of the final decks, 5 fF added from VOUT to vfree moved the trip to 1.04 to 1.11 V at every corner except fast_hot (1.357 V), and 5 fF from vfree to VSS moved it to 1.44 V at ss and 70 C, 1.57 V at tt and above 1.6 V at both cold corners. Any change of the drawing near vfree or free_gate must be followed by `clamp_free` at all five corners.
