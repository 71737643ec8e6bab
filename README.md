# Vetrel

Vetrel is a 920 MHz RF energy-harvesting front end for a battery-free sensor node, on IHP SG13G2. It turns the carrier at a 50 ohm antenna into 1.0 V on an off-chip storage capacitor, with no battery and no other supply. An off-chip 47 nH inductor resonates with the capacitance at the RF pad and raises the antenna voltage about five times, and a 16-stage subthreshold Dickson chain rectifies it. A shunt clamp holds VOUT below 1.32 V at high input power, and a nanowatt power-good detector flags VOUT above 1.0 V. A test mode, powered only by the wafer tester, drives the chain from the tester clock, buffers internal voltages to an analog pad and counts clocks until power-good.

```
 antenna 50 R ── L 47 nH (off chip, Q 40) ──┬── RFIN pad + ESD
                                            ├── tank_trim (TRIM[3:0])
            TCK ── testdrive (VDD33) ─ Cdrv ┤
                                            └── chain: 16 stages, local p-wells ──┬── VOUT (storage C, load)
                                                                                  ├── clamp ◄── VREF, CTAP
                                                                                  ├── pgood ──► PG
                                                                                  └── testmux ── testbuf ──► ATEST
 VDD12, VDD33, TCK, TDIO ── testio (POR, pad buffers, level shifters) ── test_controller (SystemVerilog)
```

## Results

The figures below come from the clean-clone CI run `bash .ci/run` of commit a690182 on 2026-12-24 (`signoff run` on `signoff/chain.toml`, `signoff/clamp.toml` and `signoff/vetrel.toml`, exit 0). The chain and the whole design end SIGNOFF OPEN and the clamp SIGNOFF PASS. The run took 24.0 minutes on 8 cores and 172.1 CPU minutes (user time of `.ci/run`). It ran 47 RF transients, counted from the decks in its run folders: 38 settled runs of 250 or 500 cycles with VOUT held (7 in `sensitivity`, 28 in `sens_search` and 3 that size the storage capacitor of `system`), 6 `overvoltage` runs of 2,000 cycles and 3 `system` runs of up to 2,000 cycles. It also ran 3 test-mode runs of 13.5 us with the tester clock at 25 MHz, about 13 CPU minutes each at tt. One RF cycle costs about 0.09 CPU s for tank, chain and test drive and 0.38 CPU s for the whole circuit (one core, tt, `doc/notes/rf-run-cost.md`).

