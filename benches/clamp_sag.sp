VREF-free path letting go after a heavy hold, reference not started

* chain, 1.4 mA for 20 us, then 34 uA
* The first 20 us turn the VREF-free path fully on, as a charged VOUT held near 1.4 V does. The
* chain then delivers its -6 dBm current at the clamp level, and the path must let go before
* VOUT falls far below its trip.
ichain 0 vout dc 0 pwl(0 0 10n 1.4m 20u 1.4m 20.01u 34u)
rload vout 0 1g

* storage capacitor with its ESR
cstore vout store 1n
resr store 0 0.1

* tolerances for nanoamp branches
.option abstol=1e-15 trtol=1 reltol=1e-5

* reference not started
vhold vref 0 dc 0

* supply sense for the clamp
vsense_clamp vout vout_clamp 0

* detector on its own reference, clamp on the held one, CTAP shared
xpgood vout vref_pgood ctap ptap pg 0 pgood
xclamp vout_clamp vref ctap gate 0 clamp

* mux in normal mode, tester rails off, and PG pad, estimated
xmux vout vref_pgood ptap gate 0 0 0 0 0 mout 0 testmux
xpg_pad pg 0 cparasitic c=100f

.control
set num_threads=1
save vout gate i(vsense_clamp)
tran 10n 120u

* check that the shunt held the pulse
meas tran vout_hold find v(vout) at=20u
meas tran ishunt_hold find i(vsense_clamp) at=20u
if ishunt_hold < 1m
  echo "error: the shunt carried only $&ishunt_hold A at the end of the pulse"
else
  meas tran vout_low min v(vout) from=20u to=120u
  meas tran vout_end find v(vout) at=120u
  meas tran ishunt_end avg i(vsense_clamp) from=110u to=120u
  echo "vout_hold_v = $&vout_hold"
  echo "vout_low_v = $&vout_low"
  echo "vout_end_v = $&vout_end"
  let clamp_end_ua = 1e6*ishunt_end
  echo "clamp_end_ua = $&clamp_end_ua"
end
.endc

.end
