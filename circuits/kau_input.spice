* kau_input: ac-coupled self-biased common-source stage on a quiet ground

* the feedback resistor is a subcircuit of its own so that the loop bench can break the loop there
.subckt kau_input rfin out on vdd vss vss_quiet
xamplifier rfin amplified in on vdd vss vss_quiet kau_input_amplifier
xfeedback amplified in vss kau_input_feedback

* restorer, two inverters
* the common-source output is not rail to rail at 0.4 vpp, and at ss_cold the schmitt trigger's
* low threshold is 0.46 V, so these square it for the trigger
* two, so that out is high while parked, as the amplifier's own output is
* the first's pfet is twice its nfet: three times settled 0.4 and 0.8 vpp at ss_cold bonded but
* left the duty servo creeping there, so the model bench's drive run never settled
xfirst_n first amplified vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xfirst_p first amplified vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsecond_n out first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsecond_p out first vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends kau_input

.subckt kau_input_amplifier rfin out in on vdd vss vss_quiet

* coupling, 2.5 pF: ten times the stage's input, so the gate keeps about 90% of the carrier
* two units, because the kit's MIM generator stops at 30 um
xcc1 rfin in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcc2 rfin in sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* the carrier arrives against the board's ground, and the switch current lifts the die's vss
* by 0.2 to 0.3 vpp through its bond wires, so the input device's source returns on its own
* bonded ground, which carries no other current
* the load resistor goes to the die's vdd, which moves with the die's vss through the
* decoupling, so out keeps no bounce against the rails of the schmitt trigger

* load, about 2 kohm: the current, about 0.35 mA, is set by the resistor whatever the
* threshold, where a cmos inverter at its trip point carried 30 uA at ss_cold
xrl vdd out vss sky130_fd_pr__res_high_po w=1.41 l=5

* input device, wide enough for moderate inversion, so it rests at 0.6 to 0.75 V inside
* the schmitt trigger's band
xmn out in tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22

* footer, half the input device: under 100 ohm at ss_cold, about 40 fF on on
* with the footer off the load holds out high, so no rising edge reaches the driver when on rises
xmfoot tail on vss_quiet vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

.ends kau_input_amplifier

.subckt kau_input_feedback out in vss

* about 20 kohm: the bias settles within about 100 ns of on, and out is barely loaded
xrf out in vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends kau_input_feedback
