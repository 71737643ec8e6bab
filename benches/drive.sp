test drive amplitude at RFIN, 25 MHz, trim code 15, no inductor

* tester supplies
vdd12 VDD12 0 {vdd}
vdd33 VDD33 0 {vdd33}

* buffered tester clock, 25 MHz with 1 ns edges behind 1 k
vclk CLKS 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
rclk CLKS CLK 1k
ven ENS 0 pwl(0 0 50n 0 51n {vdd})
ren ENS EN 1k

xdrive CLK EN VDD12 VDD33 RFIN 0 testdrive

* trapezoidal integration
* At ff 70 C with wcs passives the top stage's p-well forward-biases into the held VOUT on every
* drive edge, and gear stopped there on 'timestep too small'.
.option method=trap

* RFIN without the inductor: tank_trim at code 15 and the chain into VOUT at 1.0 V
* Raise VOUT from 0 V before the drive starts, as only the running drive lifts it on the tester.
* Held at 1.0 V from the operating point, it leaves RFIN at VOUT at 70 C, and the first edge then
* forward-biases the top p-well past what the kit's isolbox model can follow.
xtank RFIN VOUT VOUT VOUT VOUT VOUT 0 tank_trim
xchain RFIN VOUT 0 chain
vout VOUT 0 pwl(0 0 20n 1.0)

.control
set num_threads=1
save v(rfin) v(xdrive.drv)
tran 0.05n 610n
let run_end = time[length(time) - 1]
let amp_max = -1e9
let amp_min = 1e9
meas tran amp_max max v(rfin) from=450n to=610n
meas tran amp_min min v(rfin) from=450n to=610n
if (run_end > 609n) & (amp_max > -1e8) & (amp_min < 1e8)
  let rfin_amp_v = (amp_max - amp_min) / 2
  print rfin_amp_v
else
  echo error: RFIN amplitude not measured
end

* find the swing of drv
let drv_low = 1e9
let drv_high = -1e9
meas tran drv_low min v(xdrive.drv) from=450n to=610n
meas tran drv_high max v(xdrive.drv) from=450n to=610n
let level10 = drv_low + 0.1 * (drv_high - drv_low)
let level90 = drv_low + 0.9 * (drv_high - drv_low)

* time the first full edges of drv after 450 ns
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
meas tran rise_start when v(xdrive.drv)=$&level10 rise=1 from=450n
meas tran rise_end when v(xdrive.drv)=$&level90 rise=1 from=$&rise_start
meas tran fall_start when v(xdrive.drv)=$&level90 fall=1 from=$&rise_end
meas tran fall_end when v(xdrive.drv)=$&level10 fall=1 from=$&fall_start

* take the steepest slope of each edge
* The follower's rise ends in a long tail toward VDD33 less a threshold, so the 10 to 90% time
* understates how steep the edge is. The peak slope is what the chain sees.
let drv_slope = deriv(v(xdrive.drv)) / 1e9
let slope_rise = -1e9
let slope_fall = 1e9
meas tran slope_rise max drv_slope from=450n to=610n
meas tran slope_fall min drv_slope from=450n to=610n

if (rise_start > 0) & (rise_end > 0) & (fall_start > 0) & (fall_end > 0) & (slope_rise > -1e8) & (slope_fall < 1e8)
  let drv_swing_v = drv_high - drv_low
  let drv_rise_ns = (rise_end - rise_start) * 1e9
  let drv_fall_ns = (fall_end - fall_start) * 1e9
  let drv_rise_v_ns = slope_rise
  let drv_fall_v_ns = -slope_fall
  print drv_swing_v drv_rise_ns drv_fall_ns drv_rise_v_ns drv_fall_v_ns
else
  echo error: drv edges not measured
end
.endc
.end