The chain and the clamp are drawn, and every bench that uses either of them simulates its extracted netlist. signoff labels a figure "schematic" when any block of its run is a schematic, so the Netlist column says which drawn blocks a row ran on. The other blocks are not drawn. The Verilog-A model, the controller's bench and its flow are not built.

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Net current at VOUT = 1.0 V, -18 dBm (nA) | at least 1 | 481.4 | 76.41 | 1464.1 | extracted chain and clamp | met |
| Sensitivity at 1 nA net, test circuitry powered down (dBm) | at most -18 | -23.01 |  |  | extracted chain and clamp | met |
| Sensitivity stretch (dBm) | at most -24 | -23.01 |  |  | extracted chain and clamp | missed, stretch |
| Sensitivity lost to powered-down test circuitry (dB) | at most 0.5 | -0.049 |  |  | extracted chain and clamp | met |
| VOUT at the end of 2,000 cycles at -6 dBm (V) | at most 1.32 | 1.258 | 1.273 | 1.2405 | extracted chain and clamp | met within the run, see settling |
| VOUT slope after 2,000 cycles at -6 dBm (mV/us) | at most 0 | 20.27 | 30.53 | 28.85 | extracted chain and clamp | missed, open |
| Lowest VOUT at -6 dBm (V) | at least 1.0 | 1.207 | 1.221 | 1.182 | extracted chain and clamp | met |
| sg13_lv stress at -6 dBm (V) | at most 1.5 | 1.267 | 1.283 | 1.248 | extracted chain and clamp | met |
| sg13_lv stress at -6 dBm, VREF not started (V) | at most 1.5 | 1.428 | 1.410 | 1.468 | extracted chain and clamp | met |
| Pad ESD diode to VSS, peak forward current at -6 dBm (mA) | printed | 0.169 | 0.176 | 0.164 | extracted chain and clamp |  |
| sg13_lv stress in a -6 dBm cold start from 0 V on 1 nF, 40 ms (V) | at most 1.5 | 1.211 | 1.400 | 1.189 | extracted clamp | met |
| VOUT 40 ms after that cold start (V) | at most 1.32 | 1.211 | 1.225 | 1.189 | extracted clamp | met |
| Power-good rise (V) | 0.92 to 1.08 | 0.997 | 1.009 | 0.977 | extracted clamp | met |
| Power-good hysteresis (mV) | at least 50 | 96.0 | 102.1 | 93.3 | extracted clamp | met |
| Power-good rise, 30 samples, mean +-3 sigma, worst of three corners (V) | 0.92 to 1.08 |  |  | 0.934 | extracted clamp | met |
| Power-good hysteresis, 30 samples, mean -3 sigma, worst (mV) | at least 50 |  |  | 89.0 | extracted clamp | met |
| Power-good rise at the board's -18 dBm ramp (V) | 0.92 to 1.08 | 1.010 | 1.013 | 0.987 | extracted clamp | met |
| The same, 30 samples, mean +-3 sigma, worst (V) | 0.92 to 1.08 |  | 1.068 |  | extracted clamp | met |
| Power-good rise, VOUT at 0.1 V/us from a settled 0.88 V (V) | 0.92 to 1.08 | 1.058 | 1.0790 | 1.042 | extracted clamp | met |
| PG while VOUT holds at 0.90 V for 5 ms (mV) | at most 200 | 0.23 | 0.43 | 0.26 | extracted clamp | met |
| Start-up rise (V) | 0.92 to 1.08 | 1.002 | 1.016 | 0.977 | extracted clamp | met |
| Detector and clamp at VOUT = 1.0 V (nA) | at most 20 | 3.08 |  |  | extracted clamp | met |
| Clamp loop phase margin, light and full shunt (deg) | at least 45 | 84.6, 87.9 | 87.3, 87.9 | 53.8, 86.9 | extracted clamp | met |
| Clamp, 60 uA step: peak VOUT (V) and time to 90% (us) | 1.32 and 2 | 1.274, 1.46 | 1.313, 1.76 | 1.259, 1.89 | extracted clamp | met |
| Clamp, 34 uA step: time to 90% (us) | at most 1.5 | 2.21 | 2.56 | 2.71 | extracted clamp | missed, open |
| VOUT 1 ms after a burst, VREF started / held at 0 (V) | at least 1.0 | 1.133 / 1.320 | 1.172 / 1.205 | 1.079 / 1.182 | extracted clamp | met |
| Lowest VOUT after a heavy hold with VREF at 0 (V) | at least 1.0 | 1.184 | 1.204 | 1.162 | extracted clamp | met |
| Reference-valid latch with VREF stuck at 0.2 V / at 0.33 V (V) | at most 0.1 / at least 0.98 | 0.00002 / 1.080 | 0.00001 / 1.080 | 0.00005 / 1.074 | extracted clamp | met |
| Clamp current in cold start, VREF down (nA) | at most 10 | 0.68 | 0.21 | 9.14 | extracted clamp | met |
| Clamp trip with VREF at 0 (V) | 1.25 to 1.45 | 1.327 | 1.391 | 1.359 | extracted clamp | met |
| Shunt current at a held 1.30 V (uA) | at least 60 | 1350.8 | 1121.2 | 1503.1 | extracted clamp | met |
| Buffer error, ATEST - VOUT (mV) | within 10 | -0.25 | -0.36 | -0.18 | schematic | met |
| Buffer error with 3-sigma offset, worst (mV) | within 10 |  | -3.24 |  | schematic | met |
| Buffer phase margin (deg) | at least 55 | 77.0 | 83.5 | 64.7 | schematic | met |
| Test drive amplitude at RFIN (V) | at least 0.3 | 0.427 | 0.402 | 0.426 | extracted chain | met |
| Power-on reset release (V of VDD12) | at most 0.95 | 0.733 | 0.814 | 0.683 | schematic | met |
| Chain input capacitance (fF) | at most 310 | 294.6 | 296.0 | 293.7 | extracted chain | met |
| Whole circuit, normal mode, PG rise (V) | 0.92 to 1.08 | 1.072 | no value | 1.053 | extracted chain and clamp | missed at slow_cold, open |
| Whole circuit, test mode, count error (cycles) and output resistance error (%) | 2 cycles, 5% | 0, 0.17 | 0, 2.39 | 1, 0.42 | extracted chain and clamp | met |

