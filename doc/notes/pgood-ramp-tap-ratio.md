# Power-good early on a moderate ramp at slow and cold

## Symptom

The crossing case `board_ramp` at ss, 0 C and high supplies charges VOUT from 0 V at 1.68 mV/us through 1.0 V. The deck picks the fast_hot rate from vdd, but the detector runs from VOUT alone, so this is the slow_cold detector at the ramp that a stronger input than -18 dBm gives. With the cell in `cells/pgood.sp`, `signoff sim doc/records/crossings.toml board_ramp --corner ss_cold_high --samples 30 -j 2 --out build/sim_br` reads the following.

| Figure | Value | Limit |
|---|---|---|
| PG rise, nominal (V) | 0.955 | 0.92 to 1.08 |
| PG rise, 30 samples, mean -3 sigma / mean +3 sigma (V) | 0.897 / 1.017 | 0.92 to 1.08 |
| Sigma of the rise (mV) | 20.0 | |

At the slow_cold board rate (0.16 mV/us) the same cell rises at 1.012 V, and at 30 mV/us and 0.1 V/us from a settled 0.88 V (`fast_ramp` at slow_cold) at 1.045 and 1.0795 V. The error therefore changes sign with the ramp.

## Cause

At ss and 0 C the divider carries 12.7 pA and the reference diode 19.9 pA with VOUT held at 0.97 V (273 and 274 pA at tt, 7.08 and 4.42 nA at fast_hot). A capacitance of 10 fF between VOUT and a tap passes 17 pA at 1.68 mV/us, so during such a ramp the taps and VREF sit where their capacitances put them, not where the diodes do.

To find which capacitance, VOUT was held at 0.95 V (PG low) and stepped by 20 mV in 1 us, and each node's move 5 us later was divided by the step. The committed cell gives the first row, and each further row changes one thing.

| Change | PTAP / VOUT | CTAP / VOUT | VREF / VOUT |
|---|---|---|---|
| None (settled ratios 0.364, 0.273) | 0.568 | 0.295 | 0.162 |
| `xcap_top` removed | 0.472 | 0.120 | 0.161 |
| Gate of `xcin_tap` taken off PTAP | 0.340 | 0.248 | 0.160 |
| Gate of `xcin_ref` taken off VREF | 0.559 | 0.293 | 0.059 |
| Wells of the input pair tied to ctail | 0.509 | 0.282 | 0.147 |

The largest coupling onto PTAP is not the CTAP divider but the input device `xcin_tap`, and the same device on the other side, `xcin_ref`, carries most of the coupling onto VREF. As VOUT ramps, the gate of the tail device (cbias) stays near 0.66 V, so the tail current grows and ctail rises faster than VOUT (0.59 to 0.76 V while VOUT goes from 0.85 to 1.0 V). ctail drives both input gates up through their gate capacitance. The wells on ctail do not help for that reason. `xcap_top` against `xcap_bottom` adds to PTAP through `xdiv4`.

In the crossing case this puts PTAP at 0.41 of VOUT and lifts VREF to 0.383 V at VOUT = 1.0 V, against 0.366 V when settled. The early tap is larger than the late reference and the comparator's delay, so PG rises early. At the slow_cold board rate the same balance leaves PTAP at 0.370 of VOUT, and at 0.1 V/us it is what keeps `fast_ramp` inside 1.08 V.

## Attempts

Each variant changes only the detector cell. PTAP and VREF are read at VOUT = 1.0 V in the crossing case. The 0.1 V/us column is `fast_ramp` rise_v at slow_cold, whose row allows 1.08 V.

| Variant | PTAP / VOUT | VREF (V) | Rise, nominal (V) | 30 samples, mean -3 / +3 sigma (V) | 0.1 V/us (V) |
|---|---|---|---|---|---|
| Committed cell | 0.408 | 0.383 | 0.955 | 0.897 / 1.017 | 1.0794 |
| `xcap_top` removed | 0.324 | 0.383 | no edge by 1.12 V | | |
| `xcap_top` 2.6 x 2.6 um | 0.380 | 0.383 | 1.049 | | |
| `xcap_top` 2.3 x 2.3 um | 0.369 | 0.383 | no edge by 1.12 V | | |
| 4.1 x 4.1 um cap_cmim PTAP to VSS, 20 x 20 um cap_cmim VREF to VSS | 0.342 | 0.364 | 1.106 | | 1.0812 |
| 3.3 x 3.3 um cap_cmim PTAP to VSS | 0.367 | 0.383 | 1.109 | 12 of 30 samples no edge by 1.12 V | 1.0925 |
| The same, and 14 x 14 um cap_cmim VREF to VSS | 0.364 | 0.367 | 1.053 | 0.982 / 1.124 | 1.0809 |
| Input pair 1 x 2 um | 0.354 | 0.372 | 1.091 | | |
| Input pair 1 x 2 um, 2 x 2 um cap_cmim VOUT to PTAP | 0.387 | 0.372 | 0.995 | | |
| Input pair 1 x 2 um, 1.2 x 1.2 um cap_cmim VOUT to PTAP | 0.366 | 0.372 | 1.054 | 0.980 / 1.132 | |
| Wells of the input pair tied to ctail | 0.407 | 0.400 | 0.834 | | |
| Kick sense 8 um wide, on the two cap_cmim variants | | | 0.73 and 0.70 | | |

