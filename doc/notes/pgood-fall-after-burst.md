# Power-good falls after a burst at ss and 70 C

## Symptom

`clamp_burst` charges 1 nF at 400 nA until the clamp regulates, adds a 1 ms burst of 60 uA and reads VOUT 1 ms after the burst. At the ss, 70 C crossing it reads 0.9703 V against the 1.0 V of `clamp_burst_release` (`signoff sim doc/records/crossings.toml clamp_burst --corner ss_hot --out build/sim_cb`). VOUT is 1.2174 V at the end of the burst and the clamp carries 1.83 nA at the read. The other crossings read 1.078 to 1.172 V.

The clamp is not what discharges VOUT. A copy of that run's deck, with 0 V sources in the VOUT branches of the clamp, the detector and the test multiplexer and their internal nodes saved (ngspice), reads the following.

| Time (ms) | VOUT (V) | Clamp (nA) | Detector (nA) | PG (V) |
|---|---|---|---|---|
| 45.99 | 1.2174 | 60400 | 4.61 | 1.2174 |
| 46.02 | 1.1467 | 442 | 2.68 | 1.1467 |
| 46.05 | 1.1404 | 80.5 | 55.6 | 1.1404 |
| 46.10 | 1.1213 | 18.5 | 188 | 0.0000 |
| 46.20 | 1.0973 | 10.5 | 220 | 0.0000 |
| 46.50 | 1.0429 | 3.89 | 138 | 0.0000 |
| 47.00 | 0.9703 | 1.83 | 135 | 0.0017 |

The multiplexer draws a few picoamps. PG falls at 46.07 ms with VOUT at 1.132 V, far above its fall point of 0.905 V at this corner, and the detector then draws 163 nA on average until the read (2.28 uA at its peak, as PG switches).

## Cause

When the burst ends, the shunt lets go within about 20 us and VOUT drops by 70 mV. This swing is the clamp's fast path going from 60 uA to 0.4 uA, and it changes little with the clamp's sizes (see below).

The comparator's PMOS mirror gates (cbias and gbias) sit on the 26 x 26 um MIM hold capacitor, which the bias mirror discharges at only about 0.2 mV/us (gbias from 1.029 to 1.019 V over the first 60 us). VOUT minus cbias therefore falls from 0.189 V to 0.121 V, and the second-stage pull-up xcs_p loses about five times its current. The trip keeper xtrip_keep, on CTAP (0.365 V to 0.342 V), loses far less, so it pulls trip down from 1.20 V to 0.82 V by 46.05 ms and PG falls. The hysteresis switch then opens, and trip and PGB stay between the rails (0.64 to 0.70 V and 0.59 to 1.10 V), so the two inverters after trip carry the current in the table. That current takes VOUT down about as fast as the held bias follows it, and the comparator does not recover.

The ss, 70 C release read 1.1353 V in the crossing record made before the detector got its gate-leakage bias and bias hold. The same deck with that earlier detector cell in place of the present one reads 1.1160 V, and with the present one and no hold capacitor 1.1158 V, so the failure comes with the bias hold. The change of the VREF-free path in `clamp-free-trip-cold.md` does not cause it.

## Attempts in the clamp

Each variant below is a copy of the deck above with the extracted clamp edited, run with ngspice at ss, 70 C.

| Variant | Why | VOUT at 46.02 ms (V) | VOUT at 47 ms (V) | PG |
|---|---|---|---|---|
| As drawn | reference | 1.1467 | 0.9703 | falls |
| free_leak L 4u, free_load L 10u, free_pull W 2u | sizes before `clamp-free-trip-cold.md` | 1.1490 | 0.9713 | falls |
| Fifth diode in the gate stack | steeper fast path, smaller drop | 1.1512 | 0.9720 | falls |
| Shunt 40 um instead of 20 um | more of the range in weak inversion | 1.1513 | 0.9707 | falls |
| hv NMOS 4/2 from GATE to VSS, gate on VREF | faster gate discharge once VREF is up | 1.1495 | 0.9708 | falls |
| hv NMOS 16/1 from GATE to VSS, gate on VREF | the same, stronger | 1.1540 | 0.9723 | falls |

The shunt current follows the driver quasi-statically during the release. The gate falls by about four times the driver's loss of source-gate voltage (270 mV against 73 mV over the first 20 us), so the drop is set by the fast path's slope of about 32 mV per decade of shunt current and not by the gate's discharge. None of these changes brings the drop below the 48 mV that the detector withstands (next section), so `cells/clamp.sp` is not changed.

## Detector margin

Copies of the same deck with the burst or the detector edited read the following.

