* kau_board: coils, bond wires and pads of the amplifier as bonded

.subckt kau_board rfin die_rfin vss_quiet vdd_pa drain resonator trap trap_ground rfout vss

* every coil has the series loss for q 15 at 900 MHz on its whole inductance,
* its 1 nH bond wire counted in where it reaches a pad
* bare wires are 1 nH with 0.1 ohm

* carrier wire, and the input stage's quiet ground wire beside it
lrfin rfin rfin_wire 1n
rrfin rfin_wire die_rfin 0.1
lquiet vss_quiet quiet_wire 1n
rquiet quiet_wire vss 0.1

* feed coil, 5.25 nH in all
lfeed vdd_pa feed_loss 4.25n
rfeed feed_loss feed_wire 1.98
lfeed_wire feed_wire drain 1n

* series resonator coil, 31.8 nH in all
lseries_wire resonator series_wire 1n
lseries series_wire series_loss 30.8n
rseries series_loss match 12.0

* trap coil, 7 nH in all, and the trap's own ground wire, never the die's vss
* the ground wire's 1 nH adds to the trap's inductance
ltrap match trap_loss 6n
rtrap trap_loss trap_wire 2.64
ltrap_wire trap_wire trap 1n
lground trap_ground ground_wire 1n
rground ground_wire vss 0.1

* match series coil, on the board alone
lmatch match match_loss 2.28n
rmatch match_loss rfout 0.86

* pads to the board's ground; the supply, ground and enable pads are bonded in the
* package bench (benches/package.inc), where their wires are
cpad_rfin die_rfin vss 0.15p
cpad_quiet vss_quiet vss 0.15p
cpad_drain drain vss 0.15p
cpad_resonator resonator vss 0.15p
cpad_trap trap vss 0.15p
cpad_trap_ground trap_ground vss 0.15p

.ends kau_board
