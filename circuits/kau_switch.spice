* kau_switch: thick-oxide class-E switch with its MIM shunt capacitor

.subckt kau_switch drain gate vss

* switch, 2.4 mm in 96 fingers of 25 um, eight groups of twelve as drawn
* width set by saturation current at vgs = 1.35 V at ss_hot (33 uA/um at vds = 1 V)
* 25 um fingers contacted at both ends keep each finger's poly rc near 8 ps,
* because the kit's model has no gate resistance and extraction does not show it
* diffusion per group: six inner drain strips, five inner and two edge source strips,
* perimeters with the gate edge as magic writes them (estimated until extracted)
xm1 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
xm2 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
xm3 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
xm4 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
xm5 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
xm6 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
xm7 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
xm8 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1

* shunt capacitor
* the finite-feed network wants about 4.9 pF in all at the drain (w C R = 2.5 at 90 ohm)
* the switch brings about 1.2 pF at vds = 1.5 V and the drawn drain wiring about 0.6 pF,
* so the MIM is the rest: 2 x 27.4 x 27.4 um at 2 fF/um2
xcsh1 drain vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcsh2 drain vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends kau_switch
