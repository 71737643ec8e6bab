# Drawn rectifier chain

![Chain layout](../chain_layout.png)

The picture is written by `make layout-png`.

## Floorplan

`layout/chain.py` draws the chain as two rows of eight stages that face each other across a 2 um channel. Every stage is the same cell: its coupling capacitor (cap_cmim, 12.9 um square) and, on the channel side, its device in an isolbox with the p-well tie beside the device. The odd stages form the top row, mirrored, with their capacitors' bottom plates joined by a 4 um Metal5 strip that carries RFIN along the top edge. The even stages form the bottom row, with their bottom plates on a Metal5 VSS strip that sits over the guard ring and is tied to it every 5 um. The top row is shifted 7.8 um to the left, so that every odd cathode lies straight above the next anode and every even cathode straight below the next anode. Each internal node is then one Metal3 line across the channel. One Metal4 strip over the channel ties every isolation ring and the last cathode to VOUT.

| Port | Layer | Place |
|---|---|---|
| RFIN | Metal5 | left end of the top strip |
| VOUT | Metal4 | channel strip, right end |
| VSS | Metal1 | guard ring, left side |

The grounded guard ring (p+ diffusion, contacted all round) encloses the whole chain, 2 um or more from every isolation ring. The internal nodes are labelled `n1` to `n15` on Metal3, so you can probe them in an extracted bench.

## Extraction

Magic has no isolbox device, so signoff needs the project's own extraction of this cell. `layout/extract.py` takes Magic's devices and wiring capacitance from the flattened GDS and adds one isolbox for each drawn isolation ring. Its three nets (p-well, nBuLay and substrate) are traced in KLayout with nBuLay joined to its NWell ring, because the kit's KLayout deck leaves nBuLay on a net of its own. The script stops when a port has no label. `make layout` builds the GDS and this netlist in about 3 s, and `make layout-png` adds the picture in about 6 s. `signoff run signoff/chain.toml` takes 21 s on two cores (DRC 8 to 13 s).

| Check (`signoff run signoff/chain.toml`) | Result |
|---|---|
| drc | 0 errors |
| lvs | fails in signoff itself, see below |
| pex | 153.3 fF of wiring (`chain.wiring_fF`), the extraction matches the schematic |
| faults | `chain_bulk_tie` caught |

Signoff's `lvs` check can't judge this cell. Its netlist reader knows no isolbox ("in the schematic, x1/xwell uses isolbox, which is neither a defined subcircuit nor a device of the kit"), and the kit's deck that it calls for isolboxes floats every nBuLay. The pex check compares the project's extraction with the schematic device by device and net by net, so it stands in for LVS. The planted fault `tests/faults/chain_bulk_tie.patch` drops the p-well tie of stage 6. `signoff extract signoff/chain.toml chain` then refuses the extraction ("is not an extraction of this cell ... unmatched nets of the layout: ... w_6210_3120# (1 sg13_lv_nmos body), well_32850_18250 (1 isolbox pin 1)"), and the fault entry runs exactly that.

## Isolbox size

The first layout used the schematic's isolbox of 7 um by 5 um and failed DRC with 96 nmosi.b and 192 nmosi.c errors (`signoff run signoff/chain.toml --only drc,lvs`). The nBuLay must enclose every active area in the isolated p-well by 1.24 um, and the NWell ring must keep 0.39 um from it. That leaves 1.72 um by 3.72 um inside a 5 um by 7 um ring, which is less than the device's 1.76 um by 4.0 um of diffusion alone. The isolbox is now 5.7 um by 7.4 um in `cells/chain_stage.sp`, the smallest that holds the device, its gate contacts and the tie. The device and capacitor sizes are unchanged. The larger p-well, together with the dropped wiring estimate below, moves the schematic chain's input capacitance from 217.0 fF to 228.4 fF at tt (`signoff sim signoff/chain.toml chain_cin --corner tt --schematic`, before and after both changes).

The schematic's 3 fF wiring estimate on each cathode (`xwire`) is gone from `cells/chain_stage.sp`, because the drawn chain carries its real wiring and LVS refuses an ideal element. The single-stage bench uses the same cell, so it now runs without the estimate. It reads C1 of 5.69 fF at tt, 5.72 fF at slow_cold and 5.70 fF at fast_hot, and `r1_ratio` stays 1 at every corner (`signoff sim signoff/vetrel.toml stage --corner tt,slow_cold,fast_hot`).

