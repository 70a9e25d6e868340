kauswitchamp power amplifier, fresh and with the aged switch
.include circuits/kauswitchamp.spice

* supplies, amplifier and 50 ohm load
.include benches/amplifier.inc

* carrier from its mean, as in the pa bench
vcarrier carrier 0 pulse(-0.4 0.4 -50p 100p 100p 455.6p 1.11111n)
rsource carrier rfin 50
ven en_source 0 {vdd}
ren en_source en 1k

.include benches/aging_copies.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set measured = ( v(rfout) v(rfin) v(carrier) v(xdut.drain) v(xdut.xcore.gate) i(vdd) i(vpa)
+ @r.xdut.xboard.rfeed[p] @r.xdut.xboard.rseries[p] @r.xdut.xboard.rtrap[p]
+ @r.xdut.xboard.rmatch[p] @r.xdut.xboard.rfeed[i] @r.xdut.xboard.rseries[i] )

* fresh amplifier
save $measured
tran 2p 111.2n 60n 2p
wrdata fresh.txt $measured

.include benches/aging.inc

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
