kauswitchamp start-up from EN with the carrier running
.include circuits/kauswitchamp.spice

* supplies, amplifier and 50 ohm load
.include benches/amplifier.inc

* carrier from its mean, as in the pa bench
vcarrier carrier 0 pulse(-0.4 0.4 -50p 100p 100p 455.6p 1.11111n)
rsource carrier rfin 50

* EN rises at 20 ns through the host's 1 kohm
ven en_source 0 pwl(0 0 20n 0 21n {vdd})
ren en_source en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout
tran 8p 1.1u 0 8p
linearize
wrdata startup.txt v(rfout)
.endc
.end
