kauswitchamp load network at the carrier, for the model
vpa vdd_pa 0 dc {vdd}
iin 0 drain dc 0 ac 1
rsource rfin 0 50
vseries drain series 0
xnetwork series resonator trap trap_ground kau_network
xboard rfin die_rfin quiet vdd_pa drain resonator trap trap_ground out 0 kau_board
rload out 0 50

.control
set num_threads=1
ac lin 1 900e6 900e6

* the drive splits into the feed coil, the series branch and the drain pad
let omega = 2 * pi * 900e6
let feed = i(vpa)
let series = i(vseries)
let pad = 1 - feed - series
let zfeed = v(drain) / feed
let zseries = v(drain) / series
let into = 0.5 * (real(v(drain)) * real(series) + imag(v(drain)) * imag(series))
let delivered = 0.5 * (real(v(out)) ^ 2 + imag(v(out)) ^ 2) / 50

let lfeed = 1e9 * imag(zfeed) / omega
let rfeed = real(zfeed)
let resistance = real(zseries)
let reactance = imag(zseries)
let gain = delivered / into
let cpad = 1e12 * imag(pad / v(drain)) / omega
echo "lfeed_nh = $&lfeed"
echo "rfeed_ohm = $&rfeed"
echo "rload_ohm = $&resistance"
echo "xseries_ohm = $&reactance"
echo "gain = $&gain"
echo "cpad_pf = $&cpad"
.endc
.end
