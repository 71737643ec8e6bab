reference-valid latch against a stuck and a settled reference

* supply, storage capacitor behind a source resistance
vsource source 0 pwl(0 0 2m 1.08 100m 1.08)
rsource source vout 100k
cstore vout 0 1n

* tolerances for nanoamp branches
.option abstol=1e-15 trtol=1 reltol=1e-5

* reference held, first at 0.2 V and then at the lowest settled level
vhold vref 0 dc 0.2

* supply sense for the clamp
vsense_clamp vout vout_clamp 0

* detector on its own reference, clamp on the held one, CTAP shared
xpgood vout vref_pgood ctap ptap pg 0 pgood
xclamp vout_clamp vref ctap gate 0 clamp

* mux in normal mode, tester rails off, and PG pad, estimated
xmux vout vref_pgood ptap gate 0 0 0 0 0 mout 0 testmux
xpg_pad pg 0 cparasitic c=100f

.control
set num_threads=1
save vout xclamp.ok xclamp.sense i(vsense_clamp)

* stuck reference, the latch must stay clear for 100 ms
echo "VREF held at 0.2 V"
tran 50u 100m
let ok_stuck = -1
meas tran ok_stuck max v(xclamp.ok) from=2m to=100m
let sense_stuck = -1
meas tran sense_stuck find v(xclamp.sense) at=99.9m
let vout_stuck = -1
meas tran vout_stuck find v(vout) at=99.9m

* keep the figures as variables, because destroy removes the vectors
set stuck_fail = 0
if vout_stuck < 1.07
  echo "error: VOUT reached only $&vout_stuck V with VREF at 0.2 V"
  set stuck_fail = 1
end
if ok_stuck < 0
  echo "error: no ok level was read with VREF at 0.2 V"
  set stuck_fail = 1
end
set ok_stuck_v = "$&ok_stuck"
set sense_stuck_v = "$&sense_stuck"
destroy all

* lowest settled reference, the latch must set within the run
echo "VREF held at 0.33 V"
alter vhold dc = 0.33
tran 50u 100m
let ok_valid = -1
meas tran ok_valid find v(xclamp.ok) at=99.9m
let t_set = -1
meas tran t_set when v(xclamp.ok)=0.54 rise=1

if $stuck_fail = 0
  if ok_valid < 0
    echo "error: no ok level was read with VREF at 0.33 V"
  else
    echo "stuck_ok_v = $ok_stuck_v"
    echo "stuck_sense_v = $sense_stuck_v"
    echo "valid_ok_v = $&ok_valid"
    if t_set > 0
      let set_ms = 1e3*t_set
      echo "set_ms = $&set_ms"
    end
  end
end
.endc

.end
