* kau_core: the drawn active circuit, input stage, driver, switch and enable

.subckt kau_core rfin en drain vdd vss
xinput rfin squared on vdd vss kau_input
xdriver squared gate on vdd vss kau_driver
xswitch drain gate vss kau_switch
xenable en on gate vdd vss kau_enable
.ends kau_core