A blank cell means that the row is judged at tt only, or, for a row over 30 mismatch samples, that the worst corner is the one shown. At slow_cold PG does not rise within the normal-mode run (`doc/notes/system-pg-delay.md`). At slow_cold on a VOUT ramp of 1.68 mV/us (an input stronger than -18 dBm on 1 nF), power-good rises early: its 30 samples read 0.900 to 1.025 V (mean +-3 sigma), below the specification's 0.92 V, and the case is open in `signoff/pending`.

`system` charges a storage capacitor scaled to 0.5 to 6.5 pF, so that VOUT ramps at about 0.1 V/us, hundreds of times faster than on the board's 1 nF, and loads PG with the board's 2 pF scaled by the same ratio. The detector's rise at that rate is the 0.1 V/us row, and the board's own ramp is covered by the board-rate rows. In test mode (`system_test`) a quiescent run first brings the die up on VOUT alone to 0.92 V, because an operating point of the whole circuit fails at slow_cold (`doc/notes/system-test-start.md`). The tester then clocks TCK at 25 MHz and the drive charges 4 pF on VOUT, so that PG rises 33, 128 and 25 clocks after the count command at tt, slow_cold and fast_hot. The count is the charge time of the capacitance on VOUT, so on the board it grows with the ratio of that capacitance: the 1 nF storage capacitor there, against the 4 pF of the run plus about 4 pF that the detector's held bias draws while VOUT ramps. The output resistance is read from two settled load points, so it does not depend on the capacitor. Both drawn blocks have zero DRC errors. The clamp matches its schematic in signoff's LVS (`doc/notes/clamp-layout.md`). signoff's LVS can't read the kit's isolbox of the chain, so the match of the project's extraction against the schematic stands in for it and catches the planted missing well tie (`doc/notes/chain-layout.md`). `signoff/pending` lists every open row with its reason, and `doc/notes/` explains each design failure met so far.

## Blocks

| Block | Contents | Supply |
|---|---|---|
| `tank_trim` | RFIN pad and ESD diodes, four binary cap_cmim branches (11 fF LSB) switched to VSS by sg13_lv NMOS whose gates are the TRIM pins | none |
| `chain_stage`, `chain` | One diode-connected sg13_lv NMOS (W 8u, L 0.35u) in its own isolated p-well tied to its anode, deep n-well at VOUT, and a 0.25 pF cap_cmim. Sixteen stages, odd nodes coupled to RFIN, drawn in two rows inside a grounded guard ring (`doc/chain_layout.png`) | none |
| `pgood` | Self-biased reference (VREF about 0.36 V), matched PMOS divider with taps PTAP and CTAP, hysteretic comparator biased from gate leakage, whose bias mirrors are held while VOUT ramps, output inverters | VOUT |
| `clamp` | Amplifier comparing CTAP with VREF, held off by a reference-valid latch that only a VOUT power-up clears and that sets within about 50 us of a cold start, driving an sg13_hv shunt through a stack of four diodes, so the shunt current grows with about the fourth power of the driver current. Until the latch sets, a VREF-free diode stack turns the shunt on between 1.33 and 1.39 V while VOUT rises at 16 mV/us; at a standstill it holds VOUT only near 1.50 V at slow_cold, 1.44 V at tt and 1.32 V at fast_hot. Drawn as two facing device rows with the input pair and mirror common-centroid (`doc/clamp_layout.png`) | VOUT |
| `testdrive` | Tester clock gated by DRV, level-shifted, NMOS output stage on VDD33, 0.48 pF into RFIN | VDD33 |
| `testmux` | Four sg13_hv transmission gates (VOUT, VREF, PTAP, GATE) with level shifters and a well switch on max(VOUT, VDD33) | VDD33 |
| `testbuf` | Two-stage Miller follower on sg13_hv, PMOS input pair, drives ATEST into 20 pF | VDD33 |
| `testio` | Power-on reset on VDD12, TCK and TDIO pad buffers and ESD, TDIO driver, PG level shifter, rail pull-downs | VDD12 |
| `rtl/test_controller.sv` | Key and command entry, clock count until power-good, read-out on TDIO | VDD12 |

