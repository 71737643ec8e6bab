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

More stack gain helps only when hot, and a driver that grows with the shunt current makes the integrator fast enough to upset the loop. The second round therefore looked at a driver boost that grows with dVOUT/dt and has its own standing bias.

## Boost that grows with dVOUT/dt

This is the third recorded attempt on the row. The cell is again unchanged, because no variant met the catch at every corner while the rows that are met today stayed met.

### A capacitor into a diode, mirrored onto the gate

This form was not built, because its size follows from the currents of the cell. A capacitor Cb into a diode with a standing current Ib turns a rise of r (V/s) into a current Cb r, and the diode follows within Cb n UT / Ib. For 0.2 us at 34 mV/us the standing current must be about five times Cb r, so the boost is a fifth of the standing current and the mirror delivers five times more standing current than boost into the gate. The standing current into the gate must stay below the driver's own current at the regulation point, which the probe run below reads as 4.6 nA at tt, 0.46 nA at slow_cold and 34 nA at fast_hot. At slow_cold that leaves a boost under 0.1 nA against the few nanoamps that charge the shunt gate.

| Corner | Driver at regulation (nA) | Error amplifier tail (nA) |
|---|---|---|
| tt | 4.60 | 0.59 |
| slow_cold | 0.46 | 0.042 |
| fast_hot | 34.3 | 9.93 |

These currents come from the `clamp_step34` deck with 0 V sources in series with the driver's drain and the tail's drain, read 10 us before the step (ngspice on the deck that `signoff sim signoff/vetrel.toml clamp_step34 --corner CORNER` writes).

### A coupled inverting stage onto drive

A stage with voltage gain avoids that limit. VOUT is coupled by a thick-oxide capacitor onto the gate `k` of an lv NMOS whose drain `y` carries a constant load current. `y` is coupled onto `drive` by a second capacitor. A rise of VOUT pulls `y` down by the stage's gain and `drive` by the capacitor ratio, so the driver sees several times the VOUT rise, and the charge left on the drive capacitor holds the boost until the amplifier takes over. A restore element sets the DC point of `k`. The group of the variant that came closest (V2 below) reads:

```
* fast inverting stage onto drive
xboost_load y okb VOUT VOUT sg13_hv_pmos w=0.3u l=60u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xboost_in y k VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xboost_cin k VOUT k k sg13_hv_pmos w=7.5u l=7.5u ad=2.55p as=2.55p pd=15.7u ps=15.7u
xboost_cout y drive y y sg13_hv_pmos w=9u l=9u ad=3.06p as=3.06p pd=18.7u ps=18.7u
xboost_reset k GATE y y sg13_lv_pmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
```

V2 also widens the four stack diodes to 2 um. Both capacitors are hv PMOS in accumulation, with the gate on the node near VOUT and the n-well on the lower node, because with the gate on the lower node they sit near threshold and lose most of their capacitance at slow_cold.

| Variant | Stage | tt t90 (us) | slow_cold t90 (us) | fast_hot t90 (us) | Result |
|---|---|---|---|---|---|
| V1 | Load always on (hv PMOS, gate on VSS, L 30 um), reset PMOS gated by GATE, 1 um stack, 7.5 um output capacitor | 1.10 | 1.42 | 1.34 | slow_cold never settles, and the stage's bias breaks `idle` and `clamp_cold` |
| V2 | Load gated by okb (L 60 um), reset gated by GATE, 2 um stack, 9 um output capacitor | 1.37 | 1.30, peak 1.332 V | 1.51 | peak over 1.32 V at slow_cold and catch over 1.5 us at fast_hot |
| V3 | As V2 with a 7.5 um output capacitor, the reset replaced by an hv NMOS diode from `y` to `k` and a clear of `k` while okb is high | 1.17, slope +0.00025 mV/us | 1.33, slope +0.000006 mV/us | 1.63 | VOUT still creeps up at tt and slow_cold, and fast_hot is slow |

Each figure comes from `signoff sim signoff/vetrel.toml clamp_step34 --corner CORNER` with the variant in place of `cells/clamp.sp`. The regulation level before the step was 1.209 to 1.211 V at tt and 1.184 to 1.186 V at fast_hot for all three.

- V1 at slow_cold is a limit cycle. In the slow_cold deck of that run with the shunt current printed after the step, the shunt carried 165, 43, 7.8, 16, 26, 7.6 and 125 uA at 2, 3, 5, 10, 20, 30 and 40 us, and VOUT swung between 1.18 and 1.28 V. The rows read it as met only because the last 10 us happen to fall. The stage pulls drive down well before the shunt gate, fed by a few nanoamps through the stack, has caught up, so the gate overshoots and the stage then pushes drive back up.
- V1's load draws from VOUT at all times. `signoff sim signoff/vetrel.toml idle --corner tt` read 23.3 nA against 20 nA, and `clamp_cold` at tt read 32.2 nA against 10 nA.
- V2 takes its load current from the latch (okb), so the stage is off in the cold start. At slow_cold VOUT was still at 1.2925 V at 25 ms instead of 1.2248 V, because `y` follows GATE up while the loop first settles and pushes drive up through the output capacitor. The step then starts from that level and peaks at 1.332 V.
- V3 keeps `y` from following GATE, and slow_cold starts from 1.2358 V. Once the step is caught, drive rises again over tens of microseconds and VOUT follows, so the settling row fails at tt and slow_cold.

Stack widths from 1 to 4 um and output capacitors from 5 to 10.5 um were swept the same way around V1 and V2, with ngspice on copies of the same deck. A wider stack damps slow_cold, because it speeds the shunt gate, and slows fast_hot, where the driver leaves subthreshold. A larger output capacitor helps fast_hot and raises the slow_cold level before the step. No pair met both corners. A restore gated by VSS instead of GATE, a MIM input capacitor and a load gated by VREF were tried as well and were worse, the last because the lv gate on VREF moved the reference.

The stage itself reaches the catch at each corner on its own, so the concept holds. What is missing is a restore of `k` and `y` that follows the slow settling of the loop after start-up but holds for hundreds of microseconds after a step, with a swing of `y` that does not depend on the corner. In the copies of the deck, the bias of `y` was set by leakage at the reset device and read 0.12 to 0.72 V over the corners.

## Gate stack without isolated p-wells

The stack was also built from lv PMOS diodes (W 3 um, L 0.5 um), each in its own n-well tied to its source, which need no isolbox. `signoff sim signoff/vetrel.toml clamp_step34 --corner CORNER` read t90 of 2.84 us at tt, 4.10 us at slow_cold with a peak of 1.340 V and a final slope of +0.00091 mV/us, and 2.29 us at fast_hot. The stack therefore stays four lv NMOS in their own p-wells.
