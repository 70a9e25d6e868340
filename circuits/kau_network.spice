* kau_network: the load network's capacitors on the die

.subckt kau_network drain resonator trap trap_ground

* series resonator capacitor, with its 31.8 nH coil loaded q 2 at the 88 ohm drain load
* 0.99 pF rather than 1.10 pF, because the resonator pad's 0.15 pF lifts the node behind it
* the bottom plate on the drain, where its metal3 to substrate adds to the shunt
xc0 resonator drain sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* second-harmonic trap capacitor, series-resonant at 1.8 GHz with the 7 nH coil, its bond wire
* counted in, with the 1 nH ground wire in series and the trap pad across it
xct trap trap_ground sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5

.ends kau_network
