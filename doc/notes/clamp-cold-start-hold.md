# Clamp turning on during a fast start

## Symptom

At slow_cold, with VOUT ramped from 0 to 1.0 V in 2 ms, the first clamp took 290 uA at VOUT = 1.0 V while VREF was still at 0.31 V.

## Cause

The drive capacitor holds drive against VSS. Until the reference is up the amplifier has no bias, and the only pull-up on drive was a leaking PMOS of a few femtoamps at 0 C. drive stayed behind VOUT, and the driver PMOS saw the difference as gate drive. An earlier version used a thin-oxide PMOS as that capacitor, and its gate tunnelling current alone turned the driver on at 1.1 V.

## Fix

A PMOS pulls drive to VOUT until the reference-valid latch has set (see `clamp-reference-latch.md`). The latch powers up invalid and sets once VREF passes about 0.21 to 0.31 V, depending on the corner. The capacitor on drive is thick oxide.

## Run that shows it

`signoff sim signoff/vetrel.toml clamp_cold --corner CORNER` ramps VOUT to 1.08 V in 10 ms with the clamp's VREF held at 0 V and then at 0.2 V and prints the largest clamp current.

| Corner | imax_na, VREF 0 V and 0.2 V |
|---|---|
| tt | 0.74 and 1.32 |
| slow_cold | 0.204 and 0.204 |
| fast_hot | 7.83 and 9.30 |

At fast_hot most of it is subthreshold leakage of the VREF-free path and the latch at 70 C.
