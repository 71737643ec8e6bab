# Power-good nodes held by small currents

Every node of the detector that is not driven by a biased stage is held by a device with a defined bias, not by an off-state leak. The table gives each holding current at slow_cold, from an operating point of the device alone at the bias it sees with VOUT at 0.95 V (hv NMOS at 0.5 V drain, lv PMOS at 0.5 V across), beside the same device switched off.

| Node | Holding device | Bias | Current at slow_cold | Same device off |
|---|---|---|---|---|
| trip | `xtrip_keep`, hv NMOS 0.5/2 um | gate on CTAP (0.26 V) | 210 fA | 0.08 fA |
| kick | `xkick_load`, lv PMOS 1/2 um | gate on div10, one divider unit | 0.81 pA | 76 fA |
| low | `xlow_load`, lv PMOS 1/2 um | gate on div10, one divider unit | 0.81 pA | 76 fA |

A gmin of 1e-15 S passes 0.5 fA at 0.5 V, so the smallest holding current is more than 400 times the solver's conductance and at least 10 times the off-state leak of its own device, which stands for the junction and channel leakage on the node. PGB and PG are inverter outputs, ramp and leak are diodes, gbias is the drain of the bias mirror, and cout and cdiode are driven by the input pair whenever trip can rise, so none of them rests on a keeper.

## Run that shows it

`startup`, `board_ramp`, `board_hold` and `powergood` at slow_cold give the same figures with gmin at 1e-12 and at 1e-15 (the run decks of `signoff sim signoff/vetrel.toml BENCH --corner slow_cold`, rerun in ngspice with only the gmin option changed): rise_v 1.0278, 1.0299 and 1.0113 V, early_v 0.34 mV, pg_max_mv 0.43 and hyst_mv 107.5.

These gmin figures are of the cell before the third rework of `pgood-fast-ramp.md`. The check was not rerun with the reworked cell, whose new nodes are all driven.
