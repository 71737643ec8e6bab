Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and the plan. Each row below is a failing case that they showed, with its fix and the run that now covers it. A run marked "not built" does not exist yet and its item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Chain bulks at VSS: at slow_cold the top stages sit up to 1.0 V above their body, and the chain delivers 0.04 to 6 nA against 13 to 20 nA.
     - Blocks sensitivity
     - Every stage in its own isolated p-well (isolbox), well on the stage's anode, deep n-well at VOUT.
     - ``stage`` prints R1 at ground and lifted to 1.0 V (``r1_ratio``) at every corner; ``sensitivity`` at every corner.
   * - N = R R1 / (L w)^2 gives 120 stages or more and 1.5 pF at RFIN.
     - Blocks sensitivity
     - N = min(N_opt, C_max / C1), checked against the net current of the settled chain at each corner.
     - ``stage`` prints ``n_opt`` and ``n_cap``; ``tank`` prints the RFIN capacitance by code; choice in ``doc/notes/chain-stage-count.md``.
   * - A nanowatt clamp slews its gate at 1 V/ms while -6 dBm lifts VOUT at 20 mV/us.
     - Breaks overvoltage
     - Clamp drive that grows with overdrive, and a VREF-free stack that turns the shunt on above about 1.40 V.
     - ``overvoltage`` at every corner, with ``overvoltage_settling``. Runs, and shows the clamp still too slow at tt: VOUT rises at 34 mV/us after 2,000 cycles. Listed in ``signoff/pending``.
   * - At 0 C the RFIN swing reaches 0.85 V and, with bulks at VSS, the top lv node reaches 1.6 V.
     - Blocks overvoltage_stress
     - Local wells, so each device sees only its own stage's step and swing.
     - ``overvoltage`` prints the RFIN peaks and the worst sg13_lv pair at every corner.
   * - A VREF 3.5% high moves the clamp's 200 uA point above 1.32 V.
     - Blocks overvoltage_vout
     - Regulation at 1.20 V nominal, full current by 1.27 V.
     - ``overvoltage`` at every corner; ``make vout-mismatch`` records the clamped VOUT on the extracted clamp over 30 samples, 1.300 V at slow_cold (mean +3 sigma).
   * - A VDD12 inverter through 30 fF leaves 67 mV at RFIN, so power-good never rises in test mode.
     - Blocks system_test
     - sg13_hv inverter on VDD33 into about 0.2 pF; counter saturates at 0xFFFF.
     - ``drive`` at every corner on the real tank and chain. ``system_test`` runs but prints no figure yet. The logic case that holds PG low past 65,535 clocks is not built.
   * - A power-on reset at 1.0 V moves above the 1.08 V tester supply at slow_cold.
     - Breaks test mode
     - Release near 0.75 V, then 1 us of delay.
     - ``por`` at every corner (runs); ``system_test`` at slow_cold stops before the count.
   * - The square law holds only below 5 UT; at -18 dBm the stage sees about 14 UT. A coupling capacitor slip of 0.025 pF would not fail.
     - Blocks model_agreement and the faults check
     - Model carries the large-signal law; the planted slip is 0.25f for 0.25p.
     - Not built (model and its fault).
   * - Power-good budget summed to exactly 80 mV, so the 30-sample estimate fails about half the time.
     - Costs margin
     - Budget 67 mV; buffer budget 8 mV.
     - Mismatch rows of ``powergood`` and ``buffer`` at three corners.
   * - Two serial bisections and an 11-point sweep take 60 to 140 CPU minutes.
     - Blocks CI
     - ``sens_search`` runs a fixed grid in parallel; the VOUT sweep is a recorded make target.
     - The timed ``signoff run`` in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - ``overvoltage`` from VOUT = 1.0 V ends before VOUT reaches the clamp, so it passes with no clamp, and the VREF-free path is never used.
     - Hides overvoltage
     - Preset VOUT to the 1.20 V regulation point, where the clamp sits in its own quiescent state, and read the VOUT slope over the last 200 cycles. A preset of 1.30 V starts the slow clamp amplifier fully on, which no arrival does. A second run starts at 1.40 V with VREF held at 0.
     - ``overvoltage`` figures ``vout_slope_mv_us`` (row ``overvoltage_settling``, missed at tt and listed) and ``cold_lv_stress_v`` (row ``overvoltage_unreferenced_stress``).
   * - RF runs of 2,000 cycles end before the chain settles, so sensitivity and model agreement report their presets.
     - Hides sensitivity misses
     - Chain presets are corrected by a Newton step on the measured node drifts until no node drifts by more than 0.1 nA worth of current, or 0.5% of the output where that is larger. The runs resolve drift to 0.05 to 0.18 nA, so the 0.05 nA of the review could not be met by every run. The model's held-VOUT search comes with the model.
     - Every settled run in ``sensitivity`` and ``sens_search`` fails when the drift stays above that.
   * - The clamp can hold VOUT down during cold start before VREF is up.
     - Can stall cold start
     - The clamp amplifier is held off until VREF is valid.
     - ``clamp_cold`` (row ``clamp_cold_start``) and ``startup`` at every corner.
   * - A p-well tied to the source forward-biases into the drain while the stage blocks.
     - Drains VOUT at high power
     - Each p-well sits on its device's gate and drain (the anode).
     - ``overvoltage`` figure ``vout_min_v``, row ``overvoltage_sag`` (at least 1.0 V).

