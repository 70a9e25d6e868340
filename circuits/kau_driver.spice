* kau_driver: edge-triggered pulse former and tapered gate driver

.subckt kau_driver in gate on vdd vss

* every cwire capacitor is an estimated wire load

* schmitt trigger, 0.36 V of hysteresis centred on the input stage's rest
* with the carrier stopped the input stage sits at its own trip point (0.61 to 0.78 V over the
* corners), inside the band, so this stage holds a rail and the pulse former sees no edge
xschmitt_n1 schmitt_n in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xschmitt_n2 schmitt in schmitt_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xschmitt_n3 vdd schmitt schmitt_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xschmitt_p1 schmitt_p in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xschmitt_p2 schmitt in schmitt_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xschmitt_p3 vss schmitt schmitt_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsquare_n squared schmitt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsquare_p squared schmitt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_squared squared vss 5f
xsquare_b_n squared_b squared vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xsquare_b_p squared_b squared vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
cwire_squared_b squared_b vss 5f

* pulse-width delay
* the ramp is pulled straight down while squared is low and rises through the poly resistor
* once squared rises, so every pulse, the first after an idle period too, starts from the same level
xramp_p ramp_head squared_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xramp_r ramp_head ramp vss sky130_fd_pr__res_high_po w=0.35 l=0.7
xramp_n ramp squared_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xramp_c ramp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlate_n late ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate_p late ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_late late vss 3f

* pulse, squared and not yet late, gated by on
xpulse_n1 pulse_b squared pulse_1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_n2 pulse_1 late pulse_2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_n3 pulse_2 on vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_p1 pulse_b squared vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_p2 pulse_b late vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpulse_p3 pulse_b on vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cwire_pulse pulse_b vss 5f

* taper, five stages of about three into the 4 pF switch gate
* a steeper taper left the slow corners unable to pass a short pulse at all
xstage1_n stage1 pulse_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstage1_p stage1 pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire_stage1 stage1 vss 5f
xstage2_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xstage2_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74
cwire_stage2 stage2 vss 10f
xstage3_n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=43.5 ps=54.4
xstage3_p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.17 pd=70.2 ps=81.8
cwire_stage3 stage3 vss 20f
xstage4_n stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127.0 ps=137.6
xstage4_p stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29.0 as=30.45 pd=212.0 ps=222.6
cwire_stage4 stage4 vss 40f

* last stage, a wide pfet so the short pulse reaches the rail at ss_cold
xfinal_n gate stage4 vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
xfinal_p gate stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.15 nf=144 ad=104.4 as=105.85 pd=761.6 ps=772.2
cwire_gate gate vss 80f

.ends kau_driver
