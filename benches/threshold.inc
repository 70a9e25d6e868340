* switch threshold at 0.2 uA per um
dc vthg 0.2 1.4 0.005
meas dc vth_v when i(vthd)=-5u
if vth_v > 0
  echo "vth_v = $&vth_v"
else
  echo "threshold search failed"
end
