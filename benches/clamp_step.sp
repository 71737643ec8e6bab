shunt clamp catching a -6 dBm step from its own regulation level

* chain, a current-limited source with a 60 uA step
* The board brings VOUT up from 0 V on a few hundred nanoamps, so the clamp finds its own level
* before the step arrives at 12 ms with a 100 ns edge.
ichain 0 vout dc 0 pwl(0 0 10u 400n 12m 400n 12.0001m 60.4u)
rchain vout 0 1g

* storage capacitor with its ESR
cstore vout store 1n
resr store 0 0.1

* tolerances for nanoamp branches
.option abstol=1e-15 trtol=1 reltol=1e-5

* supply sense for the clamp
vsense_clamp vout vout_clamp 0

* detector and clamp share VREF and CTAP
xpgood vout vref ctap ptap pg 0 pgood
xclamp vout_clamp vref ctap gate 0 clamp

* mux in normal mode, tester rails off, and PG pad, estimated
xmux vout vref ptap gate 0 0 0 0 0 mout 0 testmux
xpg_pad pg 0 cparasitic c=100f

.control
set num_threads=1
save vout vref ctap gate i(vsense_clamp) xclamp.drive xclamp.ok pg
tran 1u 12.04m
let ishunt = i(vsense_clamp)
meas tran vout_reg find v(vout) at=11.99m
meas tran ipre find ishunt at=11.99m
meas tran vref_v find v(vref) at=11.99m
echo "vout_reg = $&vout_reg"
echo "vref = $&vref_v"
echo "ipre = $&ipre"
meas tran vpk max v(vout) from=12m to=12.04m
let thr = ipre + 54u
meas tran t90 when ishunt=$&thr rise=1 from=12m
let t90_us = (t90 - 12.00005m)*1e6
echo "vout_peak_v = $&vpk"
echo "t90_us = $&t90_us"
meas tran v1 find v(vout) at=12.03m
meas tran v2 find v(vout) at=12.04m
let slope = (v2 - v1)/10
echo "slope_mv_us = $&slope"
wrdata step.txt v(vout) v(gate) v(xclamp.drive) ishunt v(xclamp.ok) v(vref) v(pg)
.endc

.end
