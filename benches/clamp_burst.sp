shunt clamp releasing at the end of a -6 dBm burst, reference started

* chain, a current-limited source, a 1 ms burst of 60 uA, then nothing
* VOUT comes up on 400 nA and regulates before the burst. Once the burst ends only the idle
* draw and the 1 nA load remain, which alone take VOUT down by about 10 to 30 mV/ms, so VOUT is
* read 1 ms after the end, once the clamp has let go.
ichain 0 vout dc 0 pwl(0 0 10u 400n 45m 400n 45.0001m 60.4u 46m 60.4u 46.0001m 0)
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
save vout i(vsense_clamp) xclamp.ok
tran 1u 47m

* check that the latch had set and the burst reached the clamp
meas tran ok_burst find v(xclamp.ok) at=45.99m
meas tran vout_burst find v(vout) at=45.99m
meas tran ishunt_burst find i(vsense_clamp) at=45.99m
if ok_burst < vout_burst - 0.1
  echo "error: the reference-valid latch had not set before the burst"
else
  if ishunt_burst < 50u
    echo "error: the shunt carried only $&ishunt_burst A during the burst"
  else
    meas tran vout_end find v(vout) at=47m
    meas tran vout_low min v(vout) from=46m to=47m
    meas tran ishunt_end find i(vsense_clamp) at=47m
    echo "vout_burst_v = $&vout_burst"
    echo "vout_end_v = $&vout_end"
    echo "vout_low_v = $&vout_low"
    let clamp_end_na = 1e9*ishunt_end
    echo "clamp_end_na = $&clamp_end_na"
  end
end
.endc

.end
