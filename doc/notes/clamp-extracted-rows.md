# Clamp rows on the extraction

## What failed

The first extraction of the drawn clamp missed three rows that the schematic met, each at one corner: `clamp_step_peak` at slow_cold (1.3247 V against 1.32 V), `clamp_vref_free` at slow_cold (trip at 1.4538 V against 1.25 to 1.45 V) and `clamp_cold_start` at fast_hot (11.98 nA against 10 nA).

## Causes

The wiring of GATE and the stack nodes slows the 60 uA catch at slow_cold by about 0.15 us, which is worth about 10 mV of peak (see `clamp-layout.md`).

The VREF-free trip at slow_cold is set by how fast vfree follows a rising VOUT through the three hv PMOS diodes, not by the static balance of free_pull against free_load. The gate of free_pull loads vfree, so a wider pull trips later at slow_cold, not earlier. With free_pull widened to 6 um the slow_cold trip moved from 1.454 V to 1.574 V, and with it narrowed to 2 um the trip fell to 1.316 V.

The cold-start current at fast_hot peaks at VOUT of about 0.26 V, 2.5 ms into the ramp, not at the end. At that level free_load (0.15/40, gate at VSS) passes only tens of femtoamps, so free_gate sits about 0.12 V below VOUT. The inject PMOS then lifts GATE to 0.19 V, and the shunt passes about 10 nA at 70 C.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| stack1 to stack4 | W 1u | W 1.5u | The shunt gate rises faster for a given driver current, which brings the slow_cold peak from 1.3247 V to 1.3149 V |
| driver | W 2u | W 3u | The wider stack lowered the held shunt current of `clamp_hold` at slow_cold to 52.1 uA (at least 60), and the wider driver brings it back to 80.9 uA (both read at 20 ms by the first `clamp_hold` deck, while drive was still slewing) |
| free_pull | W 4u | W 2u | Less gate capacitance on vfree, so the trip at slow_cold no longer lags |
| free_inject | L 1u | L 1.5u | Less leakage at a small gate drive during a slow VOUT ramp |

Each size was first tried on a copy of the extracted deck of one corner with the device edited, and then drawn, extracted and run with `signoff`.

## Results

The figures come from `signoff sim signoff/vetrel.toml clamp_loop clamp_cold clamp_free clamp_step clamp_step34 clamp_burst clamp_burst_free --corner tt,slow_cold,fast_hot -j 2` and `signoff sim signoff/vetrel.toml idle --corner tt`, on the extraction that `make layout` wrote from the floorplan of that time. `signoff run signoff/clamp.toml` passed on it (DRC clean, LVS match, `clamp_hold` 80.9 uA at slow_cold). The floorplan that followed moves the driver beside free_inject to shorten GATE, and on it the first `clamp_hold` deck read 47.3 uA at slow_cold. That deck read the current at 20 ms while the amplifier was still slewing, and the settled current is 841.1 uA (`doc/notes/clamp-layout.md`).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `clamp_stability`, worst of light and full shunt (deg) | at least 45 | 84.7 | 87.4 | 53.8 |
| `clamp_cold_start`, worst of VREF 0 and 0.2 V (nA) | at most 10 | 4.31 | 0.222 | 8.92 |
| `clamp_vref_free` (V) | 1.25 to 1.45 | 1.332 | 1.304 | 1.311 |
| `clamp_step_peak` (V) | at most 1.32 | 1.2775 | 1.3142 | 1.2627 |
| `clamp_step_catch` (us) | at most 2 | 1.61 | 1.71 | 1.97 |
| `clamp_step34_peak` (V) | at most 1.32 | 1.2648 | 1.2967 | 1.2477 |
| `clamp_step34_catch` (us) | at most 1.5 | 2.40 | 2.48 | 2.79 |
| `clamp_burst_release` (V) | at least 1.0 | 1.134 | 1.175 | 1.082 |
| `clamp_burst_free_release` (V) | at least 1.0 | 1.264 | 1.215 | 1.207 |
| `idle_current`, detector and clamp (nA) | at most 20 | 1.98 | | |

Both settling rows read a slope between -0.0006 and 0 mV/us. `clamp_step34_catch` stays open. Note that `clamp_step_catch` at fast_hot moved from 1.86 us to 1.97 us with the wider stack, so it has little margin left.

The VREF-free trip now spans only 1.304 to 1.332 V over the three corners, against 1.286 to 1.454 V before.

## Shunt width

With the reworked power-good detector beside it, the clean-clone CI run of commit eb4c9bd read `clamp_step_catch` at 2.01 us at fast_hot against at most 2 us, on the extraction with the 15 um shunt. At fast_hot the stack gives the least gain, so the catch is paced by how far into strong inversion the shunt must go. A 20 um shunt in four fingers of 5 um stays nearer subthreshold at 60 uA and catches sooner, as the 45 um shunt of `clamp-step-34ua.md` did.

| Row, 15 um (CI of eb4c9bd) / 20 um | tt | slow_cold | fast_hot |
|---|---|---|---|
| `clamp_step_catch` (us), at most 2 | 1.64 / 1.45 | 1.70 / 1.74 | 2.01 / 1.88 |
| `clamp_step_peak` (V), at most 1.32 | | 1.3121 / 1.3149 | |
| `clamp_stability`, worst (deg), at least 45 | | | 53.8 / 54.0 |
| `clamp_cold_start` (nA), at most 10 | | | 8.92 / 8.94 |
| `clamp_step34_catch` (us), at most 1.5 | 2.44 / 2.19 | | 2.84 / 2.69 |

The 20 um figures come from `signoff sim signoff/vetrel.toml clamp_loop clamp_cold clamp_step clamp_step34 clamp_free clamp_burst clamp_burst_free --corner tt,slow_cold,fast_hot -j 2` on the redrawn extraction. Every other clamp row stays met, and `signoff run signoff/clamp.toml` stays DRC-clean and LVS-matched. Blank cells were not compared.
