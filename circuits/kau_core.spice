* kau_core: the drawn active circuit, input stage, driver, switch and enable

.subckt kau_core rfin en drain vdd vss vss_quiet
xinput rfin squared on vdd vss vss_quiet kau_input
xdriver squared gate on vdd vss kau_driver
xswitch drain gate vss kau_switch
xenable en on gate vdd vss kau_enable

* supply decoupling
* each switch turn-on draws 8 to 10 pC from vdd in under 100 ps, about ten times what the 1 nH
* bond wire delivers, so 201 pF of mos capacitance sits directly across the supply
xdecap1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1400 l=4 nf=70 ad=203 as=208.8 pd=1420.3 ps=1460.88
xdecap2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1700 l=4 nf=85 ad=246.5 as=252.3 pd=1724.65 ps=1765.23
xdecap3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1700 l=4 nf=85 ad=246.5 as=252.3 pd=1724.65 ps=1765.23
xdecap4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1600 l=4 nf=80 ad=232 as=237.8 pd=1623.2 ps=1663.78

* the direct bank rings with the wire near 250 MHz, and undamped or damped too lightly it let the
* pulses settle into a pattern repeating every third carrier period at ss_cold with a 0.4 vpp
* carrier, so 201 pF more sits in four units behind 6 ohm each as modelled, 1.5 ohm in all
xdamp_r1 vdd damp1 sky130_fd_pr__res_generic_po w=32.13 l=4
xdamp1 vss damp1 vss vss sky130_fd_pr__nfet_01v8 w=1600 l=4 nf=80 ad=232 as=237.8 pd=1623.2 ps=1663.78
xdamp_r2 vdd damp2 sky130_fd_pr__res_generic_po w=32.13 l=4
xdamp2 vss damp2 vss vss sky130_fd_pr__nfet_01v8 w=1600 l=4 nf=80 ad=232 as=237.8 pd=1623.2 ps=1663.78
xdamp_r3 vdd damp3 sky130_fd_pr__res_generic_po w=32.13 l=4
xdamp3 vss damp3 vss vss sky130_fd_pr__nfet_01v8 w=1600 l=4 nf=80 ad=232 as=237.8 pd=1623.2 ps=1663.78
xdamp_r4 vdd damp4 sky130_fd_pr__res_generic_po w=32.13 l=4
xdamp4 vss damp4 vss vss sky130_fd_pr__nfet_01v8 w=1600 l=4 nf=80 ad=232 as=237.8 pd=1623.2 ps=1663.78
.ends kau_core
