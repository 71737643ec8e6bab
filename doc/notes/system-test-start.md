# Test-mode run start

## Symptom

With the slower drive edge of `testdrive-edge-rate.md` and the clamp of `clamp-free-trip-cold.md`, `signoff sim signoff/vetrel.toml system_test --corner tt,slow_cold,fast_hot -j 3` stopped again at slow_cold with 'timestep too small' at `xdut.xchain.n9` at 4.127 us, on the first drive edge after the count command. tt and fast_hot ran to the end.

## Cause

The deck started VOUT at 0.87 V with an `.ic` card. At slow_cold the operating point of the whole circuit failed: dynamic gmin, true gmin and source stepping all gave up, and the transient operating point that ngspice then runs does not keep the `.ic` card. The run therefore started with VOUT at 3 mV and every block on VOUT unpowered, and the first drive edge lifted the odd chain nodes above VOUT. That forward-biases the p-wells against their deep n-well on VOUT, past the point that the kit's isolbox model can follow (`drive-first-edge.md`).

Copies of the run deck with `.tran` replaced by `.op` failed in the same way with any one block left out (tank, chain, detector, clamp, drive, mux, buffer, I/O or controller), with gmin at 1e-12, with the tester rails at full voltage from the start, and with the clamp extracted from its sizes before `clamp-free-trip-cold.md`. The detector and clamp alone, with VOUT at 0.87 V, converged at once. The pass of the slow_cold run recorded in `testdrive-edge-rate.md` was made on a deck with the same operating point, so it started from the same wrong state.

## Fix

`system_test` is now a command bench (`vetrel/benches/system_test.py`), like `system`. A quiescent run of the whole die brings VOUT up from 0 V over 2 ms with no carrier and the tester rails off, and runs until the supply current settles (10 ms at every corner). The tester's deck (`benches/system_test.sp`) then starts every node of the die from that state, with VOUT at 0.92 V.

Two other starts were run on copies of the deck and dropped:

| Start | Result |
|---|---|
| VOUT held at 0.87 V through a 1 kohm tester source until the key | operating point fails at slow_cold as before |
| VOUT ramped from 0 to 0.87 V in 1 us through that source | PG never rose at slow_cold, and at fast_hot the count read 68 against 89 cycles seen, because the detector had not settled |

From the settled start the slow_cold run is slow, because the chain driven at 25 MHz has about 0.8 Mohm of output resistance there. With the read command at edge 75 and the first load at 6 us, PG had not risen when the load pulled VOUT down. The read command is now sent at edge 175 (10 us), the load points run from 10 to 11.5 us and from 11.5 to 13.5 us, and VOUT starts at 0.92 V, which is below the lowest power-good rise over 30 samples (0.933 V at fast_hot).

## Result

`signoff sim signoff/vetrel.toml system_test --corner slow_cold,tt,fast_hot -j 3 --out build/sim_st4`, with the trip keeper before `pgood-fall-after-burst.md`:

| Corner | PG after the count command (us) | Count read / cycles seen | Count error (cycles) | R_out (Mohm) | R_out error (%) |
|---|---|---|---|---|---|
| tt | 1.35 | 33 / 33 | 0 | 2.00 | 0.16 |
| slow_cold | 5.42 | 136 / 135 | 1 | 0.80 | 2.80 |
| fast_hot | 1.01 | 25 / 25 | 0 | 1.16 | 0.41 |

At slow_cold PG rises 0.46 us before the read command. The three runs took 37 CPU minutes.
