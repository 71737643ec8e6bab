# Where the built circuit departs from the plan

Each change below was made because a measured figure showed the plan wrong or out of reach. The figures come from `signoff sim signoff/vetrel.toml BENCH --corner CORNER` on the schematic.

| Plan | Built | Figure that moved it |
|---|---|---|
| Chain p-well tied to the stage's source | p-well on the anode (gate and drain) | A well on the cathode forward-biases into the drain whenever the stage blocks. With the anode tie, `stage` reads R1 lifted to 1.0 V equal to R1 at ground at every corner |
| Chain input at most 0.20 pF | 0.217 pF at tt, 0.228 pF at slow_cold, 16 stages of W 8u, L 0.35u | Minimum-length devices lost most of their charge to DIBL leakage at slow_cold (4 nA against 96 nA with L 0.35u), see `chain-stage-count.md` |
| Chain drawn as one deep n-well with a p-well for each stage | Sixteen isolboxes of 5.7u by 7.4u, each with its own nBuLay, in two rows that face one channel | An isolbox of 5u by 7u can't hold the device and its tie (DRC nmosi.b and nmosi.c), and the kit's deck finds an isolbox for each isolated p-well, see `chain-layout.md` |
| Chain input at most 0.20 pF, RFIN wiring 0.05 pF | 0.295 pF at tt on the extracted chain, 0.228 pF on its schematic | `signoff sim signoff/chain.toml chain_cin --corner tt`: the MIM bottom plates and each odd node's wiring, see `chain-layout.md` |
| Trim fixed part and mid code 0.21 pF | No fixed part, 11 fF LSB, range 165 fF | With 74 fF fixed, the trim sweep chose code 0 at tt and slow_cold on the extracted chain. Without it, `signoff sim signoff/vetrel.toml sensitivity` chose codes 7, 6 and 10 at tt, slow_cold and fast_hot, see `tank-trim-range.md` |
| VREF near 0.5 V | VREF about 0.355 V (0.346 to 0.362 V over the corners) | The leakage reference starts without a start-up transistor at this level; the buffer still reads it within 0.3 to 1.1 V |
| PG falls near 0.93 V | PG falls near 0.89 to 0.90 V, hysteresis 93 to 124 mV | The divider shorts one of eleven units, so the hysteresis step is one unit |
| Test drive: CMOS inverter, Cdrv about 0.2 pF | NMOS output stage, Cdrv 0.48 pF | A floating inverter node with its PMOS drain clamps the RFIN swing in normal mode, see `testdrive-output-stage.md` |
| PG read by a thin-oxide inverter in testio | Thick-oxide receiver | The thin-oxide receiver drew 0.12 nA from PG at fast_hot in normal mode |
| Clamp amplifier with adaptive output current that grows with overdrive | Amplifier with a fixed VREF-derived tail, driving the shunt through a stack of four diodes, and a reference-valid latch | The proportional path must catch a -6 dBm step while the amplifier's integrating path stays slow for phase margin, see `clamp-step-response.md` and `clamp-reference-latch.md` |
