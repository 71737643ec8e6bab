# Power-good late on a fast ramp

## Symptom

The `fast_ramp` bench holds VOUT at 0.88 V, then ramps it at 0.1 V/us to 1.1 V from a source behind 1 kohm on 2 pF, with the clamp and the powered-down test mux on the same nodes. This is the rate at which the RF runs charge their scaled storage capacitor. With the cell as it was before the third attempt below, it read as follows (`signoff sim` of the bench at tt, slow_cold and fast_hot):

| Corner | rise_v (V) | delay_us | 30 mV/us (V) | 0.3 V/us (V) | start_rise_v (V) |
|---|---|---|---|---|---|
| tt | 1.096 | 8.8 | 1.096 | 1.096 | 1.096 |
| slow_cold | no edge | no edge | no edge | no edge | 1.098 |
| fast_hot | 1.091 | 1.98 | 1.078 | 1.090 | 1.060 |

At tt and fast_hot PG rises only after the ramp has ended, and at slow_cold not within the 20 us that the bench holds 1.1 V. The rise from 0 V at 0.1 V/us never raises PG early (start_early_mv below 1.3 mV at every corner).

## Cause

PTAP does not lag. At tt, with VOUT passing 1.0 V on the ramp, PTAP reads 0.382 V, above 4/11 of VOUT, and VREF is lifted to 0.373 V through its coupling to VOUT, so the divider crosses the reference near VOUT = 0.97 V. A capacitive divider on PTAP was therefore not built.

The comparator is what is late. Its ramp bias is a capacitor into an hv NMOS diode that rests at a few picoamps, so the diode's gate must rise by several hundred millivolts before it carries tens of nanoamps. A ramp of 0.12 V from 0.88 V lifts it to about a nanoamp. During the ramp cout stays near 0.6 V and falls only after the ramp has ended, and trip then rises on the static bias of about a nanoamp, which takes several microseconds.

## Changes tried

Each variant was run with the block decks of `fast_ramp`, `startup`, `idle` and the others (`signoff sim signoff/vetrel.toml BENCH --corner CORNER`) and with the same decks in ngspice on a copy of the cell.

| Change | Effect |
|---|---|
| 1.7 pF MIM capacitor from VOUT into the tail node | The pair gets C dVOUT/dt with no diode to slew. Alone it leaves PG at the end of the ramp (1.096 V at tt), because the mirror diode on the VREF side must charge about 65 fF by 0.15 V before cout can fall. |
| hv PMOS pull-up on trip, gated by cout, from a mirror of the bias | With an unlimited source, 1.082 V at tt. On a rise from 0 V it raised PG at 0.68 V at tt, because kick lagged VOUT, VREF lagged PTAP, and the pull-up passed the enables' leakage. |
| 75 fF MIM capacitor from VOUT to kick | Holds kick at VOUT on a rise from 0 V, so the reference charges at once. The rise from 0 V then stays safe at every corner. |
| MIM capacitor from VOUT to the mirror diode | Speeds the mirror, but pulls cout low at the start of a rise from 0 V, and PG rose at 0.77 V at slow_cold. Dropped. |
| Static bias raised 48 times, tail mirror doubled | `fast_ramp` met at every corner (rise_v 1.040, 1.057 and 1.077 V at tt, slow_cold and fast_hot), but the detector drew 30.2 nA at tt in `idle` (the row allows 20 nA with the clamp) and 514 nA at fast_hot. The bias is mirrored from the reference diode and grows about 700 times from slow_cold to fast_hot. |
| Static bias as before, tail mirror doubled, fast pull-up from a 4 to 16 times mirror | `fast_ramp` read 1.097, 1.096 and 1.079 V at tt, slow_cold and fast_hot, and `startup` at fast_hot found no PG edge. |

## Why the last variants fail `startup` at fast_hot

The `startup` bench charges 1 nF through 10 Mohm, and at fast_hot VOUT settles close to the trip (about 0.979 V) with the detector and clamp drawing nearly all of the source's current. Any pull-up on trip that draws more current from VOUT as cout falls lowers VOUT through the 10 Mohm source, which pushes cout back up. The detector then holds VOUT at its threshold as a shunt regulator, the mechanism of `pgood-stall-at-threshold.md`. With a pull-up of only 1/16 of the bias plus a 150 fF capacitor, VOUT stopped at 0.9790 V. The present cell reaches 0.9798 V and raises PG there, so this row is met by less than a millivolt of VOUT.

## Third attempt: gate-leakage bias and bias hold

The comparator's bias now has a source that spreads less over the corners, and the gates of its PMOS mirrors are held while VOUT ramps.

- The static bias is the gate tunnelling current of a thin-oxide PMOS (`xbias_source`, 7 x 7 um, source, drain and well on VOUT) into an hv NMOS diode, mirrored 1:1 into the bias diode `xcbias_p`. It spreads about 22 times from slow_cold to fast_hot, against about 250 times for the mirror of the reference diode that it replaces. A PMOS switch gated by kick keeps the bias off until the reference is up, as the series device on VREF did before. Note that this bias rests on the kit's model of gate tunnelling.
- A 1 pF MIM capacitor from the mirror gates (`gbias`) to VSS holds them while VOUT rises, so the tail, the second-stage pull-up and the bias diode grow about e-fold for every 30 mV of VOUT rise, until the diode carries 1 pF times the ramp rate. At the board's rates this adds at most 1.6 nA, and at a standstill it adds nothing.
- The comparator's NMOS load mirror is 2 um long instead of 4 um, which halves the capacitance of cdiode that the mirror must slew as the tail current grows.
- The kick and low loads are 2 um long instead of 1 um, which takes about 0.9 nA off the draw at fast_hot near the trip.

