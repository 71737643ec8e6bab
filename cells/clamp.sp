* shunt clamp
.subckt clamp VOUT VREF CTAP GATE VSS

* reference detector
* A copy of the reference current, from an hv NMOS on VREF, is compared on sense with the
* off-state leakage of an lv NMOS. The lv sink leaks enough from a small device that sense
* carries only a few femtofarads, so the latch sets within about 20 us of VREF passing the
* threshold at ss 0 C, while a -6 dBm start still ramps VOUT and the drive capacitor holds
* drive below it. The two thresholds don't cancel, so sense rises once VREF passes 0.25 to
* 0.30 V over five corners (DC sweep of the detector alone), above the 0.2 V of a reference
* that has not started. The input is 4.5 um wide for the set time and no wider, because its
* copy draws about 19 nA at ff 70 C while the latch is clear. Once ok is high the enable
* PMOS turns the detector off, after keepb_n holds okb low, so the set latch draws nothing for it.
xdet_en det_supply ok VOUT VOUT sg13_hv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdet_in det_mirror VREF VSS VSS sg13_hv_nmos w=4.5u l=2u ad=1.53p as=1.53p pd=9.68u ps=9.68u
xdet_diode det_mirror det_mirror det_supply VOUT sg13_hv_pmos w=0.6u l=2u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xdet_mirror sense det_mirror det_supply VOUT sg13_hv_pmos w=0.3u l=2u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdet_sink sense VSS VSS VSS sg13_lv_nmos w=0.45u l=3u ad=0.15p as=0.15p pd=1.58u ps=1.58u

* reference-valid latch
* Only a VOUT power-up clears it. The leaky lv pull-down and weak hv pull-up on ok make it
* power up invalid, and once set it holds through any VOUT step.
xset okb sense VSS VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xkeepb_p okb ok VOUT VOUT sg13_lv_pmos w=0.15u l=40u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xkeepb_n okb ok VSS VSS sg13_hv_nmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xok_p ok okb VOUT VOUT sg13_hv_pmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xok_n ok okb VSS VSS sg13_lv_nmos w=0.15u l=2u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xokb_cap okb VOUT VOUT VOUT sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xok_cap VSS ok VSS VSS sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* error amplifier
xtail asource VREF VSS VSS sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xin_tap drive CTAP asource VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin_ref adiode VREF asource VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_diode adiode adiode VOUT VOUT sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload drive adiode VOUT VOUT sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hold drive at VOUT until the reference is valid
xhold drive ok VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* drive capacitor, about 0.5 pF
* A VOUT step appears in full across the driver, which is the clamp's fast path. Thick oxide
* for no gate leakage.
xhold_cap VSS drive VSS VSS sg13_hv_nmos w=12u l=12u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* gate driver
xdriver GATE drive VOUT VOUT sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* gate stack
* Four diodes in their own p-wells put the shunt gate at four times the driver's diode
* voltage, so the shunt current grows with about the fourth power of the driver current and a
* 60 uA step is caught within 70 to 100 mV.
xstack4 GATE GATE stack3 stack3 sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xstack3 stack3 stack3 stack2 stack2 sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xstack2 stack2 stack2 stack1 stack1 sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xstack1 stack1 stack1 VSS VSS sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* shunt, hv for its leakage at VGS = 0
xshunt VOUT GATE VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.4p as=5.1p pd=24.5u ps=36.8u

* VREF-free path
* The hv pull overcomes its current-source load once vfree nears 0.5 V, and the inject PMOS
* turns the shunt on. The load is the defined pull-back of free_gate. It is short and the
* inject PMOS narrow, so free_gate recovers within microseconds after a falling VOUT has
* pulled it below VSS.
* On a fast rise the stack passes only picoamps except at ff and 70 C, so vfree follows VOUT
* through the stack's capacitance and the leaker drags it down. The leaker is long for that
* reason. A few femtofarads more on vfree move the trip by tenths of a volt, so rerun
* clamp_free at the crossings after any change near vfree.
* At a standstill the leakers (fall_pull more than free_leak) bring vfree down within
* milliseconds, and the path then holds VOUT near 1.50 V at ss 0 C, 1.44 V at tt and 1.32 V at
* ff 70 C, until the reference-valid latch has set.
xfree1 free1 free1 VOUT VOUT sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfree2 free2 free2 free1 free1 sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfree3 vfree vfree free2 free2 sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfree_leak vfree VSS VSS VSS sg13_lv_nmos w=0.3u l=24u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xfree_pull free_gate vfree VSS VSS sg13_hv_nmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfree_load free_gate VSS VOUT VOUT sg13_hv_pmos w=0.15u l=3u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfree_inject GATE free_gate VOUT VOUT sg13_lv_pmos w=1u l=1.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VREF-free release on a falling VOUT
* The leaker alone needs milliseconds to bring vfree down at 0 C, so a falling VOUT pulls fall
* below VSS through the capacitor and the common-gate NMOS discharges vfree.
xfall_cap fall VOUT fall VSS sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfall_diode fall fall VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xfall_pull vfree VSS fall VSS sg13_lv_nmos w=0.3u l=2u ad=0.1p as=0.1p pd=1.28u ps=1.28u

.ends clamp
