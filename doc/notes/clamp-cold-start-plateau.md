# VOUT near 1.50 V after a -6 dBm cold start at slow_cold

## What failed

`cold_start` (`vetrel/benches/cold_start.py`) charges the board's 1 nF from VOUT = 0 V with the chain's -6 dBm current at each corner, a current source set from the held-VOUT runs of `make chain-6dbm` (`doc/records/chain_6dbm.txt`, 24.7 to 23.9 uA from 1.1 to 1.6 V at slow_cold). The detector and the extracted clamp run as on the board, with a 1 Gohm load. The run lasts 40 ms, so that the clamp's reference-valid latch sets and VOUT settles, and it reads the largest voltage across any terminal pair of the sg13_lv devices of the detector and the clamp. The rows are `cold_start_stress` (at most 1.5 V) and `cold_start_settled` (VOUT at 40 ms, at most 1.32 V).

On the clamp before this change, copies of the decks of `signoff sim signoff/vetrel.toml cold_start --corner tt,slow_cold,fast_hot` with that clamp's extraction read:

| Corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| Latch set (ms) | 0.83 | 16.36 | 0.046 |
| Peak VOUT (V) | 1.4469 | 1.5035 | 1.3515 |
| Largest sg13_lv pair (V) | 1.4566 | 1.5146 | 1.3594 |
| Time above 1.32 V (ms) | 1.33 | 24.2 | 0.03 |
| VOUT at 40 ms (V) | 1.2114 | 1.2255 | 1.1885 |

At slow_cold VOUT reached 1.36 V within 60 us, where the VREF-free path caught the fast rise, then crept to 1.40 V at 1 ms, 1.48 V at 3 ms and 1.50 V at 7.5 ms, and held there until the latch set. The worst pair was the drain of `xin_tap` (drive) to its bulk, about 10 mV above VOUT as VOUT turned down. The bench has no RF, so the tank's trim switches, whose drains swing a few millivolts below VSS at -6 dBm, are not among the watched pairs.

## Cause

Two time scales met at slow_cold.

- The latch set 16 ms after the start, although VREF had settled within 0.1 ms. The detector compared a copy of the reference current in an hv NMOS (0.3/6 um) with the off-state leakage of an hv NMOS 88 um wide. At ss and 0 C both are picoamps or less, and the sink's own drain held most of the capacitance on `sense`, which rose at about 20 mV/ms. Because the threshold is set by the ratio of the two devices, widening both does not shorten the set.
- The VREF-free path trips on a fast rise through the capacitance of its three hv PMOS diodes (`clamp-free-trip-cold.md`). At a standstill the leakers (`fall_pull` more than `free_leak`) bring `vfree` back down within milliseconds, and the path then holds VOUT only where the diodes' own current matches them. With the clamp's VREF held at 0 V and VOUT ramped from 0.9 to 1.6 V in 140 ms, the path takes 1 uA at 1.502 V at slow_cold, 1.441 V at tt and 1.323 V at fast_hot, and 23 uA within 6 mV above that.

No earlier bench held VOUT at the chain's current for the milliseconds that the latch took at slow_cold: `clamp_free` rises at 16 mV/us, the unreferenced `overvoltage` run lasts 2,000 cycles from 1.40 V, and `clamp_sag` and `clamp_burst_free` end within 1.2 ms.

## Fix

The latch now sets while a -6 dBm start is still ramping VOUT, so that the drive capacitor holds drive below VOUT and the driver catches the rise.

- The sink is an lv NMOS of 0.45/3 um, whose off-state leakage is thousands of times that of an hv device of its size, so `sense` carries only a few femtofarads. The input is an hv NMOS of 4.5/2 um on VREF. The two thresholds no longer cancel, and a DC sweep of the detector alone puts the set at VREF = 0.272 V at slow_cold, 0.282 V at tt, 0.284 V at fast_hot, 0.254 V at ss and 70 C and 0.299 V at ff and 0 C with VOUT at 0.8 V, and within 3 mV of that up to 1.5 V, between the stuck 0.2 V of `clamp_latch_stuck` and the 0.33 V of `clamp_latch_valid`.
- The input copy draws about 19 nA at fast_hot. On `startup` at fast_hot, whose source gives 50 nA at VOUT = 1.0 V, that draw kept VOUT below the power-good threshold and PG never rose. An hv PMOS (`xdet_en`, 0.3/0.5 um) gated by `ok` now feeds the detector's mirror, so the detector turns off once `ok` is high, after `keepb_n` holds `okb` low. The clamp's idle draw at VOUT = 1.0 V is 0.65 nA at tt, against 1.38 nA without the switch.
- The layout places the detector's PMOS above the sink and the set device, so `sense` is an 8 um track. With the same devices placed as before, a 40 um `sense` track held 12 fF to VSS and the peak at slow_cold was 1.4413 V instead of 1.3877 V (`signoff sim signoff/vetrel.toml cold_start --corner slow_cold` on each extraction, before the chain's current was taken from the record).

