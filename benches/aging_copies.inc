* two copies of one switch group for the aged shift
* threshold at vds = 0.1 V by 0.1 uA x W/L, saturation current at vgs = vds = vdd
vvthd vth_drain 0 0.1
vvthg vth_gate 0 0
xvth vth_drain vth_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
vsat sat_drain 0 {vdd}
xsat sat_drain sat_drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
