# Clamp too slow for a -6 dBm arrival

## Symptom

In the first cut, -6 dBm arriving at the regulation point lifted VOUT on 1 nF by about 34 mV/us, and VOUT passed 1.32 V about 3.5 us after the arrival at tt with the shunt still off. The block run of pgood and clamp on 1 nF with a 34 uA step at slow_cold took VOUT to 1.81 V.

## Cause

The error amplifier's tail was about 0.3 nA and slewed its 0.5 pF drive node at under 1 mV/us. The only fast path was the VOUT rise across the driver PMOS, whose current grows by e for every n UT (about 35 mV) of rise, and the shunt copied that current linearly. Going from a few hundred nanoamps to 60 uA of shunt current needed about 200 mV of VOUT.

A faster amplifier cannot fix this on its own. With VOUT integrating the chain current, the amplifier's integrating path must stay slower than the proportional path to keep its phase margin, so the proportional path has to carry the step.

## Fix

The shunt gate now sits at the top of a stack of four diode-connected lv NMOS in their own p-wells, fed by the driver. The gate voltage is four diode drops, so the shunt current grows with roughly the fourth power of the driver current and a 60 uA step is caught within 70 to 100 mV of VOUT. The shunt was halved to 15 um, which halves its gate capacitance and still sinks 60 uA below 1.27 V at every corner. The amplifier, the drive capacitor and the loop's phase margin are unchanged.

Two stack lengths were tried beside four. With three diodes (and the 30 um shunt), t90 was 2.01 to 2.58 us at tt. With five diodes, the slow_cold peak rose to 1.334 V because the stack left subthreshold.

## Runs that show it

`signoff sim signoff/vetrel.toml clamp_step --corner CORNER` brings VOUT up on 400 nA, waits until 25 ms and steps 60 uA on with a 100 ns edge.

| Corner | Regulation (V) | Peak (V) | t90 (us) | Final slope (mV/us) |
|---|---|---|---|---|
| tt | 1.1997 | 1.2674 | 1.55 | -0.0002 |
| slow_cold | 1.2229 | 1.3145 | 1.77 | -0.00001 |
| fast_hot | 1.1694 | 1.2455 | 1.92 | -0.0006 |

The slow_cold peak keeps 5 mV and the fast_hot t90 keeps 0.08 us against the specification's limits. The slow_cold regulation level is high because VREF settles at 0.365 V there and CTAP sits at 0.293 of VOUT with PG high.
