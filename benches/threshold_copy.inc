* switch threshold, one finger copy
vthd vth_drain 0 0.1
vthg vth_gate 0 0
xvth vth_drain vth_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
