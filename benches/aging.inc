* the copies need their own source currents, so any save list is cleared first
delete all

* fresh copy
dc vvthg 0.2 1.6 0.002
meas dc vth_fresh when i(vvthd)=-60u
set vth_fresh = $&vth_fresh
op
let sat = -i(vsat)
set sat_fresh = $&sat

* threshold through the kit's hook, its slope found from one trial step
alterparam sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc = 0.01
reset
dc vvthg 0.2 1.6 0.002
meas dc vth_trial when i(vvthd)=-60u
let hook = 0.025 * $vth_fresh * 0.01 / (vth_trial - $vth_fresh)
set hook = $&hook
alterparam sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc = $hook
reset
dc vvthg 0.2 1.6 0.002
meas dc vth_aged when i(vvthd)=-60u
let rise = 100 * (vth_aged / $vth_fresh - 1)
set vth_rise = $&rise

* mobility cut found on the copy by secant steps, the threshold shift included
op
let ratio = -i(vsat) / $sat_fresh
set mobility_old = 1
set ratio_old = $&ratio
let guess = 0.91 / ratio
set mobility = $&guess
let step = 0
repeat 6
  alter @m.xsat.msky130_fd_pr__nfet_g5v0d10v5[mulu0] = $mobility
  op
  let ratio = -i(vsat) / $sat_fresh
  let next = $mobility + (0.91 - ratio) * ($mobility - $mobility_old) / (ratio - $ratio_old)
  set mobility_old = $mobility
  set ratio_old = $&ratio
  set mobility = $&next
end
let cut = 100 * (1 - $ratio_old)
set sat_cut = $&cut
