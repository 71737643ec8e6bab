# VREF-free path: late trip and no release

## Symptom

With VREF held at 0 V and VOUT rising at 16 mV/us, the first cut's VREF-free path let the shunt take 100 uA only at 1.536 V at tt and 1.520 V at slow_cold, above the 1.5 V stress limit. After a 4 ms, 34 uA burst at slow_cold, `free_gate` stayed 0.44 V below VOUT and the shunt stayed on until VOUT fell to 0.59 V. From VOUT = 1.40 V at tt with -6 dBm on, VOUT fell to 0.73 V.

## Cause

`free_gate` had only an off-state lv PMOS as its pull-up, so nothing brought it back once the pull NMOS had let go, and it also made the trip slow. `vfree`, below the stack of three hv PMOS diodes, is pulled down only by an off-state leaker, which at 0 C needs milliseconds to discharge it.

## Fix

- `free_gate` is loaded by a long hv PMOS with its gate at VSS, a defined current of tens of nanoamps that pulls it back to VOUT as soon as the pull device lets go. The inject PMOS turns on only when the hv pull NMOS overcomes this load.
- The stack devices are 8 um wide (6 um in the first fix, widened with the shorter load of `clamp-unreferenced-sag.md`), so `vfree` sits about 1.0 V below VOUT at every corner.
- A capacitor from VOUT into the source of a common-gate NMOS discharges `vfree` whenever VOUT falls, which ends the hold at the end of a burst.
- The pull device is hv. An lv pull passed 5 to 7 nA at fast_hot with VOUT at 1.08 V, and `clamp_cold` read 18 to 72 nA there.

An lv pull with a diode-connected load, tried first, let the shunt carry the whole 400 nA of the charging source at 1.128 V at tt.

## Remaining behaviour

While it holds VOUT at fast_hot, the VREF-free path settles into a limit cycle of about 25 mV peak to peak with a period near 6 us. The benches read the held level and current as averages over the last 50 us of the burst.

## Runs that show it

`signoff sim signoff/vetrel.toml clamp_free --corner CORNER` and `signoff sim signoff/vetrel.toml clamp_burst_free --corner CORNER`. The burst bench brings VOUT up from 0 V at 60 mV/us with the clamp's VREF at 0 V, holds 60 uA for 200 us and reads VOUT 1 ms after the burst ends.

| Corner | Trip at 100 uA, 16 mV/us (V) | Held at 60 uA (V) | VOUT 1 ms after the burst (V) |
|---|---|---|---|
| tt | 1.413 | 1.389 | 1.344 |
| slow_cold | 1.332 | 1.328 | 1.185 |
| fast_hot | 1.289 | 1.276 | 1.198 |
