# Cost of the RF runs

## Symptom

The first clean-clone CI run used 344 CPU minutes, most of it in RF transients of the whole circuit: about 222 minutes in `overvoltage`, 154 in `sens_search`, 50 in `system` and 42 in `sensitivity`. A machine with two cores would need about three hours, past CI's 120 minutes.

## Cause

The nanoamp blocks and the powered-down test blocks sit still at RF but are solved at every step of T/100. Forty cycles of the held deck at tt on one core (from `signoff sim signoff/vetrel.toml sensitivity --corner tt`, cut to 40 cycles) took:

| Blocks simulated | CPU s | Current into VOUT (nA) |
|---|---|---|
| Whole circuit in normal mode | 15.0 | 397.9 |
| Tank, chain, test drive, I/O, mux and buffer | 11.0 | 399.6 |
| Tank, chain, test drive and I/O | 5.7 | 399.6 |
| Tank, chain and test drive | 3.5 | 399.6 |
| Tank, chain, detector and clamp | 5.1 | 164.6 |
| Tank and chain | 1.7 | 166.3 |

The 1.7 nA between the first row and the test-drive rows is the idle draw of detector and clamp (1.69 nA in `idle`). Without the test drive's 0.48 pF on RFIN the tank sits off the chosen trim code, which the last two rows show.

## Fix

With VOUT held by the bench, a block supplied from VOUT alone sees no RF, so its draw adds as a DC current. The held runs (`sensitivity`, `sens_search`, `system`'s estimate and `vout_sweep`) now simulate at RF only the blocks with an RF node: `tank_trim`, `chain` and, with the test circuitry, `testdrive` with its rails and inputs at VSS as `testio` holds them in normal mode. The draw of the blocks on VOUT alone (`pgood`, `clamp`, `testmux`, `testbuf`, `testio`) is read at the end of the quiescent transient of the whole circuit at the same VOUT, through a 0 V source in their supply, and subtracted. `overvoltage` simulates tank, chain, test drive, detector and clamp, because there VOUT moves. The test mux, buffer and I/O see only VOUT and unpowered rails, so none of their terminal pairs can exceed VOUT, and the stress figure takes the peak of VOUT into account.

## Check

`signoff sim signoff/vetrel.toml sensitivity --corner tt` gave 607.37 nA net with the whole circuit at RF (183 CPU s) and 607.40 nA with the split (45 CPU s), both after two settling runs.
