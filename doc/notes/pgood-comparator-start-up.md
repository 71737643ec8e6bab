# Power-good comparator during start-up

The faster comparator of `pgood-board-rate.md` met several failures on its way, all while VOUT was still rising from 0 V and the comparator's nodes had not yet settled. Each was found with `signoff sim signoff/vetrel.toml BENCH --corner CORNER` on the cell of that step, and the cell in `cells/pgood.sp` carries every fix below.

## Mirror diode on the PTAP side

With the mirror diode on the PTAP side of the input pair, as in the first cut, `board_ramp` at slow_cold read rise_v = 0.767 V. The diode node carries about 80 fF of hv gate and was charged by a few picoamps, so it lagged VOUT by more than a millisecond. Meanwhile cout, a node of a few femtofarads, was charged by the VREF-side device and turned the second stage on. The diode now sits on the VREF side. A mirror that has not settled leaves cout high, which reads as VOUT below the trip.

## trip floating at low VOUT

With the mirror turned round, `startup` at tt read early_v = 0.363 V. Near VOUT = 0.35 V the second stage's pull-up was biased while its hv pull-down saw only 0.35 V of gate drive, so trip rose to about 0.26 V and PGB followed it down. Three changes hold trip low until the comparator can decide:

- The pull-up of trip passes through two PMOS switches. One is gated by kick, which stays high until VREF is up. The other is gated by low, which stays high until PTAP passes about 0.3 V.
- The first output inverter has a wide lv PMOS and a narrow hv NMOS, so PGB stays at VOUT until trip is well above 0.5 V.
- The PG inverter has an lv NMOS, so PG stays low at VOUT below 0.2 V, where the first cut's hv NMOS left PG following VOUT (early_v = 0.178 V at fast_hot).

Before the second switch was added, one sample of 30 of `board_hold` at tt (sample 10) showed an 84 mV bump of PG at VOUT = 0.39 V. With it every sample stays below 1 mV.

## Start-up kick stuck high

With the kick load's gate on div9, two units below VOUT, sample 14 of the 30-sample `powergood` run failed at all three corners with "PG never rose". The load beat the sense, kick stayed up to 0.49 V, the kick device pulled VREF up with VOUT to 0.39 V, and the second stage stayed disabled. The load's gate is now on div10, one unit below VOUT, which also halves its rise between VOUT of 1.0 and 1.32 V, and the sense is four times wider.

## Reference current against a weak supply

Four times the reference and divider current helped slow_cold, but the detector then drew 58 nA at fast_hot, and `startup` at fast_hot, whose source gives 50 nA at 1.0 V, stalled below the trip ("PG never rose"). Both are now twice the first cut's reference current and the first cut's divider, and the detector draws 26 nA at fast_hot.

## Ramp capacitor in depletion

The first ramp capacitor was an hv NMOS with its gate on VOUT and its channel on the ramp node. At slow_cold the 0.5 V across it is below the hv threshold, so it sat in depletion and gave little current. It is now an hv PMOS in accumulation (gate on VOUT, well and channel on the ramp node), whose capacitance holds at every corner.
