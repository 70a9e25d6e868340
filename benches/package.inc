* the die as bonded: vdd through one wire, vss through four to the paddle
* vdd_pa is a board node decoupled on the board
vsupply vdd_board 0 {vdd}
lvdd vdd_board vdd_wire 1n
rvdd vdd_wire vdd 0.1
vpa vdd_pa 0 {vdd}
lvss vss 0 0.25n
xdut rfin rfout en vdd vdd_pa vss 0 kauswitchamp
rload rfout 0 50
* pads of the supply, the four ground pads and the enable, 0.15 pF each to the board's ground
cpad_vdd vdd 0 0.15p
cpad_vss vss 0 0.6p
cpad_en en 0 0.15p
