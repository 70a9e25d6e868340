kauswitchamp as bonded, at two carrier levels and with the carrier stopped
.include circuits/kauswitchamp.spice
.include benches/package.inc

* carrier behind 50 ohm on the board: 0.8 vpp for 100 periods, down to 0.4 vpp over the next 10,
* held there to period 180, then stopped at its mean
* the level moves symmetrically about the mean and the stop falls at a mean crossing, so the
* coupling capacitor sees no step
vtone tone 0 pulse(-0.5 0.5 -50p 100p 100p 455.6p 1.11111n)
vlevel level 0 pwl(0 0.8 111.111n 0.8 122.222n 0.4 199.9998n 0.4 199.9999n 0)
bcarrier carrier 0 v = v(tone) * v(level)
rsource carrier rfin 50

* enable from the host's logic on the die, through 1 kohm
ven en_source vss {vdd}
ren en_source en 1k

.include benches/threshold_copy.inc

.control
set num_threads=1

.include benches/threshold.inc

set wr_singlescale
set wr_vecnames
set measured = ( v(rfout) v(rfin) v(carrier) v(xdut.drain) v(xdut.xcore.gate) v(vdd) v(vss)
+ i(vsupply) i(vpa) )
save $measured
tran 2p 300n 60n 2p
wrdata package.txt $measured
.endc
.end
