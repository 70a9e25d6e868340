* kauswitchamp: 900 MHz finite dc-feed class-E power amplifier

.subckt kauswitchamp rfin rfout en vdd vdd_pa vss
xcore rfin en drain vdd vss kau_core
xnetwork vdd_pa drain rfout vss kau_network
.ends kauswitchamp
