power-good start-up from a slow, current-limited VOUT

* chain, modelled as 1.5 V behind 10 Mohm
* It delivers 150 nA at VOUT = 0 and 50 nA at 1.0 V into the 1 nF storage capacitor, so VOUT
* rises at 150 to 50 mV/ms and the reference starts from VOUT = 0 on its own.
vchain chain 0 pwl(0 0 10u 1.5)
rchain chain vout 10meg
cstore vout 0 1n

* tolerances for nanoamp branches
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
tran 20u 30m
let t_early = -1
let vout_at_rise = -1
let pg_peak = -1
meas tran t_early when v(vout)=0.85 rise=1
meas tran vout_at_rise find v(vout) when v(pg)=0.5 rise=1
if t_early < 0
  echo "error: VOUT never reached 0.85 V"
else
  meas tran pg_peak max v(pg) from=0 to=$&t_early
  let early_v = pg_peak
  echo "early_v = $&early_v"
end
if vout_at_rise < 0
  echo "error: PG never rose"
else
  let rise_v = vout_at_rise
  echo "rise_v = $&rise_v"
end
.endc

.end
