# Drawn shunt clamp

![Clamp layout](../clamp_layout.png)

The picture is written by `make layout-png`.

## Floorplan

`layout/clamp.py` draws the clamp of `cells/clamp.sp` as of commit 7d6d94a as two rows of devices that face each other across a routing channel. The top row holds the PMOS devices in an n-well at VOUT, with its n+ tap strip along the far edge. The bottom row holds the NMOS devices, mirrored, with the guard ring's bottom side as their substrate tap. Every device is a kit PCell, with its gates joined under a poly head on the channel side. Each device terminal is taken straight into the channel, on Metal2 from the top row and on Metal4 from the bottom row, to one Metal3 track for its net. Sources on VOUT (top row) and VSS (bottom row) also run on Metal1 to the tap strip behind them.

| Group | Devices, left to right | Row |
|---|---|---|
| VREF-free path | free3, free2 (each in an n-well of its own, tied to its source), free1, free_inject | top |
| | fall_cap, fall_diode, fall_pull, free_leak, free_pull | bottom |
| Driver | driver | top |
| Load of free_gate | free_load | top |
| Shunt | shunt, 4 fingers of 5 um, in a grounded p+ ring of its own | bottom |
| Gate stack | stack4 to stack1, each in an isolated p-well (isolbox) tied to its source, the isolbox ring on VOUT | bottom |
| Amplifier | hold, load (ABBA) | top |
| | pair (ABBA), tail, hold_cap | bottom |
| Reference-valid latch | ok_p, okb_cap, keepb_p | top |
| | keepb_n, ok_cap, ok_n, set | bottom |
| Reference detector | det_diode, det_mirror | top |
| | det_sink, det_in | bottom |

The input pair and the mirror load are each drawn as four fingers of 1 um on one diffusion, in the order A B B A (A is the reference side, xin_ref and xload_diode), so both halves share a centroid. A dummy gate of the same length stands beside each outer finger, tied to VSS for the pair and to VOUT for the load. Thick-oxide devices are grouped under one ThickGateOx shape for each group, 1.8 um from the nearest thin-oxide device.

The shunt's drain runs on 0.5 um Metal4 lines to the 0.8 um VOUT track, and its two source strips run on Metal1 straight into its own ring, whose bottom side is the guard ring. The 60 uA that the shunt sinks is far below what these lines carry, so the widths only keep the drain's resistance negligible. The grounded guard ring (p+ diffusion, contacted all round) encloses the whole clamp.

| Port | Layer | Place |
|---|---|---|
| VOUT | Metal3 | VOUT track, 0.8 um |
| VREF | Metal3 | VREF track |
| CTAP | Metal3 | CTAP track, at the pair |
| GATE | Metal3 | GATE track, above the shunt |
| VSS | Metal3 | VSS track, tied to the guard ring at both ends |

To add a group of devices, give each device a line in the `DEVICES` table (kind, width, length, fingers, strip nets, gate nets), write a short function that adds them to a row, and list the function in the group order. A new net needs a place in `TRACKS`, or the script stops.

## Checks

`make layout` draws both blocks and writes the clamp's extraction with `signoff extract signoff/clamp.toml clamp --to build/pex`. The clamp's steps take 2.7 s (drawing) and 1.6 s (extraction), and `make layout` takes 7 to 11 s for both blocks. `signoff run signoff/clamp.toml` takes 10 to 14 s on two cores (DRC 9 to 13 s, the block row 8 s for three corners).

| Check (`signoff run signoff/clamp.toml`) | Result |
|---|---|
| drc | 0 errors |
| lvs | match (netgen: circuits match uniquely) |
| pex | 223.6 fF of wiring (`clamp.wiring_fF`), the extraction matches the schematic |
| area | 7616.2 um2 (`clamp.area_um2`), 201.9 um by 37.7 um, since the 24 um leaker of `clamp-free-trip-cold.md` |

