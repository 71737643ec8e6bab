chain input admittance at 920 MHz, VOUT held

* chain alone, deep n-wells and output on a held VOUT
xdut rfin vout 0 chain
vout vout 0 1.0
vin rfin 0 dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 920meg 920meg
let admittance = -i(vin)
let cin_ff = imag(admittance)/(2*pi*920e6)*1e15
let rin_kohm = 1/real(admittance)/1e3
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc
.end
