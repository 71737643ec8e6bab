# Timestep too small at the power-good edges

## Symptom

`powergood` and `startup` stopped now and then with "doAnalyses: TRAN: Timestep too small ... trouble with node vout", always at a PG edge. Small unrelated changes (the step size, one device more or less) moved the failure between corners, so it looked random.

## Causes

Three things were found, each of which made the failure more likely:

- The kit's `cap_cmim` has a 55 mohm resistor in series. Next to branches of gigaohms, such as the divider taps, the matrix spans too many decades for the solver. Every capacitor on a nanoamp node is now a thick-oxide MOS capacitor, and bench loads use `cparasitic`.
- The top node of the divider (div10) had only junction capacitance, and the hysteresis switch steps it. It now carries a MOS capacitor of about 20 fF.
- The default abstol of 1 pA is coarse against 100 pA branches, and reltol = 1e-4 let a poor solution through just before the edge.

## Fix

Every deck of the detector and the clamp sets `.option abstol=1e-15 trtol=1 reltol=1e-5`. With reltol at 1e-4, 3 of 15 runs failed (powergood and startup at three corners, several step sizes). With 1e-5, 0 of 30 failed, at about 4 s of CPU a run. With reltol at 1e-4, attaching `testmux` in normal mode made the failure more frequent. With 1e-5 the benches pass with `testmux` attached at all three corners.

Note that the whole-circuit benches run at the project's reltol of 1e-4 and may meet the same failure at a PG edge.

## At the test drive's first edge

After the detector was biased from gate leakage (`pgood-fast-ramp.md`, third attempt), `system_test` at fast_hot stopped with "Timestep too small" at `xdut.xchain.n13` at 4.124 us (`signoff sim signoff/vetrel.toml system_test --corner fast_hot`). This is the first rising edge of the test drive after the count command. The drive output rises by 1.5 V in about 0.2 ns, RFIN follows by 0.56 V, and the odd chain nodes and VOUT are pushed up with it. In every failing run the step collapsed at the same point of that edge, with the drive output near 1.52 V, RFIN near 0.56 V and n13 near 1.09 V, and always within 0.5 ns of the edge's start.

### Runs with the clamp as a schematic

These runs use the deck that the command above wrote before the clamp's extraction was in the benches, cut at 4.13 to 4.3 us, with only the detector changed. All are at fast_hot.

| Change to the detector | Result at the edge |
|---|---|
| none | stops at 4.1244 us, n13 |
| VOUT started at 0.84 V instead of 0.8 V | stops at 4.1242 us, n13 |
| storage capacitor 2.02 pF instead of 2 pF | stops at 4.1246 us, n13 |
| cell before the rework | runs past, also with VOUT started at 0.79 V |
| static bias mirrored from VREF as before (gate-leakage source, switch and hold removed) | runs past |
| ramp capacitor removed | runs past |
| hold capacitor removed | stops at 4.1240 us, n13 |
| gate-leakage PMOS turned round (gate on VOUT, channel on leak) | stops at 4.1245 us, n13 |
| 1 pF thick-oxide capacitor from leak to VSS | stops at 4.1244 us, n13 |
| 125 fF MOS capacitor from cbias to VSS | stops at 4.1241 us, n15 |
| switch removed, hold capacitor on cbias | runs past |
| hold capacitor on cbias, switch moved into the drain of the bias mirror | runs past |
| bias switch 4 um wide instead of 0.5 um | runs past |

### Runs with the extracted clamp

With the clamp's extraction in the deck (and the chain's extracted capacitors in another order), the 4 um switch no longer helps. These runs start from the cell with the 4 um switch.

| Change to the detector | Result at the edge |
|---|---|
| none, full run of the command above | stops at 4.1246 us, n13 |
| cell before the rework | runs past |
| ramp capacitor removed | stops at 4.1246 us, n13 |
| gate-leakage PMOS made thick-oxide (no bias) | stops at 4.1246 us, n13 |
| kick and low loads 1 um long instead of 2 um | stops at 4.1244 us, n13 |
| comparator load mirror 4 um long instead of 2 um | stops at 4.1245 us, n13 |
| both of the last two | runs past |

### Slower drive edge

The test drive's output edges were slowed from about 7.5 V/ns to about 1 V/ns by narrowing the PMOS that turn the output gates on (`testdrive-edge-rate.md`). The detector and the rest of the circuit were not changed.

| Run | Result at the edge |
|---|---|
| `signoff sim signoff/vetrel.toml system_test --corner slow_cold --out build/sim_st_sc` | runs past, whole 9.5 us |
| `signoff sim signoff/vetrel.toml system_test --corner fast_hot --out build/sim_st_fh` | runs past, whole 9.5 us |

The slow_cold run above started from VOUT near 0 V, because the operating point of the whole circuit fails at slow_cold and ngspice's transient operating point drops the `.ic` card. The stop at slow_cold and its cure are in `system-test-start.md`.

### Status

The stops at the first drive edge came from the kit's isolbox model, which ngspice can't integrate past about 0.31 to 0.38 V of forward bias of a stage's p-well against its deep n-well (`drive-first-edge.md`). The edge reaches that bias when it lifts the odd chain nodes above VOUT, which happens when the run starts from a wrong state, such as VOUT near 0 V after a failed operating point (`system-test-start.md`). That is why no single device of the detector decided the failure, and why small changes of the load on VOUT tipped it. Note that ngspice names the node with the largest error (n13, or n15 with trap integration), which is not necessarily the device that fails to converge. The test-mode run now starts from a quiescent state and passes the edge at every corner, the drive keeps its edge of about 1 V/ns, and the detector keeps its 4 um bias switch (`pgood-fast-ramp.md`).

The variants with the hold capacitor directly on cbias also fail `fast_ramp` at slow_cold on the rise from 0 V (PG at 0.842 V, and 0.848 V with the 125 fF capacitor, against the row's 0.92 V), because the capacitor holds cbias low while the reference starts, and the second stage overpowers the comparator as soon as it is armed.
