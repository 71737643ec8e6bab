# Test drive edge rate

## Symptom

The whole-circuit test-mode run (`system_test`) stopped with 'timestep too small' on the test drive's first rising edge after the count command, at `xdut.xchain.n9` at 4.125 us at slow_cold and at `xdut.xchain.n13` at 4.124 us at fast_hot. The drive output (`drv`) rose by about 1.5 V in 0.2 ns, and Cdrv (0.48 pF) carried that step into RFIN and every odd chain node at once. The runs that looked for a cause in the detector are listed in `pgood-timestep-too-small.md`.

## Cause

The gate drivers of the output stage were sized for speed. The PMOS that turns the pull-up's gate (`u`) on was 8 um wide and the one that turns the pull-down's gate (`d`) on was 4 um wide, so both output gates switched in about 0.25 ns and `drv` followed them. A 25 MHz tester clock needs nothing near that edge rate.

## Fix

Each output gate is now charged by a weak PMOS and discharged by a strong NMOS. The pull-up on `u` is 0.6 um wide and 0.5 um long, and the one on `d` is 0.5 um wide and 2 um long. The NMOS that discharge the gates are unchanged, so one output device turns off before the other turns on and the stage draws no crowbar current.

## Result

The `drive` bench now prints the swing of `drv`, its 10 to 90% rise and fall times and the steepest slope of each edge, taken over the first full cycle after 450 ns. The rise ends in a long tail toward VDD33 less a threshold, because the pull-up is a source follower, so the 10 to 90% rise time is longer than the edge that the chain sees. The peak slope is the figure to compare with the earlier edge. The table comes from `signoff sim signoff/vetrel.toml drive --corner tt,slow_cold,fast_hot -j 2` before and after the change.

| Corner | Peak rise slope (V/ns), before / after | Peak fall slope (V/ns), before / after | Rise, 10 to 90% (ns), after | Fall, 90 to 10% (ns), after | RFIN amplitude (V), before / after |
|---|---|---|---|---|---|
| tt | 7.55 / 1.18 | 6.62 / 1.20 | 2.69 | 2.06 | 0.447 / 0.423 |
| slow_cold | 5.21 / 0.78 | 4.59 / 0.92 | 3.25 | 2.30 | 0.425 / 0.407 |
| fast_hot | 10.03 / 1.62 | 8.65 / 1.30 | 2.27 | 2.01 | 0.456 / 0.425 |

The RFIN amplitude stays above the specification's 0.3 V at every corner. With the slower edge, `signoff sim signoff/vetrel.toml system_test --corner slow_cold` and the same at fast_hot ran their whole 9.5 us with no timestep failure. The slow_cold run, though, started from VOUT near 0 V, because its operating point had failed, and a later run with the present clamp stopped again (`system-test-start.md`).

## Crossings at 70 C

After this change, `make crossings` recorded the `drive` bench stopping at ss 70 C and at ff 70 C with wcs passives, on the first drive edge. The slower edge is not the cause: the former pull-ups stop there too with a 0.01 ns step. The first edge forward-biased the top stage's p-well into its deep n-well past the point where the kit's `isolbox` can be integrated, because the operating point left RFIN at VOUT. The bench now raises VOUT from 0 V before the drive starts, the cell is unchanged, and the slopes above are unchanged (`drive-first-edge.md`).
