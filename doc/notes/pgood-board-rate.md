# Power-good late at the board's charging rate

## Symptom

On the board the chain charges the 1 nF storage capacitor at -18 dBm, and VOUT passes 1.0 V at about 0.61 mV/us at tt, 0.11 mV/us at slow_cold and 1.63 mV/us at fast_hot (the chain's net current at VOUT = 1.0 V, 607, 110 and 1634 nA). The `board_ramp` bench charges VOUT at exactly those rates. With the first-cut detector it read the following (`signoff sim signoff/vetrel.toml board_ramp --corner CORNER`, first-cut `cells/pgood.sp`):

| Corner | `powergood` rise (V) | `board_ramp` rise (V) | Late part (mV) |
|---|---|---|---|
| tt | 0.992 | 1.047 | 55 |
| slow_cold | 1.008 | 1.031 | 23 |
| fast_hot | 0.994 | 1.015 | 21 |

A late part of 55 mV leaves no room under 1.08 V for the 3-sigma spread of about 36 mV.

## Cause

The first-cut comparator ran on about 0.4 nA at tt. Its first stage integrates gm times an overdrive that itself grows with the ramp, so the delay goes as the square root of C / (gm x rate), and the late part (rate x delay) grows as the square root of the rate. The second stage pulled PGB down against a quarter of the tail current, through a 20 fF capacitor, which added tens of microseconds more.

## Fix

- A ramp bias. A 1 pF thick-oxide PMOS capacitor in accumulation, from VOUT into an NMOS diode, turns dVOUT/dt into about 1 nA per mV/us. Four times that current is added to the comparator's bias, so the delay falls as the ramp steepens and the late part stays roughly constant. A series NMOS on VREF keeps this current off until the reference is up.
- The static bias is about 1 nA in the tail at tt.
- The second stage drives a small node, trip, through an hv NMOS of 0.5 um2, and two inverters restore a full swing for PGB and PG. PGB is now an inverter output, so it follows VOUT with real current (see `pgood-early-at-hold.md`).
- The VREF-side device of the input pair carries the mirror diode, with the tap-side load made 15% narrower. This moves the trip up by about 15 mV at VOUT, which centres the three corners around 1.0 V.

With the fix, the same runs read:

| Corner | `powergood` rise (V) | `board_ramp` rise (V) | Late part (mV) |
|---|---|---|---|
| tt | 0.998 | 1.017 | 19 |
| slow_cold | 1.011 | 1.030 | 19 |
| fast_hot | 0.978 | 0.990 | 12 |

Note that `powergood` at its 3 mV/ms ramp also reads a few millivolts of delay, so the late part is slightly understated.

## Rates of the present chain

`board_ramp` and `board_hold` still take their rates from the first cut's net currents (607, 110 and 1634 nA). The extracted chain delivers 481, 76 and 1464 nA at VOUT = 1.0 V in the clean-clone CI run of 3c20753, so on the board VOUT passes 1.0 V 1.1 to 1.4 times slower than in these benches. The benches were not rerun at the lower rates. In that run `board_ramp` read 1.011, 1.013 and 0.987 V, within 14 mV of the static `powergood` rise at each corner.