Signoff's own extraction serves the clamp, so `layout/extract.py` is not used for it. Magic gives each stack diode the body of its isolated p-well, which is what the schematic has (bulk on source), so LVS matches. The isolboxes' own junctions (p-well to nBuLay to substrate) are in neither netlist, because the schematic holds no isolbox.

## Block row

`benches/clamp_hold.sp` ramps VOUT to 1.30 V behind 1 ohm with VREF held at 0.36 V and CTAP at 0.39 V (0.3 VOUT), waits 60 ms, and reads the shunt current. The deck fails if the reference-valid latch has not set or if the current still moves by more than 1% between 50 and 60 ms. The row asks for at least 60 uA, the step that `clamp_step` must catch below 1.32 V.

| `signoff run signoff/clamp.toml -j 1` | tt | slow_cold | fast_hot |
|---|---|---|---|
| Schematic (`--schematic`), uA | | 840.9 | |
| Extracted, uA | 1014.5 | 841.3 | 1129.8 |

The first deck read the current at 20 ms and gave 47.3 uA at slow_cold on the extraction (114.2 uA on the schematic), which varied from 47 to 516 uA between floorplans. At slow_cold the latch sets about 8 ms after VREF is up, and the amplifier's tail of about 40 pA then slews the drive node's 0.5 pF so slowly that drive was still at 1.00 V at 20 ms. It reached 0.60 V at 40 ms, where the shunt already carried 839 uA (the same deck run to 80 ms through a copy of `signoff/clamp.toml`). The figure at 20 ms was the slew, not the held current, so the deck now waits until the current has settled.

## Clamp benches on the extraction

Every bench of `signoff/vetrel.toml` that uses `clamp` now simulates `build/pex/clamp.spice`. The figures below come from `signoff sim signoff/vetrel.toml BENCH --corner tt,slow_cold,fast_hot`, with `--schematic` for the schematic.

| Figure, schematic / extracted | tt | slow_cold | fast_hot |
|---|---|---|---|
| Peak VOUT after a 60 uA step (V), at most 1.32 | 1.2765 / 1.2779 | 1.3070 / 1.3138 | 1.2609 / 1.2631 |
| Time to 90% of 60 uA (us), at most 2 | 1.67 / 1.64 | 1.60 / 1.70 | 1.94 / 1.99 |
| Peak VOUT after a 34 uA step (V), at most 1.32 | 1.2639 / 1.2651 | 1.2904 / 1.2964 | 1.2461 / 1.2480 |
| Time to 90% of 34 uA (us), at most 1.5 | 2.45 / 2.43 | 2.31 / 2.45 | 2.74 / 2.80 |
| Loop phase margin, worst of light and full shunt (deg), at least 45 | 84.8 / 84.7 | 87.6 / 87.4 | 54.0 / 54.0 |
| Cold-start current, worst of VREF 0 and 0.2 V (nA), at most 10 | 1.316 / 3.857 | 0.206 / 0.224 | 9.209 / 8.920 |
| VREF-free trip (V), 1.25 to 1.45 | 1.315 / 1.329 | 1.046 / 1.301 | 1.316 / 1.311 |
| VOUT 1 ms after a burst (V), at least 1.0 | 1.136 / 1.133 | 1.175 / 1.176 | 1.084 / 1.082 |
| The same with VREF at 0 V (V), at least 1.0 | 1.257 / 1.264 | 1.055 / 1.215 | 1.211 / 1.207 |
| Clamp idle current at VOUT = 1.0 V (nA) | 0.701 / 0.692 | 0.0435 / 0.0423 | 15.542 / 15.528 |

On the extraction every clamp row of `signoff/vetrel.toml` is met except `clamp_step34_catch`, which stays open as before. The cell's sizes of commit 7d6d94a were chosen on the extraction, and the schematic with those sizes misses `clamp_vref_free` at slow_cold (1.046 V), which the extraction meets (1.301 V). The catch at fast_hot (1.99 us against 2 us) and the cold-start current at fast_hot (8.92 nA against 10 nA) have little margin.

