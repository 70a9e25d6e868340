* kauswitchamp: 900 MHz finite dc-feed class-E power amplifier

.subckt kauswitchamp rfin rfout en vdd vdd_pa vss
xinput rfin squared on onb vdd vss kau_input
xdriver squared gate on vdd vss kau_driver
xswitch drain gate vss kau_switch
xnetwork vdd_pa drain rfout vss kau_network
xenable en on onb gate vdd vss kau_enable
.ends kauswitchamp
