* supplies, amplifier and load shared by the transient benches
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd}
xdut rfin rfout en vdd vdd_pa 0 0 kauswitchamp
rload rfout 0 50