`overvoltage` at slow_cold on an earlier extraction of the clamp, with the sizes before commit 7d6d94a, the floorplan of the first bullet below and the sense shield (`signoff sim signoff/vetrel.toml overvoltage --corner slow_cold`, 9 minutes), reads 1.2832 V of lv stress, 1.4795 V with VREF not started, a lowest VOUT of 1.2217 V and a final slope of 31.0 mV/us, against 1.283 V, 1.482 V, 1.222 V and 30.3 mV/us in the last CI run on the schematic clamp. The other whole-circuit benches (`sensitivity`, `sens_search`, `system`) and `overvoltage` at tt and fast_hot were not run on the extracted clamp.

## What moved the figures

The runs in this section used the cell before commit 7d6d94a (stack diodes of 1 um, a driver of 2 um, free_pull of 4 um and free_inject 1 um long).

The first extraction, with the devices grouped by oxide and the tracks in the order the nets were met, read a VREF-free trip of 1.028 V and a cold-start current of 64.5 nA at tt (`signoff sim signoff/vetrel.toml clamp_free clamp_cold --corner tt`), against 1.413 V and 1.32 nA on the schematic. Its wiring capacitance was 300 fF. The clamp holds several nodes with femtoamps: free_gate (a 0.15/40 PMOS pull-up), vfree (an off-state leaker), sense (the off current of det_sink) and the latch nodes ok and okb. A few femtofarads of wire from such a node to a net that rises with VOUT, or to VSS, moves it during a VOUT ramp, which the schematic does not show.

Three changes brought the clamp back near the schematic at tt:

- The devices are placed by function, so that every femtoamp node stays within one part of the floorplan (free_gate spans 10 um of channel, vfree 26 um). The wiring capacitance fell to 174 fF, and is 189 fF in the final drawing with the shield and the dummy gates.
- The channel tracks are ordered by what each node does on a VOUT ramp. sense and ok lie between nets that stay low, and vfree and free_gate between nets that rise with VOUT.
- A grounded Metal3 shield runs between sense and the rest of the channel, and det_mirror is the last device of its row, so that sense couples to rising nets by less than 0.8 fF against 10 fF to VSS.

Both directions matter. With free_gate's track moved beside the shield, the slow_cold trip went from 1.454 V to 1.514 V (`signoff sim signoff/vetrel.toml clamp_free --corner slow_cold`), so that order was not kept.

The rest of the difference comes from the devices. Magic's netlist sets `pre_layout=0` on every MOS, which drops the kit's pre-layout allowance for overlap capacitance. Added to every clamp device of the schematic deck (the deck that `signoff sim ... --schematic` writes, run again in ngspice), it moves the VREF-free trip at slow_cold from 1.332 V to 1.408 V and the held shunt current at slow_cold from 134.8 uA to 390 uA. Splitting the pair and the load into 1 um fingers in the same deck moved the held current at slow_cold by 1.7 uA only.

Deleting the capacitors of GATE from the extracted deck of `clamp_step` at slow_cold brought the peak from 1.3247 V to 1.3164 V, the schematic's figure, and deleting only GATE's 6.2 fF to VSS brought it to 1.3197 V. The driver therefore sits beside free_inject, and the shunt and the stack lie under them, which shortens GATE from 50 um to 23 um of channel. GATE's track is 0.3 um wide. GATE now carries 11.5 fF against 15.5 fF, and the peak is 1.3241 V, 0.6 mV better. The drive track lies beside the grounded shield, so that it couples 2.4 fF to VOUT and 31 fF to VSS, which made no difference to the peak. The same move took the VREF-free trip at slow_cold from 1.454 V to 1.440 V. The schematic's catch at slow_cold has 3.7 mV of margin, which the remaining wiring of GATE and the stack uses up.

The table above was run on the cell of commit 7d6d94a. The figures of the current cell, with the sag fix and the wider detector sink, are in `clamp-unreferenced-sag.md`.