Other sizes were run in copies of the cold-start and `clamp_cold` decks at slow_cold and fast_hot, with the earlier extracted netlist edited and the wire capacitance on `sense` set to 3 fF, before the layout was redrawn. A wider input sets the latch sooner and draws more while VREF sits at 0.2 V, where `clamp_cold` allows 10 nA at fast_hot (8.41 nA before the change): input 9/2 and sink 0.9/3 gave 1.370 V and 9.85 nA, input 6/2 and sink 0.6/3 gave 1.389 V and 9.41 nA, 4.5/2 and 0.45/3 gave 1.402 V and 9.14 nA, and 3/2 and 0.3/3 gave 1.422 V and 8.82 nA. Longer sinks lowered the threshold at fast_hot towards 0.2 V: with input 9/2 and sink 0.9/8, `sense` sat 15 mV up with VREF at 0.2 V and `clamp_cold` read 10.66 nA at fast_hot.

With the latch set early, a fast start is caught by the amplifier's path below its regulation level, and the picoamp tail then slews drive up behind VOUT. In `clamp_step` at slow_cold, whose VOUT comes up on 400 nA, VOUT is at 0.977 V after 3 ms and within 1 mV of its level of 1.222 V only after 18.8 ms (a copy of that deck with drive saved). The step still waits until 45 ms.

## Results

`signoff sim signoff/vetrel.toml cold_start --corner tt,slow_cold,fast_hot` on the redrawn clamp:

| Corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| Latch set (ms) | 0.034 | 0.047 | 0.020 |
| Peak VOUT and largest sg13_lv pair (V) | 1.2114 | 1.4004 | 1.1885 |
| Time above 1.32 V (ms) | 0 | 3.44 | 0 |
| VOUT at 40 ms (V) | 1.2114 | 1.2252 | 1.1885 |

`cold_start` runs at the three signed-off corners only, because its chain currents are recorded there. Copies of its slow_cold and fast_hot decks at the ss, 70 C and ff, 0 C corners of `doc/records/crossings.toml` read a peak of 1.2158 and 1.1883 V, with the latch set after 33 and 31 us.

The same run of the clamp and detector benches (`powergood`, `startup`, `board_ramp`, `board_hold`, `fast_ramp`, `idle`, `clamp_loop`, `clamp_cold`, `clamp_free`, `clamp_step`, `clamp_step34`, `clamp_burst`, `clamp_burst_free`, `clamp_sag`, `clamp_latch`) met every row at the three corners. `clamp_step34_catch`, open in `signoff/pending`, read 2.21, 2.56 and 2.71 us, against 2.21, 2.55 and 2.71 us before. `signoff run signoff/clamp.toml` passed (DRC, LVS, held shunt current).

## Attempts that were not kept

These ran in copies of the decks of `cold_start` and `clamp_free`, with the earlier extracted clamp's netlist edited, and in the ramp deck above.

1. Detector on lv devices at the earlier sizes. The latch set after 34 us at slow_cold and VOUT peaked at 1.223 V, but the input at VREF = 0.37 V is near its threshold: the detector drew 107, 280 and 668 nA at 1.08 V (slow_cold, tt, fast_hot), the threshold fell to 0.174 V at slow_cold, and at fast_hot the latch never set.
2. Capacitors on vfree to hold the trip level. Ideal capacitors of 216 fF from VOUT and 200 fF to VSS kept VOUT at or below 1.451 V at slow_cold, but moved the trip of `clamp_free` to 1.201 V at tt and 1.230 V at fast_hot, against 1.25 to 1.45 V.
3. A lower standstill level of the VREF-free path. An hv leaker with `fall_pull` 16 um long put the 1 uA level at 1.383 V at slow_cold and 1.127 V at fast_hot, where the clamp then passed 103.7 nA at 1.08 V against the 10 nA of `clamp_cold`. The level falls by about 3 mV/K in every variant tried.

The VREF-free path's standstill level is unchanged: if the reference never starts, a -6 dBm input holds VOUT near 1.50 V at slow_cold.