| Variant | VOUT at 46.02 ms (V) | VOUT at 47 ms (V) | PG |
|---|---|---|---|
| 40 uA burst | 1.1550 | 0.9719 | falls |
| 20 uA burst | 1.1673 | 1.1268 | holds |
| xcs_p W 4u instead of 2u | 1.1467 | 1.1160 | holds |
| xtrip_keep L 4u instead of 2u | 1.1467 | 1.1160 | holds |
| xbias_hold 13 x 13 um instead of 26 x 26 um | 1.1467 | 1.1158 | holds |

At ss and 70 C the second stage withstands a fast drop of about 50 mV but not 60 mV, and a factor of two in the pull-up or the keeper is enough on this deck.

The three detector variants were then run on copies of the nominal decks of `signoff sim signoff/vetrel.toml powergood board_hold fast_ramp --corner tt,slow_cold,fast_hot -j 2` and `signoff sim signoff/vetrel.toml startup board_ramp --corner tt,slow_cold,fast_hot -j 2`, with the detector edited in each copy. Each cell gives tt / slow_cold / fast_hot.

| Figure | Limit | Present cell | xcs_p W 4u | xtrip_keep L 4u | xbias_hold 13 x 13 um |
|---|---|---|---|---|---|
| `powergood` rise (V) | 0.92 to 1.08 | 0.997 / 1.009 / 0.977 | 0.997 / 1.009 / 0.977 | 0.997 / 1.009 / 0.977 | 0.997 / 1.009 / 0.977 |
| `powergood` hysteresis (mV) | at least 50 | 96.0 / 102.1 / 93.3 | 96.0 / 101.9 / 92.7 | 96.0 / 102.1 / 93.3 | 96.0 / 102.0 / 93.2 |
| `board_hold` PG peak (mV) | at most 200 | 0.23 / 0.43 / 0.26 | 0.23 / 0.43 / 0.26 | 0.23 / 0.43 / 0.26 | 0.23 / 0.43 / 0.26 |
| `fast_ramp` rise from 0.88 V (V) | 0.92 to 1.08 | 1.0585 / 1.0794 / 1.0430 | 1.0494 / 1.0690 / 1.0362 | 1.0587 / 1.0795 / 1.0434 | 1.0855 / 1.0948 / 1.0588 |
| `fast_ramp` rise from 0 V (V) | at least 0.92 | 1.074 / 1.098 / 1.055 | 0.963 / 0.943 / 1.052 | 1.075 / 1.098 / 1.057 | 1.074 / 1.098 / 1.053 |
| `startup` rise (V) | 0.92 to 1.08 | 1.0017 / 1.0160 / 0.9765 | not run | 1.0017 / 1.0163 / 0.9765 | not run |
| `board_ramp` rise (V) | 0.92 to 1.08 | 1.0104 / 1.0117 / 0.9873 | not run | 1.0105 / 1.0131 / 0.9872 | not run |

The smaller hold capacitor loses the 0.1 V/us rise at tt and slow_cold, and the wider pull-up lets PG rise 155 mV earlier from 0 V at slow_cold. The longer keeper leaves every nominal figure above within 1.4 mV and lifts the release at ss, 70 C to 1.1160 V. Its mismatch rows, the crossings of the detector's benches and the system runs were not run, so `cells/pgood.sp` is not changed here.

At the other hot crossing PG holds. Copies of the decks of `signoff sim doc/records/crossings.toml clamp_burst --corner ff_hot_low,ss_cold_high,ff_cold -j 2` read a lowest PG of 1.0776 V at ff, 70 C, low supplies, and 1.1718 V at ss, 0 C, high supplies, equal to VOUT. That run reads 1.0777, 1.1718 and 1.1115 V at the three corners.

## Fix

`xtrip_keep` is now 0.5/4 instead of 0.5/2. The following runs were made on the changed cell.

| Run | Figures |
|---|---|
| `signoff sim doc/records/crossings.toml clamp_burst --corner ss_hot,ff_hot_low --samples 0 -j 2` | VOUT 1 ms after the burst 1.116 V at ss, 70 C and 1.078 V at ff, 70 C, low supplies |
| `signoff sim signoff/vetrel.toml powergood startup board_ramp board_hold fast_ramp --corner tt,slow_cold,fast_hot -j 3` | every row met. Rise 0.977 to 1.009 V, hysteresis at least 93.3 mV, rise over 30 samples 0.933 to 1.061 V (mean +-3 sigma), hysteresis over 30 samples at least 88.6 mV, board-rate rise over 30 samples at most 1.068 V, 0.1 V/us rise at most 1.0795 V |

## Status

The case at ss, 70 C is met. The whole-circuit runs with the longer keeper are those of the clean-clone CI run named in the README.
