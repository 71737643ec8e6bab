# Test drive's first edge at 70 C

## Symptom

`make crossings` recorded the `drive` bench stopping on 'timestep too small' at two crossings, at ss 70 C after 56.4 ns (`vout#branch`) and at ff 70 C with wcs passives after 53.0 ns (`xchain.n15`). You can repeat both with `signoff sim doc/records/crossings.toml drive --corner ss_hot,ff_passives_wcs -j 2`. Both stops fall on the first rising edge of `drv`, which follows EN and the clock edge at 50 to 51 ns, long before the window from 450 ns that the bench measures.

## Cause

RFIN has no DC path other than the pad's ESD diodes, because the bench has no inductor. With VOUT held at 1.0 V from the operating point, their leakage puts RFIN at VOUT at 70 C (0.9998 to 0.9999 V at ss_hot, ff_hot_low, ff_passives_wcs and fast_hot) and near VSS at 0 C and 27 C (4 mV and 0.4 mV), while the chain's nodes rest on a ladder from 0.0625 to 0.9375 V. At 70 C the first rising edge lifts RFIN from VOUT to above 1.5 V and the top odd node (`n15`) above VOUT. `n15` is also the p-well of the top stage, which sits in a deep n-well on VOUT (an `isolbox` of the extracted chain), so that junction is forward-biased. Every stop came when `n15` was exactly 0.3104 V above VOUT, at either corner and at tran steps of 0.05 ns and 0.01 ns.

The kit's `isolbox` cannot be integrated past that point. Its model is written for reverse bias, and the stop moves with the sidewall capacitance of its capacitance-only diode (`dincaparea`). These runs were made on copies of the run folders of the command above, with `ngspice -b`:

| Change | Result |
|---|---|
| none | stops at 0.3104 V forward |
| every `isolbox` of the chain removed | runs through |
| only the top stage's `isolbox` (p-well `n15`) removed | runs through, 0.336 V at most |
| only the `isolbox` of `n8`, `n10`, `n12` or `n14` removed | stops at 0.3104 V |
| `dincaparea` removed from a copy of the model | runs through |
| its sidewall capacitance (`cjsw`) set to 0 | runs through |
| its area capacitance (`cj`) set to 0 | stops at 0.3104 V |
| `fcs` = 0.3 instead of the default 0.5 | stops at 0.186 V |
| `fcs` = 0.9 | runs through, 0.324 V at most |

The stop therefore lies where the sidewall charge changes to its forward-bias form, at `fcs` times `php` (0.7036 V at 27 C, about 0.62 V at 70 C). `ngspice -b doc/records/isolbox_forward.sp` ramps the p-well of one `isolbox` through 1 kohm against its deep n-well at 1.0 V, and it stops at 0.3771 V forward at 0 C, 0.3518 V at 27 C and 0.3104 V at 70 C. A copy of it with gear stops at the same 0.3104 V at 70 C.

Only the first edge reaches that point. With `fcs` at 0.9, the top p-well was forward-biased by at most 0.263 V after 100 ns at both failing corners, and by 0.248 V at most in the measured window, although RFIN went on swinging above VOUT.

The slower edge of `testdrive-edge-rate.md` is not the cause. The same decks with the former gate-driver pull-ups (8 um and 4 um wide) stop as well when run with a 0.01 ns step (ss_hot at 53.7 ns, ff_passives_wcs at 52.1 ns), and run through at 0.05 ns. The earlier pass at every crossing came from where the time steps fell. With the present cell and the old bench, the first edge also forward-biased the top p-well by 0.301 V at fast_hot and 0.263 V at ff_hot_low, only just short of the stop.

## Fix

The rest state that the operating point gives is not one that the tester reaches. On the tester VOUT rises only while the drive runs, and RFIN does not drift up to VOUT in any time that a test takes. With the drive held off and VOUT at 1.0 V from 20 ns, RFIN at ss_hot read 0.147 V at 100 ns and 0.110 V at 20 us (a copy of the ss_hot run folder, EN tied low, `tran 1n 20u`).

The bench now raises VOUT from 0 to 1.0 V in the first 20 ns, before the drive starts. The operating point has every node at 0 V, RFIN is at 0.16 V (ss_hot) and 0.12 V (ff_passives_wcs) when EN rises, and the first edge lifts RFIN from there at every corner, as it already did at 0 C. `testdrive` is unchanged, so the edge at `drv` is unchanged.

## Result

`signoff sim signoff/vetrel.toml drive --corner tt,slow_cold,fast_hot -j 2` before and after the change:

| Corner | RFIN amplitude (V), before / after | Peak rise slope (V/ns), after | Peak fall slope (V/ns), after |
|---|---|---|---|
| tt | 0.4232 / 0.4274 | 1.18 | 1.19 |
| slow_cold | 0.4068 / 0.4020 | 0.78 | 0.92 |
| fast_hot | 0.4251 / 0.4263 | 1.62 | 1.30 |

`signoff sim doc/records/crossings.toml drive --corner ss_cold_high,ff_hot_low,ss_hot,ff_cold,ff_passives_wcs,ss_passives_bcs -j 2`, with the figures before the change from `doc/records/crossings.txt`:

| Corner | RFIN amplitude (V), before / after | Peak rise slope (V/ns), after | Peak fall slope (V/ns), after |
|---|---|---|---|
| ss_cold_high | 0.4880 / 0.4925 | 1.16 | 1.44 |
| ff_hot_low | 0.3487 / 0.3531 | 1.04 | 0.80 |
| ss_hot | stopped / 0.3811 | 0.65 | 0.67 |
| ff_cold | 0.4557 / 0.4582 | 1.97 | 1.79 |
| ff_passives_wcs | stopped / 0.4405 | 1.43 | 1.19 |
| ss_passives_bcs | 0.3813 / 0.3795 | 0.87 | 0.95 |

Every run reaches its end and every amplitude is above the 0.3 V row. The slopes at the signed-off corners match those of `testdrive-edge-rate.md`. The largest forward bias of the top p-well over the whole run, read on copies of the run folders with tran steps of 0.05 ns and 0.01 ns (same figures at both), fell from 0.301 V to 0.216 V at fast_hot and from 0.263 V to 0.164 V at ff_hot_low. It is 0.064 V at ss_hot and 0.228 V at ff_passives_wcs, where the old bench stopped at 0.3104 V.

Note that `system_test` also starts from its operating point, so at 70 C RFIN rests at VOUT there too when the count command starts the drive. That bench was not rerun with this change, which touches only `benches/drive.sp`.
