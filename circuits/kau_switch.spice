* kau_switch: thick-oxide class-E switch with its MIM shunt capacitor

.subckt kau_switch drain gate vss

* switch, 2.4 mm in 48 fingers of 50 um
* width set by saturation current at vgs = 1.35 V at ss_hot (33 uA/um at vds = 1 V)
* it gives 84 mA there against a 72 mA peak, short of the 1.5x margin aimed for
* eight groups of six fingers, so that mismatch is drawn per group as it is in the layout
* diffusion per group: three shared drain strips, two inner and two edge source strips (estimated)
xm1 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=6 ad=93 as=110 pd=3.72 ps=104.4
xm2 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=6 ad=93 as=110 pd=3.72 ps=104.4
xm3 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=6 ad=93 as=110 pd=3.72 ps=104.4
xm4 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=6 ad=93 as=110 pd=3.72 ps=104.4
xm5 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=6 ad=93 as=110 pd=3.72 ps=104.4
xm6 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=6 ad=93 as=110 pd=3.72 ps=104.4
xm7 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=6 ad=93 as=110 pd=3.72 ps=104.4
xm8 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=6 ad=93 as=110 pd=3.72 ps=104.4

* shunt capacitor
* the finite-feed network wants about 4.9 pF in all at the drain (w C R = 2.5 at 90 ohm)
* the switch brings about 1.2 pF at vds = 1.5 V, the MIM the rest: 2 x 30 x 30 um at 2 fF/um2
xcsh1 drain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsh2 drain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* drain strap and shunt wiring, estimated
cwire_drain drain vss 60f

.ends kau_switch
