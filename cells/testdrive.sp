* test drive

.subckt testdrive CLK EN VDD12 VDD33 RFIN VSS

* gate the clock on VDD12
xgp1 nb CLK VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgp2 nb EN VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgn1 nb CLK nm VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgn2 nm EN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xap a nb VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xan a nb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* level shift to VDD33, h follows a
* pull-downs wide against 1.08 V gate drive at slow_cold, pull-ups narrow so they lose the fight
xln1 l a VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.1p as=1.6p pd=7.2u ps=9.4u
xln2 h nb VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.1p as=1.6p pd=7.2u ps=9.4u
xlp1 l h VDD33 VDD33 sg13_hv_pmos w=0.6u l=0.45u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xlp2 h l VDD33 VDD33 sg13_hv_pmos w=0.6u l=0.45u ad=0.2p as=0.2p pd=1.9u ps=1.9u

* gate drivers on VDD33, u turns the pull-up on and d the pull-down
* Each output gate is charged by a weak PMOS and discharged by a strong NMOS. The weak side
* sets the edge at drv near 1 V/ns, so the chain is not kicked by a sub-nanosecond step, and
* the strong side turns one output device off before the other comes on.
xb1p hb h VDD33 VDD33 sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb1n hb h VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb2p u hb VDD33 VDD33 sg13_hv_pmos w=0.6u l=0.5u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xb2n u hb VSS VSS sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb3p d h VDD33 VDD33 sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb3n d h VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hold the output gates at ground with the tester rails off
* Without these the gates float, follow drv through the overlap capacitance, and let the
* output devices pump VDD33 below ground from the RF swing.
xuhold u VSS VSS rhigh w=0.5u l=74u
xdhold d VSS VSS rhigh w=0.5u l=74u
xucap u VSS cap_cmim w=6u l=6u
xdcap d VSS cap_cmim w=6u l=6u

* output stage, both devices NMOS
* Only n+ junctions to the substrate touch drv. With the tester rails off, RFIN swings
* drv by about 0.8 V through Cdrv, and drv then settles above ground with its lowest
* point near 0 V. A PMOS drain in a well on VDD33 would clamp the positive half.
xpu VDD33 u drv VSS sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=1.5p pd=11.5u ps=7.7u
xpd drv d VSS VSS sg13_hv_nmos w=5u l=0.45u ng=2 ad=1p as=1.5p pd=6.2u ps=8.7u

* estimated wire and bottom-plate load on drv
xwire drv VSS cparasitic c=6f

* Cdrv, 0.48 pF, bottom plate on the driven side
xcdrv RFIN drv cap_cmim w=18u l=18u

.ends testdrive
