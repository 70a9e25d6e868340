kauswitchamp power amplifier, fresh and with the aged switch
.include circuits/kauswitchamp.spice

* supplies, amplifier and 50 ohm load
.include benches/amplifier.inc

* carrier from its mean, as in the pa bench
vcarrier carrier 0 pulse(-0.4 0.4 -50p 100p 100p 455.6p 1.11111n)
rsource carrier rfin 50
ven en_source 0 {vdd}
ren en_source en 1k

* two copies of one switch group
* threshold at vds = 0.1 V by 0.1 uA x W/L, saturation current at vgs = vds = vdd
vvthd vth_drain 0 0.1
vvthg vth_gate 0 0
xvth vth_drain vth_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1
vsat sat_drain 0 {vdd}
xsat sat_drain sat_drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=93 as=101.5 pd=307.4 ps=358.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set measured = ( v(rfout) v(rfin) v(carrier) v(xdut.drain) v(xdut.xcore.gate) i(vdd) i(vpa)
+ @r.xdut.xnetwork.rfeed[p] @r.xdut.xnetwork.rseries[p] @r.xdut.xnetwork.rtrap[p]
+ @r.xdut.xnetwork.rmatch[p] @r.xdut.xnetwork.rfeed[i] @r.xdut.xnetwork.rseries[i] )

* fresh copy
dc vvthg 0.2 1.6 0.002
meas dc vth_fresh when i(vvthd)=-60u
set vth_fresh = $&vth_fresh
op
let sat = -i(vsat)
set sat_fresh = $&sat

* fresh amplifier
save $measured
tran 2p 111.2n 60n 2p
wrdata fresh.txt $measured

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

* aged amplifier, every thick-oxide device that the netlist holds
* the list is written in by the command from the netlist, because extracted devices are renumbered
* each value is read back, so a device the alter missed shows in the spread
let devices = 0
let spread = 0
foreach device $switch_devices
  alter @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[mulu0] = $mobility_old
  let applied = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[mulu0]
  let spread = max(spread, abs(applied - $mobility_old))
  let devices = devices + 1
end
set devices = $&devices
set spread = $&spread
save $measured
tran 2p 111.2n 60n 2p
wrdata aged.txt $measured

echo "vth_fresh_v = $vth_fresh"
echo "vth_rise_pct = $vth_rise"
echo "sat_cut_pct = $sat_cut"
echo "mulu0 = $mobility_old"
echo "aged_devices = $devices"
echo "mulu0_spread = $spread"
.endc
.end
