power-good thresholds, VOUT ramped up and down

* supply, storage capacitor behind a source resistance
* VOUT rises to 0.84 V in 2 ms so that the reference has started, then ramps at 3 mV/ms to
* 1.08 V and back, slowly enough that the trip reads within a few millivolts of its static
* value.
vsource source 0 pwl(0 0 2m 0.84 4m 0.84 84m 1.08 86m 1.08 166m 0.84)
rsource source vout 100k
cstore vout 0 1n

* tolerances for nanoamp branches
* The default abstol of 1 pA is coarse against branches of 100 pA. With reltol at 1e-4, about
* one run in five stopped on 'timestep too small' at a PG edge; at 1e-5 none of 30 did.
.option abstol=1e-15 trtol=1 reltol=1e-5

* detector and clamp share VREF and CTAP
xpgood vout vref ctap ptap pg 0 pgood
xclamp vout vref ctap gate 0 clamp

* mux inputs in normal mode, tester rails off
xmux vout vref ptap gate 0 0 0 0 0 mout 0 testmux

* PG pad and the testio receiver, estimated
* The kit's bondpad model carries no capacitance, so 100 fF stands in for pad, ESD and wire.
xpg_pad pg 0 cparasitic c=100f

.control
set num_threads=1
tran 50u 166m
let vout_at_rise = -1
let vout_at_fall = -1
meas tran vout_at_rise find v(vout) when v(pg)=0.5 rise=1
meas tran vout_at_fall find v(vout) when v(pg)=0.45 fall=1
if vout_at_rise < 0
  echo "error: PG never rose"
else
  let rise_v = vout_at_rise
  echo "rise_v = $&rise_v"
end
if vout_at_fall < 0
  echo "error: PG never fell"
else
  if vout_at_rise > 0
    let hyst_mv = 1000 * (vout_at_rise - vout_at_fall)
    echo "hyst_mv = $&hyst_mv"
  end
end
.endc

.end
