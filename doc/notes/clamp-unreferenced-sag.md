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

## Tried

A 0.15/10 load with the inject PMOS cut to 1 um (two 0.5 um fingers, L 1.5 um), and the VREF-free stack widened to 8 um to bring the trip back into its window, met the row at every corner (1.108 V at tt, 1.170 V at slow_cold, 1.152 V at fast_hot) and kept the trip at 1.353, 1.308 and 1.339 V. The same cell read 23.4 nA in `clamp_cold` at tt with VREF held at 0.2 V, against at most 10 nA. The clamp's own nodes were quiet in that run (GATE at 10 mV, free_gate at VOUT), and sense had reached 0.19 V at 12 ms with okb falling. This points to the reference-valid latch beginning to set just under its threshold (the open point `clamp_latch_threshold`), but the branch that carries the 23.4 nA was not found. Reverting the load or the stack width in the extracted deck did not change the 23.4 nA. The cell was kept without this change, so the sag row stays open in `signoff/pending`.

The runs were `signoff sim signoff/vetrel.toml clamp_free clamp_sag clamp_cold clamp_burst_free clamp_loop clamp_step clamp_step34 clamp_burst --corner tt,slow_cold,fast_hot -j 2` on that cell. Every other clamp row was met there: trip 1.353 / 1.308 / 1.339 V, cold start 4.02 / 0.243 / 9.02 nA at VREF 0 V and 0.2 V except the tt case above, step peak 1.2779 / 1.3114 / 1.2635 V.
