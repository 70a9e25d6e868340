kauswitchamp drain capacitance of the core with the switch parked
vdd vdd 0 {vdd}
ven en 0 0
rsource rfin 0 50
vdrain drain 0 dc {vdd} ac 1
xcore rfin en drain vdd 0 0 kau_core

.control
set num_threads=1
ac lin 1 900e6 900e6
let shunt = -1e12 * imag(i(vdrain)) / (2 * pi * 900e6)
echo "cshunt_pf = $&shunt"
.endc
.end
