VREF-free path releasing at the end of a -6 dBm burst, reference held at 0 V

* chain, 60 uA for 200 us, then nothing
* VOUT rises from 0 V at 60 mV/us, so the VREF-free path catches it near 1.40 V. VOUT is read
* 1 ms after the end of the burst.
ichain 0 vout dc 0 pwl(0 0 0.1u 60u 200u 60u 200.1u 0)
rload vout 0 1g

* storage capacitor with its ESR
cstore vout store 1n
resr store 0 0.1

* tolerances for nanoamp branches
.option abstol=1e-15 trtol=1 reltol=1e-5

* reference held at 0 V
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
save vout i(vsense_clamp)
tran 1u 1.2m

* check that the VREF-free path held VOUT during the burst
meas tran vout_burst max v(vout) from=0 to=200u
meas tran vout_held avg v(vout) from=150u to=200u
meas tran ishunt_burst avg i(vsense_clamp) from=150u to=200u
if ishunt_burst < 50u
  echo "error: the shunt carried only $&ishunt_burst A during the burst"
else
  meas tran vout_end find v(vout) at=1.2m
  meas tran ishunt_end find i(vsense_clamp) at=1.2m
  echo "vout_burst_v = $&vout_burst"
  echo "vout_held_v = $&vout_held"
  echo "vout_end_v = $&vout_end"
  let clamp_end_na = 1e9*ishunt_end
  echo "clamp_end_na = $&clamp_end_na"
end
.endc

.end