## Ports

| Port | Type | Function |
|---|---|---|
| RFIN | RF input | Tank node and chain input. The off-chip 47 nH inductor lands here from the antenna |
| VSS | ground | Substrate, antenna return and every block's ground |
| VOUT | output | Storage capacitor (1 nF typical, off chip) and load. Clamped near 1.2 V |
| PG | output | Power-good on VOUT, rises at 1.00 V and falls near 0.89 V |
| TRIM[3:0] | static input | Tank trim word, strapped to VOUT (bit set) or VSS on the board |
| VDD12 | supply | 1.2 V logic supply from the tester, test mode only |
| VDD33 | supply | 3.3 V supply for the test drive, mux and buffer, test mode only |
| TCK | input | Tester clock, up to 25 MHz |
| TDIO | bidirectional | Mode entry from the tester and count read-out |
| ATEST | analog output | Test buffer output into the tester's 20 pF |

In normal operation the test pads are left open, and on-chip pull-downs hold VDD12, VDD33, TCK and TDIO at 0 V.

## Choosing the trim code

Strap TRIM[3:0] to the code that gives the most RFIN swing with your inductor. The benches choose it in the same way, with an AC sweep of all 16 codes at VOUT = 1.0 V (`vetrel/trim.py`). During a cold start every strapped switch is off until VOUT rises, so the tank starts at the top of its frequency range and moves onto 920 MHz as VOUT comes up.

## Test mode

Power VDD12 and VDD33, wait for the power-on reset (released near 0.77 V of VDD12 at tt, then about 1 us), and shift the 16-bit key 0xA5C3 and one 8-bit command into TDIO on rising TCK edges, MSB first. Every command needs its own key in front.

| Bit | Name | Action |
|---|---|---|
| 7 | READ | Shift the 16-bit count out on TDIO on the next 16 falling edges |
| 6 | COUNT | Clear the counter and count TCK cycles until PG rises (saturates at 0xFFFF) |
| 5 | DRV | Drive the chain from TCK through the test drive |
| 4 | BUF | Enable the test buffer |
| 3 | MUX | Enable the test mux |
| 2, 1 | SEL1, SEL0 | Mux select: 00 VOUT, 01 VREF, 10 PTAP, 11 GATE |
| 0 | | Ignored, write 0 |

The controller hunts for the key in a sliding window, so a free-running TCK with TDIO low never enters test mode, and a wrong key leaves it hunting. A read command keeps every enable as it was. The count is the number of TCK rising edges after the count command's last edge up to PG rising at the PG pad, within one cycle, because the controller subtracts the two cycles of its PG synchroniser. During a read, TDIO carries the count MSB first on the next 16 falling edges, and you sample each bit on the following rising edge. The controller releases TDIO on the 17th falling edge and ignores TDIO until then.

For example, 0x78 turns on the drive, buffer and mux on VOUT and starts the count, and 0x80 reads the count. To read the chain's output resistance, load VOUT at two points between 0.5 and 1.1 V and read ATEST at each.

## How the benches work

The RF benches (`sensitivity`, `sens_search`, `overvoltage`, `system`) are Python command benches under `vetrel/benches/`. Each one chooses its trim code, runs a quiescent transient in which VOUT ramps up with no carrier so that the reference starts as it does on the board, lengthened until its supply current has settled, and presets the RF run from it. A run with VOUT held iterates the chain's presets with a Newton step on the measured node drifts until no node drifts by more than 0.1 nA worth of current, or 0.5% of the output where that is larger, and a run whose drift stalls is run again twice as long. RF runs use `method=trap` with a maximum step of T/100, because gear integration changed the rectified current with the step (`doc/notes/chain-gear-integration.md`).