## Input capacitance

The chain's own row holds its capacitance at RFIN at 920 MHz with VOUT held at 1.0 V (`benches/chain_cin.sp`) to 310 fF. That is what the 0.637 pF that resonates with 47 nH at 920 MHz leaves after the pad (100 fF), the ESD pair (60 fF), the RFIN wiring (50 fF), the test drive (about 15 fF) and the trim bank at mid code (about 100 fF with its switches). The row was first written to 250 fF, the plan's 0.20 pF chain budget plus its 0.05 pF of RFIN wiring, which the drawn chain missed. The figures come from `signoff sim signoff/chain.toml chain_cin --corner C`, with `--schematic` for the schematic.

| Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|
| Schematic, isolbox 5 um by 7 um, 3 fF estimate | 217.0 | 219.6 | 215.1 |
| Schematic, isolbox 5.7 um by 7.4 um | 228.4 | 228.7 | 228.9 |
| First floorplan, extracted | 326.2 | | |
| Present floorplan, extracted | 294.6 | 296.0 | 293.7 |

The first floorplan put the devices on the outer edges, so every node crossed both capacitor rows (about 50 um of Metal2 or Metal3, 5.8 to 7.6 fF to VSS). RFIN sees each odd node's capacitance to ground almost whole, through the 0.25 pF coupling capacitor, and the chain came to 326.2 fF at tt. Facing the devices across the channel brought it to 294.6 fF.

Of the 66 fF over the schematic, 22.9 fF is RFIN to VSS, mostly the eight Metal5 bottom plates over the substrate and the RFIN strip. Each odd node adds about 5.4 fF (2.0 fF to VSS, 1.7 fF to VOUT and 1.8 fF to the even nodes beside it). The tank sees the extra capacitance as about six trim codes (11 fF each) below the schematic's choice, which leaves little room at slow_cold, where the trim already sat near code 0 (`doc/notes/tank-trim-range.md`). The tank's 74 fF fixed capacitor has been removed to make room for it (`doc/notes/tank-trim-range.md`).

## Effect on the whole circuit

With the extracted chain, the tank bench reads 616.7 fF at RFIN with code 0 and 691.3 fF with code 8 at tt, against 550.5 fF and 625.1 fF on the schematic (`signoff sim signoff/vetrel.toml tank --corner tt`, with and without `--schematic`). The sensitivity row still held at every corner, but the trim search ended at or near the bottom of its range, as the table below shows. With the tank's fixed capacitor removed, the search chose codes 7, 6 and 10 again (`doc/notes/tank-trim-range.md`).

| `signoff sim signoff/vetrel.toml sensitivity --corner C` | tt | slow_cold | fast_hot |
|---|---|---|---|
| Net current at VOUT = 1.0 V, -18 dBm (nA), extracted chain | 506.8 | 63.0 | 1495.6 |
| Trim code chosen | 0 | 0 | 2 |
| The same on the schematic, from the README's CI run (nA) | 607.3 | 110.0 | 1634 |

`sens_search` and the other whole-circuit benches were not run on the extracted chain.

## Which chain a bench simulates

A command bench that names `chain_stage` and `chain` in `cell` gets both in `$SIGNOFF_NETLIST`. On the schematic, the chain's files bring a second copy of `chain_stage` after the listed one, and ngspice keeps the first and prints "redefinition of .subckt chain_stage, ignored". Both copies come from the same file, so nothing changed. The extracted chain is flat, so it brings no copy of `chain_stage` and the warning is gone.

The probe bench `tests/cases/netlist_probe` (a configuration that includes `signoff/vetrel.toml` and names both cells) shows this:

| Run | chain definitions | chain_stage definitions | Redefinitions | Cin (fF) | Extracted wire `c.xdut.c1` (fF) |
|---|---|---|---|---|---|
| `signoff sim tests/cases/netlist_probe/probe.toml chain_probe --corner tt` | 1, extracted | 1 | 0 | 294.59 | 1.674 |
| the same with `--schematic` | 1 | 2 | 1 | | no such device, the run fails |

So every bench of `signoff/vetrel.toml` that uses `chain` simulates the extraction, and a probe of an element that only the extraction holds fails on the schematic.
