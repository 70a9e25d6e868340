* kau_enable: en buffer and switch gate clamp

.subckt kau_enable en on gate vdd vss

* pull-down, four long devices in series
* about 1 uA from a high en (2 uA at ff_cold), and an open en reads low
* stacked l=8 rather than one longer device, because at l=20 the ss models give milliamps
xmpull1 en vdd pull1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull2 pull1 vdd pull2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull3 pull2 vdd pull3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull4 pull3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer
xmp1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* on drives the input stage's footer and the driver, about 100 fF with wiring
xmp2 on enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmn2 on enb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* onb follows on, so the clamp lets go after on rises and engages after on falls
xmp3 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmn3 onb on vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clamp, 40 um: about 40 ohm at ss_hot, so 25 mV on a gate pulled up by 2 kohm
xmclamp gate onb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.ends kau_enable
