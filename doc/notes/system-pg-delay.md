# Power-good cannot rise inside an RF run

## Symptom

The `system` bench at tt charged a 4.04 pF scaled storage capacitor from 0.88 V at -18 dBm. Over its 2,000 RF cycles VOUT rose to 1.094 V, about 0.1 V/us, and PG stayed at 22 uV, so the bench found no PG edge and printed no `pg_rise_v` (`signoff sim signoff/vetrel.toml system --corner tt`). The test-mode run of `system_test` met the same wall at tt.

## Cause

The power-good comparator runs on about a nanoamp, so it needs about 0.3 ms to switch at the ramp rates of the `startup` bench and about 1 ms near its threshold. An RF run of 2,000 cycles lasts 2.17 us. A capacitor small enough for VOUT to cross the threshold in that time ramps thousands of times faster than the real 1 nF does.

## Status before the rework

Not fixed then. The detector was reworked for the fast ramp (`pgood-fast-ramp.md`, third attempt), and the runs below are with the reworked cell.

## PG load on the scaled capacitor

With the reworked detector, `signoff sim signoff/vetrel.toml system --corner tt` read pg_rise_v = 0.832 V. A rerun of its charge deck with the internal nodes saved showed VOUT rising at about 0.1 V/us to 1.058 V, trip rising there, and VOUT then falling to 0.90 V within 0.1 us and to 0.74 V by the end of the run. The deck loads PG with the board's 2 pF, and charging it from VOUT takes 2 pC out of a 2.18 pF storage capacitor, where the board's 1 nF loses 2 mV. The bench read VOUT at PG's midpoint, after most of that drop.

`vetrel/benches/system.py` now scales the PG load by the same ratio as the storage capacitor (4.4 fF at tt), and fails if the circuit has no such line to scale.

## Held bias on the scaled capacitor

While VOUT ramps, the detector's held bias draws about 4 pF times the ramp rate (1 pF of hold times the bias diode, the tail and the second-stage pull-up). On the board's 1 nF this is 0.4% of the load, but it is twice the scaled capacitor at tt and eight times the 0.5 pF at slow_cold, where the bench gives the chain's 82 nA no more than 0.5 pF.

## Runs

| Corner | Storage (pF) | pg_rise_v (V) | Run |
|---|---|---|---|
| tt | 2.18 | 1.0757 | `signoff sim signoff/vetrel.toml system --corner tt` |
| slow_cold | 0.50 | no PG edge | `signoff sim signoff/vetrel.toml system --corner slow_cold` |
| fast_hot | 6.54 | 1.0535 | `signoff sim signoff/vetrel.toml system --corner fast_hot` |

At tt PG rose after 1,684 of the 2,000 cycles, and VOUT was at 1.035 V when the run stopped. At slow_cold the block deck `fast_ramp` already reads 1.082 V at 0.1 V/us, so the row stays open there.

The test-mode run `system_test` (25 MHz TCK, 2 pF on VOUT) reads the following.

| Corner | Count error (cycles) | R_out error (%) | Run |
|---|---|---|---|
| tt | 0 | 1.11 | `signoff sim signoff/vetrel.toml system_test --corner tt` |
| slow_cold | no PG edge | no figure | `signoff sim signoff/vetrel.toml system_test --corner slow_cold` |
| fast_hot | no figure | no figure | `signoff sim signoff/vetrel.toml system_test --corner fast_hot` |

At slow_cold PG did not rise within the 9.5 us run. At fast_hot ngspice stopped with 'timestep too small' at `xdut.xchain.n13` at 4.124 us, as the count command turns the drive on, and a rerun of the same deck with `method=trap` stopped in the same way at `xdut.xchain.n15` at 4.161 us. The same deck cut at 4.6 us runs past this point without error with the cell before the rework, and stops in the same way with the reworked cell when its MIM hold capacitor is replaced by a 20 x 20 um hv NMOS capacitor, so the failure comes with the rework but not from the MIM capacitor. The runs that narrowed it down are listed in `pgood-timestep-too-small.md`. Its cause has not been found, and both rows stay open.

## The normal-mode row at slow_cold

### Third attempt: settled chain at the start

In the clean-clone CI run of ffd2471, `system` at slow_cold scaled the storage to 0.50 pF (86.7 nA net at 0.95 V) and ended its 2,000 cycles at VOUT = 0.886 V with no PG edge. Its charge deck was rerun with VOUT sampled along the run (ngspice on a copy of `charge.sp` from that run). VOUT first fell from 0.880 to 0.845 V within 0.2 us of the RF start and then rose at about 21 mV/us, to 0.882 V at 2 us.

The chain nodes of that deck start on a straight line from VSS to VOUT, while the settled chain sits 10 to 17 mV higher on every node. The same deck was run with each chain node preset to 0.88 times its settled level at 1.0 V (the `sensitivity` run at slow_cold of the same CI run). It ended at 0.886 V as before, so the unsettled start does not cost the rise.

### Why the row is out of reach there

The rise rate gives the load that VOUT carries. 80 nA into about 21 mV/us is 3.9 pF, of which 0.5 pF is the scaled storage and the rest is the detector's held bias (1 pF of hold times the bias diode, the tail and the second-stage pull-up, `pgood-fast-ramp.md`). Whatever the storage, the chain's 80 nA at slow_cold therefore lifts VOUT by at most 80 nA x 2.17 us / 3.4 pF, about 50 mV, in the 2,000 cycles of the run, where PG needs VOUT to travel from the start at 0.88 V past the 1.0 V trip. A start at 0.95 V would still fall about 35 mV at the RF start and need another 85 mV. The held bias is what meets `fast_ramp` at slow_cold (by 0.5 mV), so it cannot be taken out for this row. On the board's 1 nF the same draw is 0.4% of the load, and `board_ramp` shows PG at 1.012 V at the slow_cold rate of the chain at -18 dBm.

`system_normal` stays open at slow_cold after three recorded attempts (the reworked detector, the scaled PG load and the settled start), and is met at tt and fast_hot.