The 3.3 um PTAP capacitor holds the tap ratio at every rate. From a settled 0.88 V at slow_cold, PTAP reads 0.364, 0.367 and 0.371 of VOUT at VOUT = 1.0 V for 0.16, 1.68 and 30 mV/us, against 0.369, 0.382 and 0.391 in the committed cell. It also narrows `board_ramp` at slow_cold over 30 samples from 0.966 to 1.068 V (sigma 17.0 mV) to 0.997 to 1.077 V (sigma 13.4 mV), because the lift of the tap no longer differs from sample to sample. With the tap held, though, VREF still rises 17 mV in the crossing case, and PG comes late at every rate above the board's: 1.075 V at 1.68 mV/us and 1.090 V at 30 mV/us from 0.88 V, and 1.0925 V at 0.1 V/us, which loses the `fast_ramp` row.

A capacitor on VREF holds it during the ramp, but the reference current of 20 pA then charges it for milliseconds after the kick lets go. After 4 ms at 0.88 V, VREF reads 0.3578 V instead of 0.3602 V, and in `board_ramp` at slow_cold it lags its settled value by 8 mV at VOUT = 1.0 V, which is a new error of the same kind. With both capacitors the crossing case reads 1.053 V nominal, the `fast_ramp` row is missed by 0.9 mV, and the 30 samples spread with a sigma of 23.7 mV. The comparator then decides about 40 mV of VOUT after PTAP crosses VREF, because at ss and 0 C the kick node stays between 0.42 and 0.48 V, so the bias switch is only half on and the bias hold does not act (gbias stays below 0.04 V). A wider kick sense pulls kick down, but it lets go before the reference is up, and PG rose at 0.70 to 0.73 V.

A smaller input pair couples less, but its offset widens the spread to a sigma of 25 mV, and a current sink on VREF mirrored from the ramp diode (hv NMOS, W 1 um, L 20 or 8 um) took only 3.5 mV off the lift at 1.68 mV/us, or pulled the settled VREF down and raised PG at 0.88 V. Neither was pursued.

`startup` at fast_hot stays at 0.976 V with the PTAP capacitor and at 0.975 V with both capacitors, so the draw there does not change.

## Status

The case stays open with the committed cell, whose figure is the best that keeps every signed-off row. With the tap held, the rise at 1.68 mV/us sits above 1.05 V and has a sigma above 20 mV, so the window leaves no room for the 40 mV by which the comparator decides late at ss and 0 C, nor for the lift of the reference. Closing it needs a comparator whose bias is up at ss and 0 C once the reference has started, and a reference that the input pair does not pull during a ramp. Both reach the `fast_ramp` and `startup` rows, which were not reworked here.

## How the runs were made

The variants were run in ngspice on copies of the run decks that `signoff sim` wrote, with the kit's OSDI models loaded by a `.spiceinit` in the run folder and only the `pgood` subcircuit in `cells.spice` replaced. The crossing case and its samples come from the command above, and the block decks from `signoff sim signoff/vetrel.toml powergood startup board_ramp board_hold fast_ramp idle --corner tt,slow_cold,fast_hot --samples 0 -j 2`. The samples use the mismatch libraries and seeds 1 to 30 of signoff's sample decks, and the copies reproduce signoff's figures for the committed cell (0.955 V nominal, mean 0.957 V and sigma 20.0 mV in the crossing case, mean +3 sigma 1.068 V for `board_ramp` at slow_cold).

Two further decks hold the detector, clamp and mux of `board_ramp`, with VOUT driven through 1 kohm onto 2 pF. The step deck takes the header of the crossing case (ss, 0 C) and the ramp deck that of slow_cold, which differ only in the supplies that these blocks do not use. The step deck holds VOUT at 0.95 V for 28 ms and then steps it by 20 mV in 1 us. The ramp deck settles VOUT at 0.88 V for 2 ms and ramps it to 1.12 V at 0.16, 1.68 or 30 mV/us. The current figures come from 0 V sources in series with `xdiv1` and `xref_diode`, with VOUT held at 0.97 V for 30 ms under the header of each signed-off corner.
