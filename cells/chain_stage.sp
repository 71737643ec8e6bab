* chain stage
.subckt chain_stage A K PH NW VSS

* rectifying device
* W 8u in two fingers, L 0.35u: longer than minimum to cut DIBL leakage while the stage blocks
xdiode K A A A sg13_lv_nmos w=8u l=0.35u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* isolated p-well on the anode
* The well sits on the anode (gate and drain), so its junction to the cathode blocks whenever the stage does.
xwell A NW VSS isolbox w=7.4u l=5.7u

* coupling capacitor, 0.25 pF
xcouple K PH cap_cmim w=12.9u l=12.9u

.ends chain_stage
