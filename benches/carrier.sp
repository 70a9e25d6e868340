kauswitchamp as bonded, at one carrier level and frequency
.include circuits/kauswitchamp.spice
.include benches/package.inc

.param carrier_vpp=0.8 carrier_hz=900e6
.param period={1/carrier_hz}
* the frequency as run, for the measurement
.csparam carrier_hz={carrier_hz}

* carrier from its mean behind 50 ohm on the board, 100 ps edges
vcarrier carrier 0 pulse({-carrier_vpp/2} {carrier_vpp/2} -50p 100p 100p {period/2-100p} {period})
rsource carrier rfin 50

ven en_source vss {vdd}
ren en_source en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)
tran 2p 118n 60n 2p
wrdata carrier.txt v(rfout)
print carrier_hz > carrier_hz.txt
.endc
.end
