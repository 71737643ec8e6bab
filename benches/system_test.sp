whole circuit in test mode with the controller in the loop

.include cells/vetrel.sp

* tester timing
* TCK rising edge k crosses vdd/2 at tstart + k*tper.
.param tper=40n tstart=3u read_edge=175
.param load1_time=10u load2_time=11.5u stop_time=13.5u
.csparam tper={tper}
.csparam tstart={tstart}
.csparam read_edge={read_edge}
.csparam load1_end={load2_time}
.csparam load2_end={stop_time}

* storage capacitor
* 4 pF stands in for the 1 nF on the board, so that VOUT climbs from
* 0.92 V past 1.0 V in 25 to 140 clock cycles and each load point is short.
* Do not go smaller, because a faster ramp lets the clamp's drive capacitor
* turn the shunt on below the trip. The count and the output-resistance
* read work the same way at 1 nF, only slower.
.param cstore=4p

* die on the wafer, trim code 15, no inductor fitted
xdut RFIN VOUT PG ATEST VDD12 VDD33 TCK TDIO VOUT VOUT VOUT VOUT 0 vetrel
cstore VOUT 0 {cstore}

* start VOUT below the power-good fall point at every corner
* vetrel/benches/system_test.py replaces this card with the quiescent state of the
* whole die at this VOUT, because an operating point of the whole circuit alone
* fails at slow_cold and the run would then start from VOUT = 0.
.ic v(VOUT)=0.92

* prober leakage keeps the floating RF pad defined
rprobe RFIN 0 1g

* tester supplies, 0 to full in 1 us
vsupply12 supply12 0 pwl(0 0 1u {vdd})
rsupply12 supply12 VDD12 10
vsupply33 supply33 0 pwl(0 0 1u {vdd33})
rsupply33 supply33 VDD33 10

* tester clock, 25 MHz through 50 ohm
vtck tck_source 0 pulse(0 {vdd} {tstart-0.5n} 1n 1n {tper/2-1n} {tper})
rtck tck_source TCK 50

* tester TDIO driver
* Frame at edge 5: key, command 78 (drive, buffer, mux on VOUT, count).
* Frame at edge read_edge: key, command 80 (read), sent while the first
* load point settles, because the count is frozen once PG has risen.
* Regenerate with: python3 scripts/system_test_pattern.py 5:78 175:80
vtdio tdio_source 0 pwl(
+ 0 0
+ {tstart+4.5*tper} 0
+ {tstart+4.5*tper+1n} {vdd}
+ {tstart+5.5*tper} {vdd}
+ {tstart+5.5*tper+1n} 0
+ {tstart+6.5*tper} 0
+ {tstart+6.5*tper+1n} {vdd}
+ {tstart+7.5*tper} {vdd}
+ {tstart+7.5*tper+1n} 0
+ {tstart+9.5*tper} 0
+ {tstart+9.5*tper+1n} {vdd}
+ {tstart+10.5*tper} {vdd}
+ {tstart+10.5*tper+1n} 0
+ {tstart+11.5*tper} 0
+ {tstart+11.5*tper+1n} {vdd}
+ {tstart+14.5*tper} {vdd}
+ {tstart+14.5*tper+1n} 0
+ {tstart+18.5*tper} 0
+ {tstart+18.5*tper+1n} {vdd}
+ {tstart+20.5*tper} {vdd}
+ {tstart+20.5*tper+1n} 0
+ {tstart+21.5*tper} 0
+ {tstart+21.5*tper+1n} {vdd}
+ {tstart+25.5*tper} {vdd}
+ {tstart+25.5*tper+1n} 0
+ {tstart+174.5*tper} 0
+ {tstart+174.5*tper+1n} {vdd}
+ {tstart+175.5*tper} {vdd}
+ {tstart+175.5*tper+1n} 0
+ {tstart+176.5*tper} 0
+ {tstart+176.5*tper+1n} {vdd}
+ {tstart+177.5*tper} {vdd}
+ {tstart+177.5*tper+1n} 0
+ {tstart+179.5*tper} 0
+ {tstart+179.5*tper+1n} {vdd}
+ {tstart+180.5*tper} {vdd}
+ {tstart+180.5*tper+1n} 0
+ {tstart+181.5*tper} 0
+ {tstart+181.5*tper+1n} {vdd}
+ {tstart+184.5*tper} {vdd}
+ {tstart+184.5*tper+1n} 0
+ {tstart+188.5*tper} 0
+ {tstart+188.5*tper+1n} {vdd}
+ {tstart+191.5*tper} {vdd}
+ {tstart+191.5*tper+1n} 0
+ )

