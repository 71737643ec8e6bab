* power-good detector
.subckt pgood VOUT VREF CTAP PTAP PG VSS

* reference
* VREF is the lv/hv threshold difference plus nUT ln of the W/L ratio (2.1), chosen for the
* flattest VREF over the three corners. The top device leaks at VGS = 0, so there is no
* zero-current state.
xref_top VOUT VREF VREF VSS sg13_lv_nmos w=5.6u l=5.6u ad=1.9p as=1.9p pd=12.1u ps=12.1u
xref_diode VREF VREF VSS VSS sg13_hv_nmos w=3.8u l=7.9u ad=1.29p as=1.29p pd=8.3u ps=8.3u

* start-up kick
* kick stays high and charges VREF from VOUT until VREF nears its final value. Its load is
* biased from the top divider unit, a defined current that grows only slowly with VOUT.
xkick_load kick div10 VOUT VOUT sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xkick_sense kick VREF VSS VSS sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xkick VOUT kick VREF VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* divider, eleven matched diodes
* Each PMOS sits in its own n-well tied to its source. PTAP is 4 units up and CTAP 3 units up.
* Shorting the top unit while PG is high moves the trip from 2.75 VREF to 2.5 VREF and puts
* CTAP at 0.3 VOUT.
xdiv11 div10 div10 VOUT VOUT sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv10 div9 div9 div10 div10 sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv9 div8 div8 div9 div9 sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv8 div7 div7 div8 div8 sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv7 div6 div6 div7 div7 sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv6 div5 div5 div6 div6 sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv5 PTAP PTAP div5 div5 sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv4 CTAP CTAP PTAP PTAP sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv3 div2 div2 CTAP CTAP sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv2 div1 div1 div2 div2 sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdiv1 VSS VSS div1 div1 sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* hysteresis switch across the top unit
xhyst div10 PGB VOUT VOUT sg13_lv_pmos w=0.3u l=2u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* top node capacitance
* The switch steps div10, which with junctions alone stopped ngspice with 'timestep too small'.
xhyst_cap VOUT div10 VOUT VOUT sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CTAP capacitive divider
* Holds CTAP near 0.3 VOUT on a fast edge for the clamp. Thick-oxide MOS capacitors, because
* the series resistor of cap_cmim beside gigaohm branches stops ngspice.
xcap_top CTAP VOUT CTAP CTAP sg13_hv_pmos w=3.2u l=3.2u ad=1.09p as=1.09p pd=7.1u ps=7.1u
xcap_bottom VSS CTAP VSS VSS sg13_hv_nmos w=7.5u l=7.5u ad=2.55p as=2.55p pd=15.7u ps=15.7u

* static bias from gate leakage
* The bias is the gate tunnelling current of a thin-oxide PMOS, which spreads about 22 times
* from slow_cold to fast_hot, where a mirror of the reference spreads about 250 times. The
* switch stays open while kick is high, so power-good cannot rise before the reference is up.
* The switch is wide, so that the mirror gates reach the hold capacitor through a low resistance.
xcbias_p cbias cbias VOUT VOUT sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_switch gbias kick cbias VOUT sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbias_source VOUT leak VOUT VOUT sg13_lv_pmos w=7u l=7u ad=2.38p as=2.38p pd=14.68u ps=14.68u
xbias_diode leak leak VSS VSS sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xbias_mirror gbias leak VSS VSS sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* bias hold
* Holds the gate of the PMOS mirrors while VOUT ramps, so their currents grow about e-fold
* for every 30 mV of VOUT rise until they charge 1 pF at the ramp rate.
xbias_hold gbias VSS cap_cmim w=26u l=26u

* ramp bias
* The capacitor (about 1 pF in accumulation) turns dVOUT/dt into about 1 nA per mV/us, and the
* comparator gets four times that, so its delay shrinks as the ramp steepens. The series device
* on VREF keeps this current off until the reference is up.
xramp_cap ramp VOUT ramp ramp sg13_hv_pmos w=15u l=15u ad=5.1p as=5.1p pd=30.7u ps=30.7u
xramp_diode ramp ramp VSS VSS sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xramp_mirror cbias ramp rgate VSS sg13_hv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xramp_gate rgate VREF VSS VSS sg13_hv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* comparator tail and input pair
* 8 um2 per input device keeps the offset near 1 mV at the input, 3 mV at VOUT. The mirror
* diode sits on the VREF side, so a mirror that has not settled during start-up leaves cout
* high, which reads as VOUT below the trip. The tap-side load is 15% narrower, which raises
* the trip by about 15 mV at VOUT.
xctail ctail cbias VOUT VOUT sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcin_tap cout PTAP ctail VOUT sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcin_ref cdiode VREF ctail VOUT sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcload_diode cdiode cdiode VSS VSS sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcload cout cdiode VSS VSS sg13_hv_nmos w=1.7u l=2u ad=0.58p as=0.58p pd=4.08u ps=4.08u

* second stage
xcs_n trip cout VSS VSS sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcs_p trip cbias armed VOUT sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* second stage enable
* kick stays high until the reference is up, and low stays high until PTAP passes about 0.3 V.
* Until both have fallen, trip has no pull-up and PG stays low.
xcs_enable csource kick VOUT VOUT sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcs_arm armed low csource VOUT sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlow_load low div10 VOUT VOUT sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlow_sense low PTAP VSS VSS sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* trip keeper, biased from the divider
* 4 um long, so that the pull-up on held bias still wins when the clamp lets go of a burst
* and VOUT drops 70 mV in 20 us.
xtrip_keep trip CTAP VSS VSS sg13_hv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverters
* The hv NMOS with a wide lv PMOS keeps PGB at VOUT until trip is well above mid-rail, also at
* low VOUT where trip is not yet defined.
xpgb_p PGB trip VOUT VOUT sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpgb_n PGB trip VSS VSS sg13_hv_nmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xinv_p PG PGB VOUT VOUT sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv_n PG PGB VSS VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends pgood
