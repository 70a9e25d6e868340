kau_input loop gain at the feedback resistor

vdd vdd 0 {vdd}
vload vload 0 {vdd}
von on 0 {vdd}
vcarrier source 0 0
rsource source rfin 50

* loop broken between the amplifier's output and the feedback resistor
* voltage and current injection in turn (Middlebrook), so the resistor still loads the output
xamplifier rfin out in on vdd 0 0 kau_input_amplifier
vinject break out dc 0 ac 1
iinject 0 break dc 0 ac 0
xfeedback break in 0 kau_input_feedback

* the restorer's first inverter as load, on a supply of its own
xload_n first out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p first out vload vload sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the whole cell, closed, to show that the break keeps its operating point
vcarrier_closed source_closed 0 0
rsource_closed source_closed rfin_closed 50
xclosed rfin_closed out_closed on vdd 0 0 kau_input
xload_closed out_closed gate_closed on vload 0 kau_driver

.control
set num_threads=1
save out break xclosed.amplified i(vinject)
op
ac dec 40 1k 100g
alter @iinject[acmag]=1
alter @vinject[acmag]=0
ac dec 40 1k 100g

let bias_error = abs(op1.v(out) - op1.v(xclosed.amplified))
let voltage_ratio = -ac1.v(out) / ac1.v(break)
let driver_current = -i(vinject)
let current_ratio = -driver_current / (1 + driver_current)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain) * 180 / pi

* exactly one crossing of 0 dB, falling, or no figure
let above = gain_db gt 0
let crossings = 0
let k = 1
while k < length(above)
  if above[k] ne above[k - 1]
    let crossings = crossings + 1
  end
  let k = k + 1
end

let ugf = -1
let phase_at_ugf = 999
meas ac ugf when gain_db=0 fall=1 > /dev/null
meas ac phase_at_ugf find phase_deg when gain_db=0 fall=1 > /dev/null
if bias_error < 1m and crossings = 1 and above[0] > 0 and ugf > 0 and phase_at_ugf < 999
  let pm = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "loop: bias moved at the break, or no single unity-gain crossing; no figures"
end
.endc

.end
