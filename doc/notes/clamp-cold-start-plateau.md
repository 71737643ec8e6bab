# VOUT near 1.50 V after a -6 dBm cold start at slow_cold

## What fails

`cold_start` (`vetrel/benches/cold_start.py`) charges the board's 1 nF from VOUT = 0 V with the chain's -6 dBm current at each corner, a current source set from the held-VOUT runs of `make chain-6dbm` (`doc/records/chain_6dbm.txt`). The detector and the extracted clamp run as on the board, with a 1 Gohm load. The run lasts 40 ms, so that the clamp's reference-valid latch sets and VOUT settles, and it reads the largest voltage across any terminal pair of the sg13_lv devices of the detector and the clamp. The rows are `cold_start_stress` (at most 1.5 V) and `cold_start_settled` (VOUT at 40 ms, at most 1.32 V).

COLD_START_TABLE

At slow_cold VOUT reaches 1.36 V within 60 us, where the VREF-free path catches the fast rise. It then creeps up, to 1.40 V at 1 ms, 1.48 V at 3 ms and 1.50 V at 7.5 ms, and holds there until the latch sets. Once it has set, the amplifier slews drive down on its picoamp tail for about 4 ms before VOUT falls, and VOUT settles at 1.2255 V. The worst pair is the drain of `xin_tap` (drive) to its bulk: drive stays about 10 mV above VOUT as VOUT turns down. The bench has no RF, so the tank's trim switches, whose drains swing a few millivolts below VSS at -6 dBm, are not among the watched pairs; at VOUT = 1.503 V they would add about 8 mV.

## Cause

Two time scales meet at slow_cold.

- The latch sets about 16 ms after the start. VREF has settled within 0.1 ms, but `sense` rises at about 20 mV/ms: the detector compares a copy of the reference current in an hv NMOS with the off-state leakage of an hv NMOS 3500 times its W/L, and at ss and 0 C both are picoamps or less, while the sink's own 88 um of drain holds most of the capacitance on `sense` (`clamp-reference-latch.md`). At tt it sets at 0.84 ms, and at fast_hot while VOUT is still rising.
- The VREF-free path trips on a fast rise through the capacitance of its three hv PMOS diodes, which lifts `vfree` (`clamp-free-trip-cold.md`). At a standstill the leakers (`free_leak` and, more, `fall_pull`) bring `vfree` back down within milliseconds, and the path then holds VOUT only where the diodes' own current matches them. With the clamp's VREF held at 0 V and VOUT ramped from 0.9 to 1.6 V in 140 ms, the path takes 1 uA at 1.502 V at slow_cold, 1.441 V at tt and 1.323 V at fast_hot, and 23 uA within 6 mV above that. That level falls by about 3 mV/K.

No bench before this one held VOUT at the chain's current for the milliseconds that the latch takes at slow_cold: `clamp_free` rises at 16 mV/us, the unreferenced `overvoltage` run lasts 2,000 cycles from 1.40 V, and `clamp_sag` and `clamp_burst_free` end within 1.2 ms.

## Attempts

Each attempt ran copies of the decks that `signoff sim signoff/vetrel.toml cold_start` and `clamp_free` wrote, with the extracted clamp's netlist edited as described, plus the ramp deck above for the standstill level.

1. Detector on lv devices. With `det_in` and the 16 fingers of `det_sink` changed to sg13_lv_nmos at the same sizes, the latch set 34 us after the start at slow_cold and 32 us at tt, so the drive capacitor caught the rise, and VOUT peaked at 1.223 V and 1.210 V. But a DC sweep of the detector alone put the threshold at 0.174 to 0.182 V at slow_cold, below the 0.2 V of a stuck reference that `clamp_latch_stuck` must refuse, and above 0.45 V at fast_hot, where the latch never set and VOUT stayed at 1.333 V on the VREF-free path. With VREF at 0.37 V the lv input is near its threshold, so the detector drew 107, 280 and 668 nA at 1.08 V (slow_cold, tt, fast_hot) against 20 nA for the whole of detector and clamp at tt. With hv devices, the ratio that sets the threshold makes the current that lifts `sense` about 34 times the sink's leakage, and the sink's drain holds most of the capacitance on `sense`, so widening both devices together does not shorten the set (an estimate from the figures above, not a run).
2. Capacitance on vfree to hold the trip level. Ideal capacitors from VOUT to vfree and from vfree to VSS slow the creep: 216 and 200 fF kept VOUT at or below 1.451 V at slow_cold, and 432 and 400 fF at or below 1.411 V. They also move the trip of `clamp_free`, which rests on the stack's capacitance against the leakers' pull: it fell to 1.201 V at tt and 1.230 V at fast_hot with 216 and 200 fF, and to 1.198 and 1.097 V with 432 and 400 fF, against 1.25 to 1.45 V. 108 and 100 fF gave 1.485 V at slow_cold and a trip of 1.207 V at tt, and 216 and 260 fF a trip of 1.585 V at slow_cold.
3. A lower standstill level. The level's corner spread leaves no room: `clamp_cold` allows 10 nA at 1.08 V, and the base clamp already passes 8.2 nA there at fast_hot on the ramp deck. `free_leak` as an hv NMOS of 2/0.5 um with `fall_pull` 16 um long put the 1 uA level at 1.383 V at slow_cold, but 1.127 V at fast_hot, where the clamp then passed 103.7 nA at 1.08 V. The top diode as an lv PMOS gave 1.262 V at slow_cold and 302 nA at 1.08 V at fast_hot. A leaker 48 um long moved the level by 14 mV at slow_cold, because `fall_pull` leaks more than `free_leak`. In each variant the level fell by about 3 mV/K, while the window between the 1.44 V that slow_cold needs and the 1.32 V that fast_hot keeps allows about 1.7 mV/K.

The cell was not changed. `cold_start_stress` stays open in `signoff/pending` with its figure at slow_cold. Mending it needs a reference-valid detector that sets within tens of microseconds at ss and 0 C without a bias current, or a VREF-free level with a temperature coefficient of under 1.7 mV/K.
