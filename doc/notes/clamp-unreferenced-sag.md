# VREF-free path holding on while VOUT falls

## What fails

`benches/clamp_sag.sp` drives VOUT with 1.4 mA for 20 us, so that the VREF-free path turns the shunt fully on with VREF at 0 V and the latch not set, and then drops the chain current to 34 uA, the chain's -6 dBm current at the clamp level. The row `clamp_unreferenced_sag` asks that VOUT stay at or above 1.0 V over the following 100 us. It is the block case of the unreferenced run of `overvoltage`, which fell to 0.728 V at fast_hot.

| `signoff sim signoff/vetrel.toml clamp_sag --corner C` | tt | slow_cold | fast_hot |
|---|---|---|---|
| VOUT at the end of the hold (V) | 1.443 | 1.509 | 1.417 |
| Lowest VOUT (V), at least 1.0 | 0.722 | 0.806 | 0.635 |
| VOUT 100 us after the hold (V) | 1.420 | 1.665 | 1.289 |

Note that VOUT at slow_cold ends at 1.665 V. After the collapse the VREF-free path does not trip again within the run, so the 34 uA charges the capacitor past the 1.5 V stress limit.

## Cause

A probe of the fast_hot deck shows vfree back at 0 V within 0.5 us of the drop, so the fall path works. free_gate, however, is pulled about 0.19 V below VSS by the falling VOUT, through the gate capacitance of the inject PMOS, and free_load (0.15/40, gate at VSS) lifts it again at about 10 mV/us with VOUT near 0.64 V. Until free_gate is within a threshold of VOUT, the inject PMOS keeps GATE within 5 mV of VOUT, and the shunt discharges the capacitor to where it passes only the 34 uA.

## The cold-start current of the first fix

A 0.15/10 load with the inject PMOS cut to 1 um (two 0.5 um fingers, L 1.5 um), and the VREF-free stack widened to 8 um to bring the trip back into its window, met the row at every corner (1.108 V at tt, 1.170 V at slow_cold, 1.152 V at fast_hot), but its extraction read 23.4 nA in `clamp_cold` at tt with VREF held at 0.2 V, against at most 10 nA.

A copy of that deck with a 0 V source in every clamp terminal on VOUT shows where the current goes at 12 ms. 23.3 nA of it flows through keepb_p, the 0.15/40 lv PMOS that holds okb at VOUT while the reference-valid latch is clear. sense had crawled to 0.190 V, so the set NMOS conducted against the keeper and pulled okb 74 mV below VOUT. The kept cell, run the same way, had sense at 0.127 V and 3.7 nA in keepb_p. The VREF-free path carried no current in either deck. The sizes of the sag fix only moved the wiring of sense, and the cause is that at tt the latch threshold (0.21 to 0.23 V) lies within a few nUT of the 0.2 V that `clamp_cold` holds, so sense creeps up during the 12 ms ramp and the latch crowbar follows.

## Fix

The sag fix is kept (free_load 0.15/10, free_inject 1 um, free1 to free3 8 um each), and the latch threshold is raised above 0.2 V at every corner by a sink four times as wide (`clamp-reference-latch.md`). With VREF at 0.2 V sense now stays below 0.1 V, and keepb_p carries only its off-state leakage. The driver is 4 um wide instead of 3 um, because the redrawn clamp caught the 60 uA step at fast_hot in 2.03 us, against at most 2 us.

Note that the shorter load raises the level at which the VREF-free path alone holds VOUT at a small charging current. At slow_cold on 400 nA, before the latch has set, VOUT rests at 1.456 V (`clamp_step` deck run to 60 ms, step removed), where the same path with the 0.15/40 load held about 1.33 V (`clamp-reference-latch.md`). That stays below the 1.5 V stress limit, but the margin is small, and the unreferenced stress row of `overvoltage` was not rerun.

## Results

The figures come from `signoff sim signoff/vetrel.toml clamp_loop clamp_cold clamp_free clamp_step clamp_step34 clamp_burst clamp_burst_free clamp_sag clamp_latch --corner tt,slow_cold,fast_hot -j 1`, `signoff sim signoff/vetrel.toml idle --corner tt` and `signoff run signoff/clamp.toml -j 1` (DRC clean, LVS match, area 6830.3 um2), all on the extraction that `make layout` wrote from this cell.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `clamp_unreferenced_sag` (V) | at least 1.0 | 1.106 | 1.169 | 1.151 |
| `clamp_stability`, worst of light and full shunt (deg) | at least 45 | 84.7 | 87.4 | 53.7 |
| `clamp_cold_start`, worst of VREF 0 and 0.2 V (nA) | at most 10 | 0.795 | 0.213 | 8.25 |
| `clamp_vref_free` (V) | 1.25 to 1.45 | 1.351 | 1.304 | 1.339 |
| `clamp_step_peak` (V) | at most 1.32 | 1.2777 | 1.3095 | 1.2626 |
| `clamp_step_catch` (us) | at most 2 | 1.66 | 1.70 | 2.00 |
| `clamp_step34_peak` (V) | at most 1.32 | 1.2649 | 1.2921 | 1.2476 |
| `clamp_step34_catch` (us) | at most 1.5 | 2.46 | 2.46 | 2.82 |
| `clamp_burst_release` (V) | at least 1.0 | 1.130 | 1.172 | 1.078 |
| `clamp_burst_free_release` (V) | at least 1.0 | 1.347 | 1.215 | 1.210 |
| `clamp_latch_stuck` (V) | at most 0.1 | 0.00002 | 0.00001 | 0.00005 |
| `clamp_latch_valid` (V) | at least 0.98 | 1.080 | 1.080 | 1.074 |
| `clamp_shunt_current` (uA) | at least 60 | 1014.5 | 841.3 | 1129.8 |
| `idle_current`, detector and clamp (nA) | at most 20 | 3.03 | | |

Both settling rows read a slope between -0.0006 and 0 mV/us. `clamp_step34_catch` stays open. Note that `clamp_step_catch` at fast_hot is exactly at its limit. During the 1.4 mA hold of `clamp_sag`, VOUT reaches 1.528 V at slow_cold and 1.513 V at fast_hot.
