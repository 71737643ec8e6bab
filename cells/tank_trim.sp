* tank capacitor and trim bank
.subckt tank_trim RFIN VOUT TRIM0 TRIM1 TRIM2 TRIM3 VSS

* pad, ESD and wiring at RFIN
xpad RFIN bondpad
xpadcap RFIN VSS cparasitic c=100f
xesdlow VOUT RFIN VSS diodevss_2kv
xesdhigh VOUT RFIN VSS diodevdd_2kv
xwire RFIN VSS cparasitic c=50f

* binary trim, 11 fF LSB
* Each switch is sized for a branch Q above 40 with 1.0 V on its gate: about 390 ohm at the LSB.
xc0 RFIN b0 cap_cmim w=2.71u l=2.71u
xs0 b0 TRIM0 VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.22p as=1.22p pd=7.88u ps=7.88u
xc1 RFIN b1 cap_cmim w=3.83u l=3.83u
xs1 b1 TRIM1 VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 ad=1.37p as=2.45p pd=7.58u ps=15.76u
xc2 RFIN b2 cap_cmim w=5.42u l=5.42u
xs2 b2 TRIM2 VSS VSS sg13_lv_nmos w=14.4u l=0.13u ng=4 ad=2.05p as=3.06p pd=11.96u ps=18.36u
xc3 RFIN b3 cap_cmim w=7.66u l=7.66u
xs3 b3 TRIM3 VSS VSS sg13_lv_nmos w=28.8u l=0.13u ng=8 ad=4.1p as=5.04p pd=31.52u ps=36.04u
.ends tank_trim
