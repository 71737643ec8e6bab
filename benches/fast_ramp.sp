power-good on a fast rise from a settled 0.88 V

* supply, storage capacitor behind a source resistance
* VOUT settles at 0.88 V for 2 ms, then rises at 0.1 V/us to 1.1 V, the rate of the scaled
* storage capacitor in the RF runs. Runs at 30 mV/us and 0.3 V/us are printed only. A last
* run starts from 0 V at 0.1 V/us and holds 1.1 V for 1 ms.
.param rate = 0.1
.param vstart = 0.88
.param thold = 20u
.param tfast = {4m + (1.1 - vstart) / (rate * 1e6)}
.csparam tfast = {tfast}
.csparam thold = {thold}
vsource source 0 pwl(0 0 2m {vstart} 4m {vstart} {tfast} 1.1)
rsource source vout 1k
cstore vout 0 2p

* tolerances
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
* 0.1 V/us, 30 mV/us and 0.3 V/us from 0.88 V
foreach run 1 2 3
  if $run = 2
    alterparam rate = 0.03
    reset
  end
  if $run = 3
    alterparam rate = 0.3
    reset
  end
  let tend = tfast + thold
  tran 1u $&tend
  let t_cross = -1
  let t_rise = -1
  let vout_at_rise = -1
  meas tran t_cross when v(vout)=1.0 rise=1
  meas tran t_rise when v(pg)=0.5 rise=1
  meas tran vout_at_rise find v(vout) when v(pg)=0.5 rise=1
  if t_cross < 0
    echo "error: VOUT never reached 1.0 V in run $run"
  else
    if t_rise < 0
      echo "error: PG never rose in run $run"
      else
      let delay_us = 1e6 * (t_rise - t_cross)
      if $run = 1
        let rise_v = vout_at_rise
        echo "rise_v = $&rise_v"
        echo "delay_us = $&delay_us"
      end
      if $run = 2
        let rise_v_30 = vout_at_rise
        let delay_us_30 = delay_us
        echo "rise_v_30 = $&rise_v_30"
        echo "delay_us_30 = $&delay_us_30"
      end
      if $run = 3
        let rise_v_300 = vout_at_rise
        let delay_us_300 = delay_us
        echo "rise_v_300 = $&rise_v_300"
        echo "delay_us_300 = $&delay_us_300"
      end
    end
  end
  destroy all
end

* 0.1 V/us from 0 V
alterparam rate = 0.1
alterparam vstart = 0
alterparam thold = 1m
reset
let tend = tfast + thold
tran 1u $&tend
let t_low = -1
let vout_at_start = -1
let pg_early = -1
meas tran t_low when v(vout)=0.92 rise=1
meas tran vout_at_start find v(vout) when v(pg)=0.5 rise=1
if t_low < 0
  echo "error: VOUT never reached 0.92 V from 0 V"
else
  meas tran pg_early max v(pg) from=0 to=$&t_low
  if vout_at_start < 0
    echo "error: PG never rose from 0 V"
  else
    let start_rise_v = vout_at_start
    let start_early_mv = 1000 * pg_early
    echo "start_rise_v = $&start_rise_v"
    echo "start_early_mv = $&start_early_mv"
  end
end
.endc

.end
