* test multiplexer

.subckt testmux VOUT VREF PTAP GATE SEL0 SEL1 EN VDD12 VDD33 MOUT VSS

* VDD12 inverters for the shifter complements
xi0p s0b SEL0 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi0n s0b SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1p s1b SEL1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1n s1b SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2p enb EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi2n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* level shifters to VDD33, H follows the input and L is its complement
* pull-downs wide against 1.08 V gate drive at slow_cold, pull-ups weak and long
xl0n1 s0l SEL0 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl0n2 s0h s0b VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl0p1 s0l s0h VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl0p2 s0h s0l VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

xl1n1 s1l SEL1 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl1n2 s1h s1b VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl1p1 s1l s1h VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl1p2 s1h s1l VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

xl2n1 enl EN VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl2n2 enh enb VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl2p1 enl enh VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xl2p2 enh enl VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* decode on VDD33, one NOR3 per input
* every VDD33 node sits at 0 V with the tester rails off, so every NMOS gate of the switches is off
xd0 g0 enl s1h s0h VDD33 VSS testmux_nor3
xd1 g1 enl s1h s0l VDD33 VSS testmux_nor3
xd2 g2 enl s1l s0h VDD33 VSS testmux_nor3
xd3 g3 enl s1l s0l VDD33 VSS testmux_nor3

* well switch, vmax = max(VOUT, VDD33)
xw1 vmax VDD33 VOUT vmax sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xw2 vmax VOUT VDD33 vmax sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PMOS gate drive on vmax, so an off PMOS gate sits at its well in either mode
xb0 gb0 g0 vmax VSS testmux_inv
xb1 gb1 g1 vmax VSS testmux_inv
xb2 gb2 g2 vmax VSS testmux_inv
xb3 gb3 g3 vmax VSS testmux_inv

* transmission gates, small to keep junction leakage on the nanoamp inputs at picoamps
xt0n VOUT g0 MOUT VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xt0p VOUT gb0 MOUT vmax sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xt1n VREF g1 MOUT VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xt1p VREF gb1 MOUT vmax sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xt2n PTAP g2 MOUT VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xt2p PTAP gb2 MOUT vmax sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xt3n GATE g3 MOUT VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xt3p GATE gb3 MOUT vmax sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* hold MOUT low unless enabled, in normal mode too
* The pull-down gate is driven from vmax, so VOUT keeps it on while the tester rails
* are off. A floating MOUT would leave the buffer input undefined.
xboff moff enh vmax VSS testmux_inv
xmoff MOUT moff VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* MOUT route to the buffer, estimated 20 fF of wire
xwire MOUT VSS cparasitic c=20f

.ends testmux

.subckt testmux_nor3 Y A B C VDD VSS
xpa na A VDD VDD sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb nb B na VDD sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpc Y C nb VDD sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xna Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb Y B VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnc Y C VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends testmux_nor3

.subckt testmux_inv Y A VDD VSS
xp Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends testmux_inv
