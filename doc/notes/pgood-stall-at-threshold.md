# Power-good stalls at its threshold

## Symptom

At fast_hot, `signoff sim signoff/vetrel.toml startup --corner fast_hot` and the `powergood` bench both printed "error: PG never rose". VOUT stopped at 0.994 V although the source could still supply 50 nA, PGB oscillated between 0.7 V and 0.97 V, and PG stayed below 0.06 V.

## Cause

The hysteresis switch was then an NMOS across the unit above PTAP with its gate on PG, and the output inverter had a strong lv pull-down. PG therefore stayed low until PGB was well below mid-rail, and in the meantime the inverter drew crowbar current from VOUT. Through a nanoamp source this current pulled VOUT, and with it PTAP, back below the trip, so the comparator reversed before the hysteresis could act. The comparator and the inverter together behaved as a shunt regulator at the threshold.

## Fix

The positive feedback now starts at the first node that moves:

- The hysteresis switch is a PMOS across the top unit with its gate on PGB, so it closes as soon as PGB leaves VOUT.
- PGB is pulled up by a quarter of the tail current plus a second quarter that is switched off by PG, so the pull-up lets go as PG starts to rise.
- The output inverter has its threshold high (lv pull-up, hv pull-down), so PG follows PGB early.

## Run that shows it

After the fix, `startup` at fast_hot gives rise_v = 0.995 V and `powergood` at fast_hot gives rise_v = 0.994 V with hyst_mv = 92.7.

## Later rework

The comparator was rebuilt for the board's charging rate (`pgood-board-rate.md`). PGB is now an inverter output and the PG-switched PGB pull-up is gone. `startup` at fast_hot, with the same 10 Mohm source, reads rise_v = 0.980 V with the new cell, so the stall has not returned.
