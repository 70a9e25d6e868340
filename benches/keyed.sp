kauswitchamp keying, carrier stops and supply ramp
.include circuits/kauswitchamp.spice

* both supplies ramp up in 10 ns with EN already high
vdd vdd 0 pwl(0 0 10n {vdd})
vpa vdd_pa 0 pwl(0 0 10n {vdd})
xdut rfin rfout en vdd vdd_pa 0 0 kauswitchamp
rload rfout 0 50

* EN through the host's 1 kohm: falls at 80 ns, rises again at 130 ns
ven en_source 0 pwl(0 0 10n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd})
ren en_source en 1k

* carrier, 0.8 vpp open circuit behind 50 ohm
* stopped low until 30.85 ns, high from 180.3 to 330.3 ns, low from 380.85 to 530.85 ns
* the stops outlast the input stage's bias recovery, so the last restart starts from a settled bias
* every stop and restart falls on a flat part of the trapezoid, so the held level joins it without a step
vtone tone 0 pulse(-0.4 0.4 -50p 100p 100p 455.6p 1.11111n)
vrun run 0 pwl(0 0 30.85n 0 30.851n 1 180.3n 1 180.301n 0 330.3n 0 330.301n 1
+ 380.85n 1 380.851n 0 530.85n 0 530.851n 1)
vhold hold 0 pwl(0 -0.4 100n -0.4 100.001n 0.4 355n 0.4 355.001n -0.4)
bcarrier carrier 0 v = v(run) > 0.5 ? v(tone) : v(hold)
rsource carrier rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout xdut.drain xdut.xcore.gate i(vdd) i(vpa)
tran 4p 580n 0 4p
linearize
wrdata keyed.txt v(rfout) v(xdut.drain) v(xdut.xcore.gate) i(vdd) i(vpa)
.endc
.end
