# Quiescent state taken while the clamp's latch was setting

## Symptom

The clean-clone CI run of commit eb4c9bd read the net current of `sensitivity` at slow_cold as 1.54 nA, against 76.7 nA in the run before. The held run's chain delivered 75.6 nA as before, but the blocks on VOUT drew 74.1 nA at the end of the quiescent run (`build/signoff/vetrel/spec/sensitivity/slow_cold/command.log` of that run).

## Cause

The quiescent run ramps VOUT to 1.0 V in 2 ms and ended at 10 ms. At slow_cold the clamp's reference detector lifts `sense` at about 36 mV/ms once VREF is up, and on the drawn clamp, whose `sense` line is shielded to VSS, it reached the latch's set device only at about 9.5 ms. At 10 ms `okb` stood at 0.49 V, halfway through its fall, so the set device and the latch's weak pull-up on `okb` carried a crowbar current of several tens of nanoamps. The supply current of the quiescent run rose from 37.7 nA at 9.0 ms to 74.1 nA at 10 ms, so the run ended in the middle of an event, and the held runs subtracted that event's current from the chain's.

## Fix

The quiescent run now checks that the current of its VOUT source moved by no more than 0.1 nA, or 1% of itself, over its last millisecond. Otherwise it runs again with twice the length, up to 40 ms, and fails after that. At slow_cold the 20 ms run settles (0.468 nA, moved 0.001 nA), and `signoff sim signoff/vetrel.toml sensitivity --corner slow_cold` reads 76.44 nA net with 0.439 nA drawn by the blocks on VOUT. The unreferenced case of `overvoltage` keeps its 10 ms state, because its clamp winds up against the held 1.40 V and the reference and latch nodes are preset afterwards.

The crowbar itself is a start-up event that lasts while `sense` passes the set threshold. No bench measures what it does to a board start-up at slow_cold.
