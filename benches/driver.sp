kauswitchamp driver into the switch gate
.include circuits/kau_driver.spice
.include circuits/kau_switch.spice

vdd vdd 0 {vdd}
vdriver driver_supply 0 {vdd}
vpa vdd_pa 0 {vdd}
von on 0 {vdd}

* stand-in for the input stage's output, a kit inverter from a 100 ps trapezoid
* runs for 40 ns, past the servo's start-up, stops low for 50 ns, then runs again
vtone tone 0 pulse(0 {vdd} 0 100p 100p 455.6p 1.11111n)
vrun run 0 pwl(0 1 40.3n 1 40.301n 0 90.3n 0 90.301n 1)
bsource source 0 v = v(run) > 0.5 ? v(tone) : 0
xstand_p squared source vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstand_n squared source 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdriver squared gate on driver_supply 0 kau_driver
xswitch drain gate 0 kau_switch
rdrain vdd_pa drain 50

* static inputs: held high, and at the stand-in inverter's own trip point
xhigh_driver vdd gate_high on vdd 0 kau_driver
xhigh_switch drain_high gate_high 0 kau_switch
rhigh vdd_pa drain_high 50
xrest_p rest rest vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrest_n rest rest 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrest_driver rest gate_rest on vdd 0 kau_driver
xrest_switch drain_rest gate_rest 0 kau_switch
rrest vdd_pa drain_rest 50

.include benches/threshold_copy.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include benches/threshold.inc

save gate gate_high gate_rest squared i(vdriver)
tran 2p 100n 0 2p
linearize
wrdata driver.txt v(gate) v(gate_high) v(gate_rest) v(squared) i(vdriver)
.endc
.end
