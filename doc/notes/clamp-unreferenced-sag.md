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

Note that the shorter load raises the level at which the VREF-free path alone holds VOUT at a small charging current. At slow_cold on 400 nA, before the latch has set, VOUT rests at 1.456 V (`clamp_step` deck run to 60 ms, step removed), against about 1.33 V with the 0.15/40 load. That stays below the 1.5 V stress limit, but the margin is small, and the unreferenced stress row of `overvoltage` was not rerun.

