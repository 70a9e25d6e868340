kauswitchamp switch conductance for the model, fresh and aged
* conductance of the whole switch against gate voltage at a few drain voltages
vchord chord 0 0.1
vgate gate 0 0
xswitch chord gate 0 kau_switch

* on-resistance against temperature
vwarm warm_drain 0 0.1
vwarm_gate warm_gate 0 {vdd}
xwarm warm_drain warm_gate 0 kau_switch

.include benches/aging_copies.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vgate 0 2 0.01 vchord 0.05 2 0.05
wrdata fresh.txt v(gate) v(chord) i(vchord)

.include benches/aging.inc

* aged switch, the calibrated mobility on each of its groups
foreach group 1 2 3 4 5 6 7 8
  alter @m.xswitch.xm{$group}.msky130_fd_pr__nfet_g5v0d10v5[mulu0] = $mobility_old
end
dc vgate 0 2 0.01 vchord 0.05 2 0.05
wrdata aged.txt v(gate) v(chord) i(vchord)

* temperature exponent of the fresh on-resistance, 27 C to 77 C
alterparam sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc = 0
reset
option temp=27
op
let cool = -i(vwarm)
set cool = $&cool
option temp=77
op
let exponent = ln($cool / -i(vwarm)) / ln(350.15 / 300.15)
echo "ron_texp = $&exponent"

echo "vth_rise_pct = $vth_rise"
echo "sat_cut_pct = $sat_cut"
echo "mulu0 = $mobility_old"
.endc
.end
