kauswitchamp power amplifier, carrier-steady operation
.include circuits/kauswitchamp.spice

* supplies, amplifier and 50 ohm load
.include benches/amplifier.inc

* carrier, 0.8 vpp open circuit behind 50 ohm
* the source starts mid-edge at its own mean, so the coupling capacitor
* begins at the carrier-steady bias instead of recovering from a rail
vcarrier carrier 0 pulse(-0.4 0.4 -50p 100p 100p 455.6p 1.11111n)
rsource carrier rfin 50

* enable held high through the host's 1 kohm
ven en_source 0 {vdd}
ren en_source en 1k

.include benches/threshold_copy.inc

.control
set num_threads=1

.include benches/threshold.inc

set wr_singlescale
set wr_vecnames
set measured = ( v(rfout) v(rfin) v(carrier) v(xdut.drain) v(xdut.xcore.gate) i(vdd) i(vpa)
+ @r.xdut.xboard.rfeed[p] @r.xdut.xboard.rseries[p] @r.xdut.xboard.rtrap[p]
+ @r.xdut.xboard.rmatch[p] @r.xdut.xboard.rfeed[i] @r.xdut.xboard.rseries[i] )
save $measured
tran 2p 111.2n 60n 2p
wrdata pa.txt $measured
.endc
.end
