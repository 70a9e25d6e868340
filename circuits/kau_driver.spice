* kau_driver: edge-triggered pulse former and tapered gate driver

.subckt kau_driver in gate on vdd vss


* schmitt trigger, 0.31 to 0.51 V of hysteresis over the corners
* with the carrier stopped this stage holds a rail, so the pulse former sees no edge
* two fingers a device, and as many in the squaring inverter: with one, the stacked pfets lifted
* the drawn output so late at ss_cold (1.35 V, -40 C) that squared and squared_b were runts
* and the ramp never reset
* the pfets are low-threshold: standard ones sit near threshold at ss and -40 C, where their slow
* rise against the hysteresis pfet left the output high for under a third of the period and no
* time to reset the ramp; at L 0.35 they gain little when hot
xschmitt_n1 schmitt_n in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xschmitt_n2 schmitt in schmitt_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xschmitt_n3 vdd schmitt schmitt_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xschmitt_p1 schmitt_p in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xschmitt_p2 schmitt in schmitt_p vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xschmitt_p3 vss schmitt schmitt_p vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
xsquare_n squared schmitt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsquare_p squared schmitt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsquare_b_n squared_b squared vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xsquare_b_p squared_b squared vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* pulse-width delay
* the ramp is pulled straight down while squared is low and rises through the poly resistor
* once squared rises, so every pulse, the first after an idle period too, starts from the same level
* the 32 um pfet sets the charging current from the servo's control voltage, and the 5.5 um square
* MIM sets the shortest pulse, long enough to pass the taper at ss_cold, short enough for ss_hot
* the always-on 1 um pfet alone still ends a pulse if the control ever sits high, so a static high
* input never holds the switch on
xramp_s ramp_source control vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xramp_f ramp_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_p ramp_head squared_b ramp_source vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xramp_r ramp_head ramp vss sky130_fd_pr__res_high_po w=0.35 l=0.7
xramp_n ramp squared_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xramp_c ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* late and started
* started's pfet is twice late's for its long track to the nand: its slow rise otherwise ate into
* the squared carrier's high phase, which bounds each pulse, and at ss and -40 C with the kit's
* resistors low the pulses ran wide and narrow in turn
xlate_n late ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate_p late ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart_n started squared_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_p started squared_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* servo bias, about 20 uA at tt
* the always-on pfet in the diode leg matches the switch in the charging leg
xbias_r vdd bias_n vss sky130_fd_pr__res_high_po w=0.35 l=36
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_n bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_on mirror_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmirror_p bias_p bias_p mirror_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* carrier watch
* each timer charges through its poly resistor while squared holds one level and is reset by the
* other, and trips 1.8 ns (ff_cold) to 4.1 ns (ss_cold) after the last edge, well past a half period
xhigh_p high_head squared_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_r high_head high_time vss sky130_fd_pr__res_high_po w=0.35 l=19
xhigh_n high_time squared_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_c high_time vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlow_p low_head squared vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_r low_head low_time vss sky130_fd_pr__res_high_po w=0.35 l=19
xlow_n low_time squared vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_c low_time vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* charge enable, awake and on
xawake_n1 awake high_time vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xawake_n2 awake low_time vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xawake_p1 awake_1 high_time vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xawake_p2 awake low_time awake_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcharge_n1 charge_b on charge_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcharge_n2 charge_1 awake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcharge_p1 charge_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge_p2 charge_b awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* duty servo charge pump
* the control node charges with the bias current while enabled and awake, and discharges while the
* switch gate is high through the 1.5 times mirror behind the sense device and through the tracking
* device, so it settles where the two charges balance over a period
* the mirror alone would hold the duty nearly equal at every corner, and the tracking device, which
* follows the switch's own drive, lets the slow corners settle near 0.32 to 0.35 to keep their output
* power; with 1.75 times the drawn core settled at 0.30 at ss_cold, where the switch's slow edges
* left it 7.9 dBm
* while parked or stopped the 4 um long nfet bleeds the control down, so the first pulses after a
* restart are short and the servo widens them within about 20 ns
xpump_on pump_up charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpump_p control bias_p pump_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpump_n control bias_n pump_sink vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpump_sense pump_sink gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpump_track control gate vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpump_rest control charge_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcontrol_c control vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* pulse, started and not yet late, gated by on
xpulse_n1 pulse_b started pulse_1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_n2 pulse_1 late pulse_2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_n3 pulse_2 on vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_p1 pulse_b started vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_p2 pulse_b late vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_p3 pulse_b on vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* taper, five stages of about three into the 4 pF switch gate
* a steeper taper left the slow corners unable to pass a short pulse at all
xstage1_n stage1 pulse_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstage1_p stage1 pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstage2_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xstage2_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74
xstage3_n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=43.5 ps=54.4
xstage3_p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.17 pd=70.2 ps=81.8
xstage4_n stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127.0 ps=137.6
xstage4_p stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29.0 as=30.45 pd=212.0 ps=222.6

* last stage, a wide pfet so the short pulse reaches the rail at ss_cold, and an nfet wide enough
* that the servo's short first pulses still fall within 60 ps at tt with 2 ps to spare on the drawn core,
* as many fingers as the pfets above it
xfinal_n gate stage4 vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
xfinal_p gate stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.15 nf=144 ad=104.4 as=105.85 pd=761.6 ps=772.2

.ends kau_driver
