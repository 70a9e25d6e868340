* kauswitchamp: 900 MHz finite dc-feed class-E power amplifier, as bonded

* rfin, rfout, vdd_pa and ground are board nodes, en, vdd and vss the die's pins
* the trap returns on its own wire to the board's ground, because the switch current
* lifts the die's vss through its wires
.subckt kauswitchamp rfin rfout en vdd vdd_pa vss ground
xcore die_rfin en drain vdd vss vss_quiet kau_core
xnetwork drain resonator trap trap_ground kau_network
xboard rfin die_rfin vss_quiet vdd_pa drain resonator trap trap_ground rfout ground kau_board
.ends kauswitchamp
