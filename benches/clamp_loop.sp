shunt clamp loop gain at light and full shunt current

* chain, modelled as a current source with 1 Gohm output resistance
ichain 0 vout dc 1u
rchain vout 0 1g

* storage capacitor with its ESR
cstore vout store 1n
resr store 0 0.1

* tolerances for nanoamp branches
.option abstol=1e-15 trtol=1 reltol=1e-5

* detector and clamp, CTAP broken at the amplifier input
* The AC source sits in series between the divider tap and the amplifier gate. The gate draws
* no current, so T = -v(ctap)/v(ctap_amp) exactly, and the loop stays closed at DC.
xpgood vout vref ctap ptap pg 0 pgood
xclamp vout vref ctap_amp gate 0 clamp
vinject ctap_amp ctap dc 0 ac 1

* mux inputs, estimated
* The off transmission gates of testmux load VREF, PTAP and GATE with a few femtofarads.
* testmux itself is left out here: with it, the operating-point transient stopped on
* 'timestep too small' at tt.
xmux_vref vref 0 cparasitic c=3f
xmux_ptap ptap 0 cparasitic c=3f
xmux_gate gate 0 cparasitic c=3f

.control
set num_threads=1
* Find the operating point by a 300 ms transient only. Plain iteration and gmin stepping land
* in a false state at ss 0 C, and the loop there needs about 100 ms to settle. With steps of
* 20 to 100 us the transient stopped on 'timestep too small' at one corner or another.
optran 0 0 0 10u 300m 0
foreach load 1e-6 300e-6
  alter ichain dc = $load
  op
  let vout_v = v(vout)
  echo "vout at $load A = $&vout_v"
  ac dec 40 1 1g
  let loop = -v(ctap)/v(ctap_amp)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_deg = loop_deg[0]
  echo "phase at 1 Hz = $&dc_deg"
  let ugf = -1
  meas ac ugf when loop_db=0 fall=1
  if ugf < 0
    echo "error: no unity-gain crossing at $load A"
  else
    meas ac phase_at_ugf find loop_deg at=$&ugf
    let pm_deg = 180 + phase_at_ugf
    echo "ugf_hz = $&ugf"
    echo "pm_deg = $&pm_deg"
  end
  destroy all
end
.endc

.end
