isolbox p-well forward-biased into its deep n-well

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.option method=trap reltol=1e-4 gmin=1e-15

* deep n-well held at 1.0 V, p-well ramped from 1.0 to 1.6 V through 1 k
vnwell nwell 0 1.0
vramp ramp 0 pwl(0 1.0 10n 1.0 20n 1.6)
rramp ramp pwell 1k
xwell pwell nwell 0 isolbox w=7.4u l=5.7u

.control
set num_threads=1
foreach celsius 0 27 70
  echo "isolbox_forward: $celsius C"
  option temp=$celsius
  tran 0.01n 30n
  let forward = v(pwell) - v(nwell)
  meas tran forward_max max forward
  meas tran t_end max time
end
.endc
.end
