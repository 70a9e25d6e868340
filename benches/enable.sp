kau_enable parking and release

vdd vdd 0 {vdd}
vpull vpull 0 {vdd}
vnext vnext 0 {vdd}

* en from the host's logic through 1 kohm, 1 ns edges
* en stays high for 280 ns because the input stage's settling bias couples into on for about 200 ns
ven source 0 pwl(0 0 20n 0 21n {vdd} 300n {vdd} 301n 0)
rsource source en 1k
xenable en on gate vdd 0 kau_enable

* switch gate, with the driver's last stage left high as 2 kohm to vdd
rpull vpull gate 2k
cgate gate 0 3.5p

* next stages: the input stage's footer and park, 30 fF for the driver's
* the input stage has a supply of its own, so power_uw is this cell alone
xinput rfin_idle out_idle on vnext 0 0 kau_input
rsource_idle rfin_idle 0 50
con_driver on 0 30f

* a second copy with en open
xenable_open en_open on_open gate_open vdd_open 0 kau_enable
vdd_open vdd_open 0 {vdd}
rpull_open vpull gate_open 2k
cgate_open gate_open 0 3.5p
con_open on_open 0 30f

.control
set num_threads=1
save en on xenable.onb gate on_open vdd i(vdd) i(ven)
tran 10p 330n 0 50p

let supply = v(vdd)[0]
let half = supply / 2
let ok = 1

* levels, parked before and after the active window
let gate_first = -1
let gate_last = -1
let on_parked = -1
let onb_parked = -1
let on_active = -1
let onb_active = -1
let gate_active = -1
let on_open_level = -1
meas tran gate_first find v(gate) at=18n > /dev/null
meas tran gate_last find v(gate) at=328n > /dev/null
meas tran on_parked find v(on) at=18n > /dev/null
meas tran onb_parked find v(xenable.onb) at=18n > /dev/null
meas tran on_active find v(on) at=298n > /dev/null
meas tran onb_active find v(xenable.onb) at=298n > /dev/null
meas tran gate_active find v(gate) at=298n > /dev/null
meas tran on_open_level find v(on_open) at=328n > /dev/null
if gate_first < -0.5 or gate_last < -0.5 or on_parked < -0.5 or onb_parked < -0.5
  let ok = 0
end
if on_active < -0.5 or onb_active < -0.5 or gate_active < -0.5 or on_open_level < -0.5
  let ok = 0
end
let gate_parked = max(gate_first, gate_last) * 1e3

* delays from the en pin
let en_rise = -1
let on_rise = -1
let en_fall = -1
let on_fall = -1
let gate_low = -1
meas tran en_rise when v(en)=$&half rise=1 > /dev/null
meas tran on_rise when v(on)=$&half rise=1 > /dev/null
meas tran en_fall when v(en)=$&half fall=1 > /dev/null
meas tran on_fall when v(on)=$&half fall=1 > /dev/null
meas tran gate_low when v(gate)=50m fall=1 td=$&en_fall > /dev/null
if en_rise < 0 or on_rise < 0 or en_fall < 0 or on_fall < 0 or gate_low < 0
  let ok = 0
end
let delay_on = (on_rise - en_rise) * 1e9
let delay_off = (on_fall - en_fall) * 1e9
let park_time = (gate_low - en_fall) * 1e9

* static power, and the pull-down current drawn from a high en
let current_parked = 1
let current_active = 1
let current_en = 1
meas tran current_parked avg i(vdd) from=5n to=18n > /dev/null
meas tran current_active avg i(vdd) from=270n to=298n > /dev/null
meas tran current_en avg i(ven) from=270n to=298n > /dev/null
if current_parked > 0.5 or current_active > 0.5 or current_en > 0.5
  let ok = 0
end
let power_parked = -current_parked * supply * 1e6
let power_active = -current_active * supply * 1e6
let power = max(power_parked, power_active)
let pulldown = -current_en * 1e6

if ok > 0
  echo "gate_parked_mv = $&gate_parked"
  echo "gate_active_v = $&gate_active"
  echo "on_parked_v = $&on_parked"
  echo "onb_parked_v = $&onb_parked"
  echo "on_active_v = $&on_active"
  echo "onb_active_v = $&onb_active"
  echo "on_open_v = $&on_open_level"
  echo "delay_on_ns = $&delay_on"
  echo "delay_off_ns = $&delay_off"
  echo "park_ns = $&park_time"
  echo "power_parked_uw = $&power_parked"
  echo "power_active_uw = $&power_active"
  echo "power_uw = $&power"
  echo "pulldown_ua = $&pulldown"
else
  echo "enable: a measure failed, no figures"
end
.endc

.end
