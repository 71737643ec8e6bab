shunt clamp releasing at the end of a -6 dBm burst, reference started

* chain, a current-limited source, a 1 ms burst of 60 uA, then nothing
* VOUT comes up on 400 nA and regulates before the burst, and once the burst ends only the idle
* draw and the 1 nA load remain.
ichain 0 vout dc 0 pwl(0 0 10u 400n 6m 400n 6.0001m 60.4u 7m 60.4u 7.0001m 0)
rload vout 0 1g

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
save vout i(vsense_clamp)
tran 1u 10m

* check the burst reached the clamp
let vout_burst = -1
meas tran vout_burst find v(vout) at=6.99m
if vout_burst < 1.1
  echo "error: VOUT was only $&vout_burst V during the burst"
else
  echo "vout_burst_v = $&vout_burst"
  meas tran vout_end find v(vout) at=10m
  meas tran vout_low min v(vout) from=7m to=10m
  meas tran ishunt_end find i(vsense_clamp) at=10m
  let ishunt_na = 1e9 * ishunt_end
  echo "vout_end_v = $&vout_end"
  echo "vout_low_v = $&vout_low"
  echo "clamp_end_na = $&ishunt_na"
end
.endc

.end