With VOUT held by the bench, the blocks supplied from VOUT alone (`pgood`, `clamp`, `testmux`, `testbuf`, `testio`) see no RF, so a held run simulates at RF only `tank_trim`, `chain` and `testdrive`, and subtracts the draw of the other blocks, which it reads at the end of the quiescent transient of the whole circuit. This gives the same net current as the whole circuit within 0.1 nA at a quarter of the cost (`doc/notes/rf-run-cost.md`). `overvoltage` lets VOUT move, so it simulates tank, chain, test drive, detector and clamp together, and `system` simulates the whole circuit. In normal mode the controller is unpowered, so the normal-mode RF runs tie its outputs to VSS instead of running d_cosim.

`overvoltage` first charges the storage capacitor from 1.6 V behind 2 Mohm, so that the clamp settles at its own level, and then switches -6 dBm on. It reads the largest voltage across any pair of sg13_lv terminals, the VOUT slope over the last 200 cycles, and the peak forward current of the pad's ESD diode to VSS. That diode conducts on every cycle at -6 dBm and injects carriers into the substrate, which ngspice can't show, so the drawn chain sits inside a grounded guard ring.

## Running it

`signoff` is required: it is the project's sign-off tool, installed on the machine image with ngspice, Icarus Verilog, Yosys, Verilator and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which the run prints.

Set up, then build, test and sign off:

```
make setup
make check
```

`make check` builds the controller for d_cosim, draws and extracts the chain and the clamp, runs the Python tests, and runs `signoff run` whole on `signoff/chain.toml`, `signoff/clamp.toml` and `signoff/vetrel.toml`. CI runs the same through `bash .ci/run`.

`make layout` draws the rectifier chain and the clamp into `build/layout/` and extracts them into `build/pex/`, which every bench that uses `chain` or `clamp` simulates. The chain's extraction is the project's own (`layout/extract.py`), because Magic has no isolbox, and the clamp's is signoff's. `make layout-png` redraws `doc/chain_layout.png` and `doc/clamp_layout.png`. Each drawn block has its own configuration for DRC, LVS, the extraction and one row on the block alone: `signoff/chain.toml` (input capacitance, `doc/notes/chain-layout.md`) and `signoff/clamp.toml` (shunt current at a held VOUT, `doc/notes/clamp-layout.md`).

While designing, run one bench at one corner, for example `signoff sim signoff/vetrel.toml powergood --corner tt`. Four recorded runs are too long for CI and write their results to `doc/records/`:

| Target | Run | Record |
|---|---|---|
| `make sweep-vout` | Cold-start sweep of the net current against VOUT at tt | `vout_sweep.txt` |
| `make chain-6dbm` | The current of tank, chain and test drive into a held VOUT from 1.1 to 1.6 V at -6 dBm, at each corner, which `cold_start` takes as its source | `chain_6dbm.txt` |
| `make crossings` | The block benches at six corner crossings (slow and cold at high supply, fast and hot at low supply, slow and hot, fast and cold, and passives at the opposite extreme from the MOS), from `doc/records/crossings.toml` | `crossings.txt` |
| `make vout-mismatch` | 30 fixed-seed mismatch samples at each corner of VOUT held by the clamp while it sinks the chain's -6 dBm current (60 uA), from `doc/records/mismatch.toml` | `vout_mismatch.txt` |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and the top level `vetrel.sp` |
| `layout/` | The klayout.db drawing scripts of the chain and the clamp, the chain's extraction and the pictures |
| `benches/` | Plain ngspice decks for single blocks |
| `vetrel/` | Python: settled RF runs, trim choice, sensitivity search, whole-circuit benches |
| `rtl/` | The test controller in SystemVerilog |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, planted faults, test inputs |
| `doc/` | Design review, design notes and recorded runs |
