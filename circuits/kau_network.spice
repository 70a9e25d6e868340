* kau_network: finite dc-feed class-E load network into 50 ohm

.subckt kau_network vdd_pa drain out vss

* coils are off-chip lumped models, each with its series loss for q = 15 at 900 MHz

* feed coil
* w lf / r = 0.33 at r = 90 ohm, tuned with the 4.9 pF shunt to q = 1.1 for d = 0.3,
* which keeps the ideal peak at 2.63 vdd and lets the wide switch's own capacitance fit
lfeed vdd_pa feed_loss 5.25n
rfeed feed_loss drain 1.98

* series resonator, loaded q 2 at 90 ohm, with 0.18 r of excess inductive reactance
xc0 drain series_mid sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
lseries series_mid series_loss 31.8n
rseries series_loss match 12.0

* second-harmonic trap as the l-match shunt arm
* series-resonant at 1.8 GHz, it is -105 ohm at 900 MHz, the shunt reactance that
* turns 50 ohm into 76 ohm with the series coil below, so that with the
* resonator's own 12 ohm the switch sees about 90 ohm
ltrap match trap_loss 6.21n
rtrap trap_loss trap_mid 2.34
xctrap trap_mid vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9

* l-match series coil
lmatch match match_loss 6.38n
rmatch match_loss out 2.40

.ends kau_network