* tester pin electronics on TDIO
* The driver lets go of TDIO after the read command's last edge and takes
* it back after the 17th falling edge.
stester tdio_source TDIO release 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=50 roff=1g
vrelease release 0 pwl(0 1 {tstart+(read_edge+23.25)*tper} 1 {tstart+(read_edge+23.25)*tper+1n} 0
+ {tstart+(read_edge+39.75)*tper} 0 {tstart+(read_edge+39.75)*tper+1n} 1)
ctester_tdio TDIO 0 5p

* tester loads on PG and ATEST
ctester_pg PG 0 1p
ctester_atest ATEST 0 20p

* tester load on VOUT
* The tester's source unit sinks the chain current through 100 kohm into
* a level it sets, 0.9 V and then 0.6 V. The chain's open-circuit voltage
* moves by more than 2 V over the corners, so a fixed pair of currents
* cannot keep VOUT between 0.5 and 1.1 V, while this load holds it there.
* The sunk current is read in the tester.
vforce force 0 pwl(0 0.9 {load2_time} 0.9 {load2_time+10n} 0.6)
rforce force force_pin 100k
sload force_pin VOUT load_on 0 tester_switch
vload_on load_on 0 pwl(0 0 {load1_time} 0 {load1_time+1n} 1)

.tran 1n {stop_time}

.control
set num_threads=1
save v(VOUT) v(PG) v(ATEST) v(TCK) v(TDIO) i(vforce)
run

* tester threshold
let threshold = 0.5 * vecmax(v(TCK))
let fault = 0

* find the count command's last edge and PG rising at the pad
let t_command = -1
let pg_at_command = -1
let t_pg = -1
meas tran t_command when v(TCK)=$&threshold rise=29
meas tran pg_at_command find v(PG) at=$&t_command
if t_command < 0
  echo "system_test: count command edge not found"
  let fault = 1
end
if pg_at_command > threshold
  echo "system_test: PG already high at the count command"
  let fault = 1
end
meas tran t_pg when v(PG)=$&threshold rise=1 from=$&t_command
if t_pg < 0
  echo "system_test: PG never rose"
  let fault = 1
end

* count the TCK rising edges seen from the command to PG
let seen = floor((t_pg - t_command) / tper + 1e-6)

* read the count on the 16 rising edges after the read command
let read = 0
let k = 1
while k <= 16
  let t_sample = tstart + (read_edge + 23 + k) * tper
  let sample = -1
  meas tran sample find v(TDIO) at=$&t_sample
  if sample > 0.3 * threshold and sample < 1.7 * threshold
    echo "system_test: TDIO bit $&k undecided at $&sample V"
    let fault = 1
  end
  let bit = sample gt threshold
  let read = 2 * read + bit
  let k = k + 1
end
echo "system_test: count read $&read, cycles seen $&seen"

* average the two load points
let vout1 = -1
let vout2 = -1
let atest1 = -1
let atest2 = -1
let isink1 = 0
let isink2 = 0
* Average over exactly 12 clock cycles to cancel the pump ripple.
let from1 = load1_end - 12 * tper
let from2 = load2_end - 12 * tper
meas tran vout1 avg v(VOUT) from=$&from1 to=$&load1_end
meas tran vout2 avg v(VOUT) from=$&from2 to=$&load2_end
meas tran atest1 avg v(ATEST) from=$&from1 to=$&load1_end
meas tran atest2 avg v(ATEST) from=$&from2 to=$&load2_end
meas tran isink1 avg i(vforce) from=$&from1 to=$&load1_end
meas tran isink2 avg i(vforce) from=$&from2 to=$&load2_end
if vout1 < 0.5 or vout1 > 1.1 or vout2 < 0.5 or vout2 > 1.1
  echo "system_test: VOUT left 0.5 to 1.1 V under load"
  let fault = 1
end
if atest1 < 0 or atest2 < 0 or isink2 <= isink1
  echo "system_test: load points not measured"
  let fault = 1
end

* report
if fault eq 0
  let count_error = abs(read - seen)
  let rout_vout = (vout1 - vout2) / (isink2 - isink1)
  let rout_atest = (atest1 - atest2) / (isink2 - isink1)
  let rout_error = 100 * abs(rout_atest - rout_vout) / rout_vout
  let rout_mohm = rout_vout / 1e6
  echo "count_error_cycles = $&count_error"
  echo "rout_error_pct = $&rout_error"
  echo "rout_mohm = $&rout_mohm"
end
.endc

.end
