* test buffer

* amplifier with its inverting input brought out, so a loop-gain bench can break the loop
.subckt testbuf_core INP INN OUT EN VDD12 VDD33 VSS

* enable inverter on VDD12
xenp enb EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* enable level shifter, enh high in test mode
* pull-downs wide against 1.08 V gate drive at slow_cold, pull-ups weak and long
xlsn1 enl EN VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlsn2 enh enb VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlsp1 enl enh VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlsp2 enh enl VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias reference, about 5 uA at tt through 385 k of rhigh
* long rhigh sets the current, long PMOS diode matches the current sources below
xpbias pb pb VDD33 VDD33 sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrbias pb rb VSS rhigh w=0.5u l=130u
xbsw rb enh VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* shut down: PMOS sources off, second stage off, pad held low
xpboff pb enh VDD33 VDD33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xx1off x1 enl VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoutoff OUT enl VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail, 2x reference
xtail tail pb VDD33 VDD33 sg13_hv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* PMOS input pair, wide and short for a high gm against the mirror's mismatch
* 80 um2 each keeps the pair's own 3-sigma offset near 2 mV
* Wells sit on VDD33 on purpose. The body effect lifts tail, which keeps the pair
* saturated above the mirror's VGS at 0.3 V input at fast_hot.
xinp x1 INP tail VDD33 sg13_hv_pmos w=80u l=1u ng=8 ad=20p as=20p pd=85u ps=85u
xinn d3 INN tail VDD33 sg13_hv_pmos w=80u l=1u ng=8 ad=20p as=20p pd=85u ps=85u

* NMOS mirror load, long in strong inversion so its gm and mismatch referred to the input stay low
xmd d3 d3 VSS VSS sg13_hv_nmos w=12u l=8u ng=2 ad=3p as=3p pd=13.2u ps=13.2u
xmo x1 d3 VSS VSS sg13_hv_nmos w=12u l=8u ng=2 ad=3p as=3p pd=13.2u ps=13.2u

* second stage, 8x reference
* NMOS 8x the mirror at the same length, so x1 sits at the mirror's VGS and the systematic offset cancels
xn2 OUT x1 VSS VSS sg13_hv_nmos w=96u l=8u ng=8 ad=24p as=24p pd=101u ps=101u
xp2 OUT pb VDD33 VDD33 sg13_hv_pmos w=32u l=4u ng=4 ad=8p as=8p pd=34.4u ps=34.4u

* Miller compensation, 10.8 pF with a 15 k nulling resistor
* The resistor puts the zero in the left half plane near the output pole at 20 pF.
xcc xc OUT cap_cmim w=85u l=85u
xrz x1 xc VSS rppd w=1u l=60u

* ATEST pad
xesdp VDD33 OUT VSS diodevdd_2kv
xesdn VDD33 OUT VSS diodevss_2kv
xpad OUT bondpad

.ends testbuf_core

.subckt testbuf INP OUT EN VDD12 VDD33 VSS
xcore INP OUT OUT EN VDD12 VDD33 VSS testbuf_core
.ends testbuf
