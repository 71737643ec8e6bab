shunt clamp current with VOUT held at 1.30 V

* supply, a ramp to 1.30 V behind 1 ohm
* The ramp clears the reference-valid latch as a VOUT power-up does. The detector sets it again
* within about 0.1 ms of VREF at ss 0 C, and the amplifier's picoamp tail then needs tens of
* milliseconds to slew drive, so the current is read at 60 ms and must have settled by then.
vsource supply 0 pwl(0 0 100u 1.30)
rsource supply vout 1

* reference and divider tap held, CTAP at 0.3 VOUT
vref_hold vref_source 0 pwl(0 0 100u 0.36)
rref vref_source vref 100k
vtap_hold ctap_source 0 pwl(0 0 100u 0.39)
rtap ctap_source ctap 100k

* tolerances for nanoamp branches
.option abstol=1e-15 trtol=1 reltol=1e-5

* supply sense for the clamp
vsense_clamp vout vout_clamp 0
xclamp vout_clamp vref ctap gate 0 clamp

* mux input on GATE, estimated
xmux_gate gate 0 cparasitic c=3f

.control
set num_threads=1
save vout gate i(vsense_clamp) xclamp.ok
tran 10u 60m
meas tran ishunt avg i(vsense_clamp) from=59m to=60m
meas tran ishunt_early avg i(vsense_clamp) from=49m to=50m
meas tran vout_end find v(vout) at=60m
meas tran ok_end find v(xclamp.ok) at=60m
meas tran gate_end find v(gate) at=60m
let drift = abs(ishunt - ishunt_early)
if ok_end < vout_end - 0.1
  echo "error: the reference-valid latch had not set by 60 ms"
end
if drift > 0.01*ishunt
  echo "error: the shunt current still moved by $&drift A between 50 and 60 ms"
end
if ok_end >= vout_end - 0.1 & drift <= 0.01*ishunt
  let ishunt_ua = ishunt*1e6
  echo "vout_v = $&vout_end"
  echo "gate_v = $&gate_end"
  echo "ishunt_ua = $&ishunt_ua"
end
.endc

.end
