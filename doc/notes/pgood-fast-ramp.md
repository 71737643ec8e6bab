# Power-good late on a fast ramp

## Symptom

The `fast_ramp` bench holds VOUT at 0.88 V, then ramps it at 0.1 V/us to 1.1 V from a source behind 1 kohm on 2 pF, with the clamp and the powered-down test mux on the same nodes. This is the rate at which the RF runs charge their scaled storage capacitor. With the cell in `cells/pgood.sp` it reads as follows (`signoff sim doc/records/fast_ramp.toml fast_ramp --corner tt,slow_cold,fast_hot -j 2`):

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

## Status

Not fixed. The cell is unchanged. The bench and its three rows sit in `doc/records/fast_ramp.toml`, outside CI, until the detector meets them, and `system_normal` and the `system_test` rows stay on the pending list. A fix needs a second stage whose positive feedback starts before it draws more current from VOUT (for example hysteresis taken from trip rather than PGB), or a comparator bias that does not grow 700 times from slow_cold to fast_hot, so that a few nanoamps of static bias are affordable at every corner.
