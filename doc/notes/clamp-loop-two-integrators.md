# Clamp loop with two integrators

## Symptom

The first clamp used a PMOS pair with an adaptive tail (a replica of the shunt current added to the bias). Driven by a 1 uA current source on 1 nF, the transient shunt current snapped from nanoamps to about 1 mA near 1.27 V, and ngspice stopped with 'timestep too small' at slow_cold while VOUT relaxed around 1.27 V.

## Cause

The chain is a current source, so VOUT integrates the net current. The amplifier output, a mirror-loaded pair at picoamps, also integrates. Two integrators leave no phase margin. The adaptive tail added positive feedback once the pair was steered, so the amplifier latched.

## Fix

- The adaptive tail is gone. An lv NMOS pair with a PMOS mirror lets the drive node swing to VOUT, and a PMOS driver turns the drive voltage into gate-diode current that grows exponentially.
- A thick-oxide capacitor of about 0.5 pF holds drive against VSS. It adds a zero at gm/C, and above it a VOUT step appears in full across the driver gate, which is the fast path for a -6 dBm arrival.
- The loop bench breaks CTAP with a series AC source at the amplifier gate and finds its operating point by a 300 ms transient (`optran`), because gmin stepping lands in a false state at slow_cold.

## Run that shows it

`signoff sim signoff/vetrel.toml clamp_loop --corner CORNER` prints pm_deg for 1 uA and 300 uA of shunt current.

| Corner | pm_deg at 1 uA | pm_deg at 300 uA |
|---|---|---|
| tt | 84.1 | 87.3 |
| slow_cold | 86.5 | 87.2 |
| fast_hot | 54.1 | 85.9 |

The bench breaks the loop at the amplifier's CTAP input, so it measures the amplifier's path around a plant that already contains the fast path (VOUT across the driver, the gate stack and the shunt). That inner path is a single pole at VOUT with the driver and stack nodes well above it, and the `clamp_step` runs show it settling without ringing. It is not broken out as a loop gain of its own, because its input and output are both VOUT inside the cell.

The `optran` that finds the operating point uses 10 us steps. With steps of 20 to 100 us it stopped on 'timestep too small' at one corner or another as the cell changed, so a change to the clamp should be followed by this bench at every corner.
