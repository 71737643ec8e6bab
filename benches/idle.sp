idle current of the detector and clamp at VOUT = 1.0 V

* supply, storage capacitor behind a source resistance
* VOUT goes to 1.1 V first, so that PG is high at 1.0 V as it is in operation, then settles at
* 1.0 V for 24 ms before the average is taken.
vsource source 0 pwl(0 0 2m 1.1 4m 1.1 6m 1.0)
rsource source vout 10k
cstore vout 0 1n

* tolerances for nanoamp branches
.option abstol=1e-15 trtol=1 reltol=1e-5

* supply sense for each block
vsense_pgood vout vout_pgood 0
vsense_clamp vout vout_clamp 0

* detector and clamp share VREF and CTAP
xpgood vout_pgood vref ctap ptap pg 0 pgood
xclamp vout_clamp vref ctap gate 0 clamp

* mux inputs in normal mode, tester rails off
xmux vout vref ptap gate 0 0 0 0 0 mout 0 testmux

* PG pad and the testio receiver, estimated
* The kit's bondpad model carries no capacitance, so 100 fF stands in for pad, ESD and wire.
xpg_pad pg 0 cparasitic c=100f

.control
set num_threads=1
tran 20u 30m
meas tran i_pgood avg i(vsense_pgood) from=25m to=30m
meas tran i_clamp avg i(vsense_clamp) from=25m to=30m
meas tran pg_end find v(pg) at=30m
let iq_na = 1e9 * (i_pgood + i_clamp)
let pgood_na = 1e9 * i_pgood
let clamp_na = 1e9 * i_clamp
echo "pgood_na = $&pgood_na"
echo "clamp_na = $&clamp_na"
echo "iq_na = $&iq_na"
.endc

.end
