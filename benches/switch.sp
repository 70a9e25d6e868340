kauswitchamp switch, static figures
.include circuits/kau_switch.spice

* on-resistance, gate at vdd with 50 mV across
vlinear linear_drain 0 0.05
vgate_on gate_on 0 {vdd}
xlinear linear_drain gate_on 0 kau_switch

* saturation current at vds = vdd, gate at vdd and at the lowest supply
vsat sat_drain 0 {vdd}
xsat sat_drain gate_on 0 kau_switch
vsat_low sat_low_drain 0 {vdd}
vgate_low gate_low 0 1.35
xsat_low sat_low_drain gate_low 0 kau_switch

* drain capacitance with the shunt, switch off at vds = vdd
voff off_drain 0 dc {vdd} ac 1
xoff off_drain 0 0 kau_switch

* gate capacitance, gate at vdd and drain at 50 mV
vgate gate 0 dc {vdd} ac 1
vgate_drain gate_drain 0 0.05
xgate gate_drain gate 0 kau_switch

.control
set num_threads=1
op
let ron = -0.05 / i(vlinear)
let isat = -1e3 * i(vsat)
let isat_low = -1e3 * i(vsat_low)
echo "ron_ohm = $&ron"
echo "isat_ma = $&isat"
echo "isat_135_ma = $&isat_low"

ac lin 1 900e6 900e6
let cdrain = -1e12 * imag(i(voff)) / (2 * pi * 900e6)
let cgate = -1e12 * imag(i(vgate)) / (2 * pi * 900e6)
echo "cdrain_pf = $&cdrain"
echo "cgate_pf = $&cgate"
.endc
.end
