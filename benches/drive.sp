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

* RFIN without the inductor: tank_trim at code 15 and the chain into 1 nF at 1.0 V
xtank RFIN VOUT VOUT VOUT VOUT VOUT 0 tank_trim
xchain RFIN VOUT 0 chain
vout VOUT 0 1.0

.control
set num_threads=1
save v(rfin)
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
.endc
.end
