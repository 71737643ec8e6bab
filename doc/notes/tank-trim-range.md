# Trim range ran out at slow_cold

## Symptom

With a fixed tank capacitor of 108 fF and a 9 fF LSB, the trim sweep in `sensitivity` chose code 0 at slow_cold, where code 0 also gave the largest RFIN swing of all codes, so the tank wanted less capacitance than the bank could remove. The same sweep chose code 5 at tt and code 10 at fast_hot (`signoff sim signoff/vetrel.toml sensitivity` at each corner).

## Cause

The trim bank had been centred on the tank and chain alone. The whole circuit adds the idle test drive, and the cap_cmim corner moves every MIM capacitor by 10% in the same direction as the slow and fast MOS corners, so the spread between the corners was wider than the bank.

## Fix

The fixed capacitor went down to 74 fF and the LSB up to 11 fF (range 165 fF), with the switches scaled to keep each branch's Q above 40. The tt sweep of `sens_search` then chose code 7 with the test circuitry and code 9 without it.

## Drawn chain

The extracted chain brings 66 fF more to RFIN than its schematic (`doc/notes/chain-layout.md`), and with the 74 fF fixed capacitor the sweep chose code 0 at tt and slow_cold again. The fixed capacitor is gone. On the extracted chain, `signoff sim signoff/vetrel.toml sensitivity` then chose code 7 at tt, 6 at slow_cold and 10 at fast_hot, and read 482.9, 72.5 and 1474 nA net at VOUT = 1.0 V.
