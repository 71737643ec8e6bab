shunt clamp catching a -6 dBm step from its own regulation level

* chain, a current-limited source with a 60 uA step
* VOUT comes up from 0 V on 400 nA, as on the board, and the clamp finds its own level. At
* slow_cold the reference-valid latch sets while VOUT is still near 0.6 V, the amplifier's
* picoamp tail slews drive up behind VOUT, and VOUT is within 1 mV of its level only after about
* 19 ms, so the step waits until 45 ms.
ichain 0 vout dc 0 pwl(0 0 10u 400n 45m 400n 45.0001m 60.4u)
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
save vout vref i(vsense_clamp) xclamp.ok
tran 1u 45.04m

* state before the step
meas tran vout_reg find v(vout) at=44.99m
meas tran ishunt_reg find i(vsense_clamp) at=44.99m
meas tran vref_reg find v(vref) at=44.99m
meas tran ok_reg find v(xclamp.ok) at=44.99m
echo "vout_reg_v = $&vout_reg"
echo "vref_v = $&vref_reg"
let clamp_reg_na = 1e9*ishunt_reg
echo "clamp_reg_na = $&clamp_reg_na"

* peak, time to 90% of the step in the shunt, and the final slope
let t90 = -1
let threshold = ishunt_reg + 54u
meas tran t90 when i(vsense_clamp)=$&threshold rise=1 from=45m
meas tran vout_peak max v(vout) from=45m to=45.04m
meas tran vout_late find v(vout) at=45.03m
meas tran vout_end find v(vout) at=45.04m
if ok_reg < vout_reg - 0.1
  echo "error: the reference-valid latch had not set before the step"
else
  if t90 < 0
    echo "error: the shunt never carried 90% of the step"
  else
    let t90_us = (t90 - 45.00005m)*1e6
    let slope = (vout_end - vout_late)/10
    echo "vout_peak_v = $&vout_peak"
    echo "t90_us = $&t90_us"
    echo "slope_mv_us = $&slope"
  end
end
.endc

.end
