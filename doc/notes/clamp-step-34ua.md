# Clamp catch of the real -6 dBm current

## Symptom

The whole-circuit `overvoltage` run steps -6 dBm onto VOUT at the clamp's own level, and the chain then delivers about 34 uA, falling as VOUT rises. After 2.17 us VOUT was still rising at every corner (19.6 mV/us at tt, 30.3 mV/us at slow_cold, 26.0 mV/us at fast_hot), so the shunt carried only a third to a half of the chain current by then. The 60 uA case of `clamp_step` hides this, because it lifts VOUT twice as fast and so builds the driver's overdrive twice as fast.

The 34 uA case of the step bench (`benches/clamp_step34.sp`) shows the same miss on its own.

| Corner | Regulation (V) | Peak (V) | t90 (us) | Final slope (mV/us) |
|---|---|---|---|---|
| tt | 1.2084 | 1.2635 | 2.31 | -0.0002 |
| slow_cold | 1.2248 | 1.2982 | 2.57 | -0.00001 |
| fast_hot | 1.1841 | 1.2447 | 2.65 | -0.0005 |

Each line comes from `signoff sim signoff/vetrel.toml clamp_step34 --corner CORNER`. The row `clamp_step34_catch` asks for 1.5 us.

## Cause

The proportional path is the driver PMOS against the held drive node, followed by the four-diode gate stack. It gives at best one e-fold of shunt current per n UT / 4 of VOUT, about 10 mV at fast_hot. Going from the 400 nA standing current to 30.6 uA is 4.3 e-folds, so the catch needs 45 to 55 mV of VOUT. At 34 mV/us, falling as the shunt takes over, that takes more than 2 us. At slow_cold the gain is better, but the driver's current at the regulation point is so small that charging the shunt gate sets the pace.

## Changes tried

Every change below was run with `clamp_step34` at the corners shown and none was kept. The cell is unchanged.

| Change | slow_cold t90 (us) | fast_hot t90 (us) | Result |
|---|---|---|---|
| Stack diodes 4 um instead of 1 um | not run | 3.25 | slower, the stack takes the driver's current from the gate |
| 0.5 pF MIM from VOUT to GATE | not run | 2.49 (tt 3.17) | slower, the gate must rise faster than VOUT, so the capacitor loads it |
| Shunt 45 um | not run | 2.21 | a little faster, the shunt stays nearer subthreshold |
| Shunt 45 um, driver 8 um | not run | 2.21 | the driver's width does not matter |
| Five diodes, shunt 45 um | not run | 1.80 | faster when hot |
| Six diodes, shunt 45 um | 4.36, peak 1.351 V | 1.70 | the stack starves the gate when cold |
| Five diodes, shunt 90 um | 4.31, peak 1.352 V | 1.87 | the same |
| Five 2 um diodes, shunt 45 um | 3.09 | 1.88 | the same |
| Five diodes, shunt 30 um | 3.57, peak 1.327 V | 1.88 | the same |
| Extra 4 um tail mirrored from the stack | 2.50 | 1.59 (tt 1.58) | tt slope at the end +0.00003 mV/us and clamp_loop's phase reads 404 deg at slow_cold and 373 deg at tt, so the loop changes shape |
| Extra 16 um tail mirrored from the stack | 8.03, peak 1.456 V | 1.56 | the loop relaxes at slow_cold and never regulates |

More stack gain helps only when hot, and a driver that grows with the shunt current makes the integrator fast enough to upset the loop. The next thing to try is a driver boost that grows with dVOUT/dt and has its own standing bias, so that it answers in well under a microsecond without touching the amplifier's integrator.
