* kau_input: ac-coupled self-biased inverter

* the feedback resistor is a subcircuit of its own so that the loop bench can break the loop there
.subckt kau_input rfin out on vdd vss
xamplifier rfin out in on vdd vss kau_input_amplifier
xfeedback out in vss kau_input_feedback
.ends kau_input

.subckt kau_input_amplifier rfin out in on vdd vss

* coupling, 2.5 pF: ten times the inverter's input, so the gate keeps about 90% of the carrier
* two units, because the kit's MIM generator stops at 30 um
xcc1 rfin in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcc2 rfin in sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* inverter, 48/96 um in 3 um fingers
* the pfet sets the high level at ss_cold, and more width stops helping at about this size
* p/n stays 2 because the driver's first stage is designed around this trip point
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=105.28 ps=111.86
xmn out in tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22

* footer, half the nfet: under 100 ohm at ss_cold, about 40 fF on on
xmfoot tail on vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* park, holds out high while the footer is off
* high rather than low, so that no rising edge reaches the driver when on rises
xmpark out on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58


.ends kau_input_amplifier

.subckt kau_input_feedback out in vss

* about 20 kohm: the bias settles within about 100 ns of on, and out is barely loaded
xrf out in vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends kau_input_feedback
