power-good held low with VOUT stopped just below the trip

* supply, storage capacitor behind a source resistance
* The corner's vdd picks the board rate, the chain's net current at VOUT = 1.0 V into 1 nF
* (0.61, 0.11 and 1.63 mV/us at tt, slow_cold and fast_hot). The source ramps at that rate to
* 0.90 V and holds there for 5 ms, and VOUT follows it within 2 mV once the ramp ends. A second
* run ramps to 0.90 V in 2 ms, four times the board rate at slow_cold.
.param rate = {vdd < 1.14 ? 110 : (vdd < 1.26 ? 607 : 1634)}
.param tramp = {0.9 / rate}
.csparam tramp = {tramp}
vsource source 0 pwl(0 0 {tramp} 0.9)
rsource source vout 100k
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
let pg_worst = -1
let vout_low = 1

* board rate, then 2 ms
foreach run 1 2
  if $run = 2
    alterparam tramp = 2m
    reset
  end
  let tend = tramp + 5m
  tran 1u $&tend
  let vout_end = -1
  let pg_peak = -1
  meas tran vout_end find v(vout) at=$&tend
  meas tran pg_peak max v(pg) from=0 to=$&tend
  if vout_end < vout_low
    let vout_low = vout_end
  end
  if pg_peak < 0
    let pg_worst = -2
  end
  if pg_worst > -2
    if pg_peak > pg_worst
      let pg_worst = pg_peak
    end
  end
  destroy all
end

if vout_low < 0.895
  echo "error: VOUT held at only $&vout_low V"
else
  if pg_worst < 0
    echo "error: no PG level measured"
  else
    let pg_max_mv = 1000 * pg_worst
    echo "vout_end_v = $&vout_low"
    echo "pg_max_mv = $&pg_max_mv"
  end
end
.endc

.end
