power-good rise at the board's charging rate

* chain at -18 dBm, as a Thevenin source into 1 nF
* The corner's vdd picks the chain's net current at VOUT = 1.0 V (607, 110 and 1634 nA at tt,
* slow_cold and fast_hot), so VOUT passes 1.0 V at 0.61, 0.11 or 1.63 mV/us. 1.5 Mohm is the
* chain's output resistance near 1.0 V in the tt sweep of net current against VOUT.
.param ichain = {vdd < 1.14 ? 110n : (vdd < 1.26 ? 607n : 1634n)}
.param rchain = 1.5meg
.param vopen = {1.0 + ichain * rchain}
.param tau = {rchain * 1n}
.csparam tstop = {-tau * ln(1 - 1.12 / vopen)}
vchain chain 0 pwl(0 0 1u {vopen})
rchain chain vout {rchain}
cstore vout 0 1n

* tolerances for nanoamp branches
.option abstol=1e-15 trtol=1 reltol=1e-5

* detector and clamp share VREF and CTAP
xpgood vout vref ctap ptap pg 0 pgood
xclamp vout vref ctap gate 0 clamp

* mux in normal mode, tester rails off, and PG pad, estimated
xmux vout vref ptap gate 0 0 0 0 0 mout 0 testmux
xpg_pad pg 0 cparasitic c=100f

.control
set num_threads=1
save v(vout) v(pg)
tran 1u $&tstop
let vout_at_rise = -1
let t_low = -1
let t_high = -1
meas tran vout_at_rise find v(vout) when v(pg)=0.5 rise=1
meas tran t_low when v(vout)=0.9 rise=1
meas tran t_high when v(vout)=0.95 rise=1
if t_high <= t_low
  echo "error: VOUT never ramped through 0.90 to 0.95 V"
else
  let ramp_mv_us = 0.05 / (t_high - t_low) / 1000
  echo "ramp_mv_us = $&ramp_mv_us"
end
if vout_at_rise < 0
  echo "error: PG never rose"
else
  let rise_v = vout_at_rise
  echo "rise_v = $&rise_v"
end
.endc

.end
