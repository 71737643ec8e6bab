# Reference watch that disabled the clamp

## Symptom

At slow_cold, the first cut's quiescent state had VREF at 0.365 V, but the watch node `vref_low` sat at 0.90 V and `vref_ok` at 0.0001 V. The hold PMOS kept drive at VOUT, so the amplifier could not act, and a 34 uA step took VOUT to 1.81 V before the VREF-free path caught it. A VOUT step also coupled through the watch capacitor onto `vref_low` and turned the watch back on.

## Cause

The watch compared an hv NMOS on VREF (W/L 0.05) with the off-state leakage of an lv PMOS. At ss and 0 C the hv device at 0.365 V passed less than the lv leakage, so the watch never let go, and it had no memory.

## Fix

"Reference valid" is now a latch. A copy of the reference current, from an hv NMOS on VREF, is mirrored onto `sense` against the off-state leakage of a matched hv NMOS with 900 times its W/L (3500 times since the sink was widened, see below). Because both devices are hv, their thresholds largely cancel and `sense` rises once VREF passes a fixed multiple of n UT, 0.17 to 0.18 V at slow_cold, 0.21 V at tt and 0.25 V at fast_hot, for VOUT from 0.8 to 1.3 V (DC sweep of the detector alone). `sense` sets the latch, and only a VOUT power-up clears it. The latch powers up invalid because the pull-down on `ok` is a leaky lv NMOS and its pull-up a weak hv PMOS.

Two failures were met while building it:

- The first latch used equal inverters and powered up valid at tt with VREF at 0 V, so `clamp_free` read a trip of 0.753 V. The asymmetric devices fixed it.
- A PMOS that switched the detector off once the latch had set removed the set drive while the latch was still flipping, and the `idle` run at tt stopped with 'timestep too small' at 1.28 ms. The detector now stays on. It draws a few picoamps at tt.
- At slow_cold `sense` rises at about 40 mV/ms, so the latch crawls through its threshold. With an 8 um pull-up on okb the crawl drew about 110 nA of crowbar current, VOUT in the `powergood` bench sagged 11 mV through its 100 kohm source, and the run stopped with 'timestep too small' at 13.3 ms (and in 2 of 30 mismatch samples). The pull-up is now 40 um long, and `powergood` at slow_cold runs with all 30 samples.

At slow_cold the hv copy of the reference passes only picoamps, so with the first 22 um sink the latch set about 8 ms after VREF had settled. Until then drive is held at VOUT and the VREF-free path alone limits VOUT, then near 1.33 V. The `clamp_step` and `clamp_burst` benches fail if the latch has not set before their step (now at 45 ms, see below).

## Runs that show it

`signoff sim signoff/vetrel.toml clamp_cold --corner CORNER` (VREF held at 0 V and then 0.2 V while VOUT ramps to 1.08 V) and `clamp_step` (latch state read before the step) at every corner. The figures are in `clamp-cold-start-hold.md` and `clamp-step-response.md`.

## Threshold above a stuck reference

At slow_cold the threshold (0.17 to 0.18 V) lay below the 0.2 V at which `clamp_cold` holds VREF, and at tt (0.21 to 0.23 V) it lay so close that sense crept up during that bench's ramp and the set NMOS drew up to 23 nA against keepb_p (`clamp-unreferenced-sag.md`).

The sink was then made 88 um wide (16 fingers of 5.5 um), four times the old width, which raises the threshold by nUT ln 4, about 45 mV. A DC sweep of VREF on the extracted clamp alone, with sense crossing 0.3 V, gives the thresholds below. At slow_cold the sink leaks only tens of femtoamps, so other leakage into sense, which grows with VOUT, lowers the threshold at 1.3 V.

| Corner | Threshold at VOUT 0.8 / 1.08 / 1.3 V | Lowest settled VREF (`clamp_step`) |
|---|---|---|
| tt | 0.270 / 0.269 / 0.269 V | 0.361 V |
| slow_cold | 0.253 / 0.243 / 0.212 V | 0.366 V |
| fast_hot | 0.312 / 0.312 / 0.312 V | 0.353 V |

The price was the set time at slow_cold. The detector current is unchanged, but the wider sink adds junction capacitance to sense and takes a larger share of it, so with VREF held at 0.366 V the latch set after 19.8 ms instead of 5.6 ms (a deck of the extracted clamp alone at slow_cold, VOUT ramped to 1.08 V in 2 ms and VREF held from the start), and after 58.9 ms with VREF at 0.33 V (`clamp_latch`). Drive then needed about 15 ms to slew to regulation on the amplifier's picoamp tail, so `clamp_step`, `clamp_step34` and `clamp_burst` apply their step at 45 ms instead of 25 ms. Until the latch sets, the VREF-free path alone limits VOUT, and after a -6 dBm cold start at slow_cold it held VOUT near 1.50 V for most of those 20 ms.

`benches/clamp_latch.sp` holds VREF at 0.2 V for 100 ms while VOUT comes up to 1.08 V and reads the highest ok (row `clamp_latch_stuck`, at most 0.1 V), and then holds VREF at 0.33 V and reads ok at 100 ms (row `clamp_latch_valid`, at least 0.98 V).

## Keepers and gmin

Two clamp nodes rest on off-state devices. Every other node has an on device or a diode to a rail.

| Node | Device | Current at slow_cold | gmin times the voltage |
|---|---|---|---|
| sense, while VREF is low | xdet_sink, hv, W 22u, L 0.5u, VGS = 0 | 6.1 fA at 0.6 V | 0.6 fA |
| vfree, below the trip | xfree_leak, lv, W 0.3u, L 4u, VGS = 0 | 1.37 pA at 0.2 V | 0.2 fA |

The currents come from an operating point of the single devices at ss and 0 C. They were taken with the 22 um hv sink. With gmin changed from 1e-15 to 1e-12 in copies of the slow_cold decks, `clamp_cold` (0.204 nA), `clamp_free` (1.3318 V), `clamp_burst_free` (held at 1.3282 V, 1.1854 V at the end) and `clamp_step` (regulation 1.2229 V, peak 1.3145 V, t90 1.77 us) printed the same figures to the digits shown.

## Present detector

The hv sink was replaced by an lv NMOS of 0.45/3 um, and the input is an hv NMOS of 4.5/2 um, so that the latch sets within about 50 us of the start of a -6 dBm cold start at slow_cold. An hv PMOS gated by `ok` turns the detector off once the latch has set. The thresholds now lie between 0.254 V (ss, 70 C) and 0.299 V (ff, 0 C), and `sense` rests on the lv sink's picoamps instead of femtoamps. Sizes, thresholds and runs are in `clamp-cold-start-plateau.md`.
