kauswitchamp load network, small signal
.include circuits/kau_network.spice

* the die's capacitors with the board's coils, wires and pads, driven at the drain
vpa vdd_pa 0 dc {vdd}
iin 0 drain dc 0 ac 1
rsource rfin 0 50
xnet series resonator trap trap_ground kau_network
vseries drain series 0
xboard rfin die_rfin quiet vdd_pa drain resonator trap trap_ground out 0 kau_board
rload out 0 50

.control
set num_threads=1
save drain out i(vseries)
ac lin 1 900e6 900e6
let vdrain = v(drain)
let zdrain = vdrain
let zload = vdrain / i(vseries)
let gain_f0 = abs(v(out) / vdrain)
let zload_re = real(zload)
let zload_im = imag(zload)
let zdrain_re = real(zdrain)
let zdrain_im = imag(zdrain)
echo "zload_re_ohm = $&zload_re"
echo "zload_im_ohm = $&zload_im"
echo "zdrain_re_ohm = $&zdrain_re"
echo "zdrain_im_ohm = $&zdrain_im"

ac lin 1 1800e6 1800e6
let gain_h2 = abs(v(out) / v(drain))
let rejection = 20 * log10(ac1.gain_f0 / gain_h2)
echo "h2_rejection_db = $&rejection"
.endc
.end
