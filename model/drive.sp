kauswitchamp core into a plain drain load
vdd vdd 0 {vdd}
vload load_supply 0 {vdd}
* about the load that the network presents at the drain
rload load_supply drain 90
xcore rfin en drain vdd 0 0 kau_core

* carrier from its mean and enable, as in the pa bench
vcarrier carrier 0 pulse(-0.4 0.4 -50p 100p 100p 455.6p 1.11111n)
rsource carrier rfin 50
ven en_source 0 {vdd}
ren en_source en 1k

.include benches/threshold_copy.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include benches/threshold.inc

save v(xcore.gate) i(vdd)
tran 2p 111.2n 60n 2p
wrdata drive.txt v(xcore.gate) i(vdd)
.endc
.end