The block figures come from `signoff sim signoff/vetrel.toml BENCH --corner tt,slow_cold,fast_hot -j 2` with the committed cell.

| Corner | rise_v (V) | delay_us | 30 mV/us (V) | 0.3 V/us (V) | start_rise_v (V) | `startup` rise (V) |
|---|---|---|---|---|---|---|
| tt | 1.060 | 0.68 | 1.033 | 1.091 | 1.026 | 1.002 |
| slow_cold | 1.082 | 0.89 | 1.046 | 1.092 | 1.098 | 1.018 |
| fast_hot | 1.043 | 0.51 | 1.013 | 1.084 | 1.051 | 0.976 |

`fast_ramp` is met at tt and fast_hot and missed at slow_cold by 1.8 mV. At 0.3 V/us PG still rises at the end of the ramp. Every row that was met before stays met: `powergood` rise 0.977 to 1.009 V with 93 to 102 mV of hysteresis, its 30 mismatch samples 0.933 to 1.061 V (mean +-3 sigma), `board_ramp` 0.987 to 1.010 V and 0.943 to 1.066 V over the samples, `board_hold` 0.43 mV, `idle` 3.04 nA at tt, and the clamp benches within 4 mV and 0.03 us of their earlier figures. The shorter load mirror raises the mismatch spread of the rise from 11 to 16 mV (one sigma at VOUT), which leaves 13 mV to the row's 0.92 V at fast_hot.

### Further variants of this attempt

These were run in ngspice on copies of the run decks that the commands above wrote, with only the cell changed.

| Change | Effect |
|---|---|
| Gate-leakage sink from a thin-oxide NMOS (3 x 3 um) in place of the PMOS source | 1.088 V at slow_cold. It spreads about 40 times, because its oxide voltage grows at fast_hot where the bias diode drops less |
| PMOS source 9 x 9 um | 1.075 V at slow_cold, but `startup` at fast_hot found no PG edge: VOUT settled at 0.9778 V, 0.6 mV above the trip |
| PMOS source 8 x 8 um with kick and low loads 4 um long | 1.078 V at slow_cold, and `startup` at fast_hot stalled at 0.9782 V |
| PMOS source 10.6 x 10.6 um into an lv diode | 1.026 V at slow_cold, but the detector drew 135 nA at fast_hot and `startup` stopped at 0.749 V |
| Load mirror left at 4 um | 1.087 V at slow_cold, `startup` at fast_hot 0.979 V |
| 10 to 60 fF MIM capacitor from VOUT to cdiode, on the NMOS-sink variant | 1.084 V at 10 fF and 1.091 V at 30 fF at slow_cold. At 60 fF PG rose at 0.57 V during the 2 ms rise to 0.88 V |
| The ramp capacitor moved onto the gate-leakage diode, load mirror at 4 um | 1.087 V at slow_cold, against 1.082 V without the move |

The bias that slow_cold needs is about 0.3 nA at rest, so that the held mirrors reach tens of nanoamps by VOUT = 1.0 V. With a source that spreads 22 times, that bias is 7 nA at fast_hot, and the bias diode, the tail and the second-stage pull-up together draw four times that, about 28 nA. The `startup` bench at fast_hot settles VOUT within a millivolt of the trip on its 10 Mohm source, so every 0.1 nA more at fast_hot costs a millivolt, and the detector then holds VOUT at its threshold.

## Bias switch width

The bias switch (`xbias_switch`, gated by kick) sits between the PMOS mirror gates (cbias) and the hold capacitor. Its gate is at VSS and its source at cbias, so its gate drive is small, and at 0.5 um wide its resistance lets cbias move away from the held node while VOUT ramps. A 4 um switch (L 0.5 um) was run with the block decks (`signoff sim signoff/vetrel.toml BENCH --corner CORNER`, the powergood and board_ramp decks with their 30 samples).

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| `fast_ramp` rise_v (V) | 1.0587 | 1.0795 | 1.0429 |
| `fast_ramp` start_rise_v (V) | 1.074 | 1.098 | 1.055 |
| `startup` rise (V) | 1.0017 | 1.0185 | 0.9760 |
| `powergood` rise (V) and hysteresis (mV) | 0.9973, 96.0 | 1.0093, 102.0 | 0.9772, 93.3 |
| `powergood`, 30 samples, rise (V) and hysteresis (mV) | 0.955 to 1.049, 92.2 | 0.966 to 1.061, 98.3 | 0.933 to 1.030, 88.4 |
| `board_ramp` rise (V) and its 30 samples (V) | 1.0104, 0.967 to 1.063 | 1.0117, 0.966 to 1.068 | 0.9872, 0.943 to 1.041 |
| `board_hold` peak PG (mV) | 0.23 | 0.43 | 0.26 |
| `idle`, detector and clamp (nA) | 3.13 | | |
| `system` pg_rise_v (V) | 1.0408 | not run | 1.0488 |
| `system_test` count (cycles) and R_out error (%) | 0, 1.21 | not run | stops at the drive edge |

The 0.1 V/us row is met at slow_cold by 0.5 mV. Every block figure stays within a few millivolts of the committed cell's, `idle` grows from 3.04 to 3.13 nA, and the whole circuit at tt reads PG at 1.0408 V instead of 1.0757 V (`signoff sim signoff/vetrel.toml system --corner tt`). At fast_hot the whole circuit reads 1.0488 V instead of 1.0535 V (`signoff sim signoff/vetrel.toml system --corner fast_hot`). Every row that was met before stays met, so the cell now has the 4 um switch.

## Status

Met at every corner with the 4 um bias switch, at slow_cold by 0.5 mV (1.0795 V against 1.08 V). The `system` run at slow_cold was not rerun with it.