Review of the first cut
-----------------------

One reader went through the built cells, benches and pending list, with block runs of the detector and clamp on 1 nF at slow_cold and the quiescent states of the first clean-clone CI run. Rows 11 to 18 are that reader's. The rows after them were found while those were fixed, by the corner-crossing runs of ``make crossings`` and by drawing the chain.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11. The clamp amplifier's 0.3 nA tail slews its 0.5 pF drive node at under 1 mV/us, while -6 dBm lifts 1 nF by 34 mV/us, so VOUT passes 1.32 V before the shunt turns on.
     - Breaks overvoltage on the board
     - The shunt gate sits on a stack of four diodes fed by the driver, so the shunt current grows with about the fourth power of the driver current and a VOUT step reaches the driver in full through the drive capacitor (``doc/notes/clamp-step-response.md``).
     - ``clamp_step`` rows ``clamp_step_peak``, ``clamp_step_catch`` and ``clamp_step_settling`` (60 uA step on 1 nF) and ``overvoltage`` rows at every corner.
   * - 12. At slow_cold the reference watch stayed engaged with VREF settled, holding drive at VOUT; a 34 uA step took VOUT to 1.81 V. A VOUT step also re-armed the watch.
     - Breaks overvoltage at slow_cold
     - A reference-valid latch that only a VOUT power-up clears (``doc/notes/clamp-reference-latch.md``).
     - ``clamp_step`` at slow_cold, which fails when the latch has not set; ``overvoltage`` at slow_cold from a charged state. The latch trips at VREF 0.17 to 0.18 V at slow_cold, below the 0.2 V that ``clamp_cold`` holds, which stays listed as ``clamp_latch_threshold``.
   * - 13. After a burst the VREF-free path held the shunt on (free_gate pulled back only by a keeper) and VOUT fell to 0.59 V at slow_cold.
     - Browns VOUT out at every reader pause
     - A long hv PMOS load on free_gate and a falling-edge discharge of vfree (``doc/notes/clamp-vref-free-release.md``).
     - ``clamp_burst`` and ``clamp_burst_free`` rows ``clamp_burst_release`` and ``clamp_burst_free_release`` (VOUT at least 1.0 V after the burst) at every corner.
   * - 14. No deck set gmin, and keepers at 0 C pass about the default 1e-12 S.
     - Figures set by the solver
     - gmin = 1e-15 in the common options. The MOS models come through OSDI and do not take gmin, so only the kit's diodes saw it (``doc/notes/solver-gmin.md``).
     - ``startup``, ``clamp_cold`` and ``clamp_free`` at slow_cold print the same figures at 1e-12 and 1e-15. ``drive`` on its real load no longer stops at slow_cold.
   * - 15. ``overvoltage`` started from VOUT held at 1.20 V by an ideal source, which wound the fast_hot clamp up to 333 uA.
     - Hides overvoltage at fast_hot
     - The charged state is brought up from 1.6 V behind 2 Mohm, and the run starts from the level where the clamp holds VOUT, once VOUT drifts by less than 1 mV/ms.
     - ``overvoltage`` at every corner.
   * - 16. The power-good comparator (0.4 nA) switched 0.3 to 1 ms late, so at the board's -18 dBm ramp PG rose up to 55 mV late.
     - Breaks PG on the board
     - A 1 pF capacitor turns dVOUT/dt into bias for the comparator, so the late part stays near a fixed amount (``doc/notes/pgood-board-rate.md``).
     - ``board_ramp`` rows ``powergood_board_rise`` and ``powergood_board_rise_mismatch`` at every corner. ``system_normal`` stays open at slow_cold (``signoff/pending``).
   * - 17. At -6 dBm the pad's ESD diode to VSS forward-biases on every cycle and injects substrate current that ngspice can't show.
     - Risk to nanoamp nodes in silicon
     - The drawn chain sits inside a grounded guard ring, and the drawn clamp inside another, with a ring of its own around the shunt.
     - ``overvoltage`` prints ``esd_peak_ma`` beside the RFIN peaks at every corner.
   * - 18. At slow_cold, VOUT ramped to 0.90 V and held gave PG high after 1.7 ms, because PGB lagged VOUT and the hysteresis switch shorted part of the top unit.
     - Early power-good
     - PGB is an inverter output that follows VOUT with real current (``doc/notes/pgood-early-at-hold.md``).
     - ``board_hold`` row ``powergood_board_hold`` at every corner.
   * - The power-on reset released at 0.959 V of VDD12 with slow MOS at 0 C and bcs resistors.
     - Misses ``por_release`` at a crossing
     - Divider ratio from 0.55 to 0.57.
     - ``por`` in ``make crossings`` (``doc/records/crossings.txt``).
   * - With fast MOS at 70 C and wcs passives, the test drive's bench stopped on 'timestep too small' as the top stage's p-well forward-biased into VOUT.
     - Bench stops at a crossing
     - The drive bench integrates with trap (``doc/notes/drive-real-load.md``).
     - ``drive`` in ``make crossings``.
   * - The drawn chain brings 66 fF more to RFIN than its schematic, so the trim search sat at code 0.
     - Costs sensitivity
     - The tank's 74 fF fixed capacitor is gone (``doc/notes/tank-trim-range.md``).
     - ``chain_input_capacitance`` in ``signoff/chain.toml``; the trim code printed by every RF bench.
   * - ``make check`` piped ``signoff run`` into tee, so a SIGNOFF FAIL would have left CI green.
     - Hides failures in CI
     - The Makefile runs its recipes in bash with pipefail.
     - CI's own exit status.
   * - The whole-circuit RF runs cost 344 CPU minutes, which a 2-core machine can't finish within CI's limit.
     - Blocks CI on a smaller machine
     - Held runs simulate only the blocks with an RF node and subtract the DC draw of the rest (``doc/notes/rf-run-cost.md``).
     - The README states the CPU minutes of the CI run.
   * - The first extraction of the drawn clamp tripped the VREF-free path at 1.028 V and drew 64.5 nA in cold start at tt, because a few femtofarads of wire moved nodes that femtoamps hold.
     - Misses ``clamp_vref_free`` and ``clamp_cold_start`` on silicon
     - Devices placed by function, channel tracks ordered by how each node moves on a VOUT ramp, a grounded shield beside ``sense``, and four device sizes chosen on the extraction (``doc/notes/clamp-layout.md``, ``doc/notes/clamp-extracted-rows.md``).
     - Every clamp bench simulates the extraction; ``signoff/clamp.toml`` checks DRC, LVS and the held shunt current.
   * - The whole-circuit run loaded PG with the board's 2 pF while its storage capacitor was scaled to a few picofarads, so charging PG pulled VOUT from 1.058 to 0.90 V.
     - False power-good figure in ``system``
     - ``system`` scales the PG load by the same ratio as the storage capacitor and fails if the line is missing (``doc/notes/system-pg-delay.md``).
     - ``system_normal``, with tests in ``tests/test_benches.py``.
   * - After a heavy hold with VREF at 0, the VREF-free path kept the shunt on while VOUT fell to 0.64 to 0.81 V.
     - Brown-out when the reader pauses before the reference starts
     - A shorter load on the inject gate, a narrower inject and wider VREF-free diodes, with the latch's threshold raised above a stuck 0.2 V reference by a wider detector sink (``doc/notes/clamp-unreferenced-sag.md``, ``doc/notes/clamp-reference-latch.md``).
     - ``clamp_sag`` row ``clamp_unreferenced_sag`` and ``clamp_latch`` rows ``clamp_latch_stuck`` and ``clamp_latch_valid`` at every corner.
   * - The quiescent run that presets every RF run ended at 10 ms, in the middle of the clamp latch's set at slow_cold, so the held runs subtracted 74 nA of crowbar current from the chain's.
     - False sensitivity figure at slow_cold
     - The quiescent run is lengthened until its supply current has settled (``doc/notes/quiescent-latch-set.md``).
     - Every RF bench prints the quiescent supply and how far it moved.
   * - ``clamp_hold`` read the shunt current at 20 ms, while the amplifier's picoamp tail was still slewing the drive node at slow_cold.
     - False miss of the clamp's block row
     - The deck reads at 60 ms and fails unless the current has settled (``doc/notes/clamp-layout.md``).
     - ``clamp_shunt_current`` in ``signoff/clamp.toml``.
   * - The VREF-free path tripped at 1.550 V with fast MOS at 0 C and at 1.233 V with slow MOS at 70 C, because a few femtofarads on vfree move the trip by tenths of a volt.
     - Misses ``clamp_vref_free`` at a crossing
     - Longer leaker, shorter load on the inject gate and a narrower pull (``doc/notes/clamp-free-trip-cold.md``).
     - ``clamp_free`` in ``make crossings`` and at every corner.
   * - With slow MOS at 70 C, power-good fell at 1.13 V as the clamp let go of a burst, and its second stage then drew 160 nA until VOUT was 0.97 V.
     - Brown-out after every burst at a crossing
     - The trip keeper is 4 um long instead of 2 um, so the pull-up on held bias still wins (``doc/notes/pgood-fall-after-burst.md``).
     - ``clamp_burst`` in ``make crossings`` and at every corner.
   * - With VOUT held at 1.0 V from the operating point, RFIN rested at VOUT at 70 C, and the first drive edge forward-biased the top stage's p-well past what the kit's isolbox model can follow.
     - Bench stops at a crossing
     - The drive bench raises VOUT from 0 V before the drive starts, as on the tester (``doc/notes/drive-first-edge.md``).
     - ``drive`` in ``make crossings``, with ``doc/records/isolbox_forward.sp`` for the model's limit.
   * - After a -6 dBm cold start at slow_cold, VOUT stayed near 1.50 V for 16 ms until the latch set.
     - Over-stress of sg13_lv devices
     - Small lv sink in the detector (``doc/notes/clamp-cold-start-plateau.md``).
     - ``cold_start`` at every corner.
   * - The whole-circuit operating point fails at slow_cold, so the test-mode run started from VOUT at 3 mV instead of 0.87 V and stopped on the first drive edge.
     - No test-mode figure at slow_cold
     - ``system_test`` starts every node from a quiescent run of the whole die, and reads the count at edge 175 (``doc/notes/system-test-start.md``).
     - ``system_test`` rows ``system_test_count`` and ``system_test_rout`` at every corner.
