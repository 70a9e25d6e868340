kau_input carrier response at 0.8 and 0.3 vpp

.param period=1.1111n edge=100p flat={period/2-edge}
.param start=2n

vdd vdd 0 {vdd}
vdd_small vdd_small 0 {vdd}
vload vload 0 {vdd}
von on 0 {vdd}

* carrier, trapezoid from 50 ohm
* each source starts at its own mean, mid-rise, so the self-bias sees no step
vcarrier_0p8 source_0p8 0 pwl(0 0 {start} 0 {start+edge/2} 0.4 {start+edge/2+flat} 0.4
+ {start+1.5*edge+flat} -0.4 {start+period-edge/2} -0.4 {start+period} 0 r={start})
vcarrier_0p3 source_0p3 0 pwl(0 0 {start} 0 {start+edge/2} 0.15 {start+edge/2+flat} 0.15
+ {start+1.5*edge+flat} -0.15 {start+period-edge/2} -0.15 {start+period} 0 r={start})
rsource_0p8 source_0p8 rfin_0p8 50
rsource_0p3 source_0p3 rfin_0p3 50

xinput_0p8 rfin_0p8 out_0p8 on vdd 0 0 kau_input
xinput_0p3 rfin_0p3 out_0p3 on vdd_small 0 0 kau_input

* the driver as load, on a supply of its own so power_mw is the input stage alone
xload_0p8 out_0p8 gate_0p8 on vload 0 kau_driver
xload_0p3 out_0p3 gate_0p3 on vload 0 kau_driver

.control
set num_threads=1
save out_0p8 out_0p3 vdd i(vdd) i(vdd_small)
tran 2p 43.2n 0 2p

* window, 10 cycles after 25 to settle
let period = 1.1111e-9
let first = 2e-9 + 25 * period
let last = first + 10 * period
let half = v(vdd)[0] / 2
let ok = 1

let vrest = -1
meas tran vrest find v(out_0p8) at=1.5n > /dev/null
if vrest < 0
  let ok = 0
end

let energy = 0
meas tran energy integ i(vdd) from=$&first to=$&last > /dev/null
let energy_small = 0
meas tran energy_small integ i(vdd_small) from=$&first to=$&last > /dev/null
let power = -energy * v(vdd)[0] / (last - first) * 1e3
let power_small = -energy_small * v(vdd)[0] / (last - first) * 1e3
if energy >= 0 or energy_small >= 0
  let ok = 0
end

foreach amplitude 0p8 0p3

* levels, sampled just before each source edge
  let low = -1
  let high = 10
  let k = 0
  while k < 10
    let at_high = first + k * period - 60p
    let at_low = at_high + period / 2
    let sample_high = -1
    let sample_low = -1
    meas tran sample_high find v(out_$amplitude) at=$&at_high > /dev/null
    meas tran sample_low find v(out_$amplitude) at=$&at_low > /dev/null
    if sample_high < 0 or sample_low < 0
      let ok = 0
    end
    if sample_high < high
      let high = sample_high
    end
    if sample_low > low
      let low = sample_low
    end
    let k = k + 1
  end

* duty at vdd/2, rises counted from the window start and falls from the first rise
  let rise_first = -1
  meas tran rise_first when v(out_$amplitude)=$&half rise=1 td=$&first > /dev/null
  let rise_last = -1
  meas tran rise_last when v(out_$amplitude)=$&half rise=11 td=$&first > /dev/null
  let high_time = 0
  let k = 1
  while k <= 10
    let rise_k = -1
    let fall_k = -1
    meas tran rise_k when v(out_$amplitude)=$&half rise=$&k td=$&first > /dev/null
    meas tran fall_k when v(out_$amplitude)=$&half fall=$&k td=$&rise_first > /dev/null
    if rise_k < 0 or fall_k < 0
      let ok = 0
    end
    let high_time = high_time + fall_k - rise_k
    let k = k + 1
  end
  if rise_first < 0 or rise_last < 0
    let ok = 0
  end

* a missed or extra edge shows as a wrong span
  let span = rise_last - rise_first
  if abs(span / (10 * period) - 1) > 0.01
    let ok = 0
  end
  let duty = high_time / span
  let low_$amplitude = low
  let high_$amplitude = high
  let duty_$amplitude = duty
end

if ok > 0
  echo "vrest_v = $&vrest"
  echo "power_mw = $&power"
  echo "power_0p3_mw = $&power_small"
  echo "low_0p8_v = $&low_0p8"
  echo "high_0p8_v = $&high_0p8"
  echo "duty_0p8 = $&duty_0p8"
  echo "low_0p3_v = $&low_0p3"
  echo "high_0p3_v = $&high_0p3"
  echo "duty_0p3 = $&duty_0p3"
else
  echo "input: a measure failed, no figures"
end
.endc

.end
