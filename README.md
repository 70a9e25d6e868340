# kauswitchamp

kauswitchamp is a 900 MHz class-E power amplifier for the transmitter of a
wireless sensor node on SKY130. It delivers 8 dBm or more into 50 ohm from a
1.35 to 1.65 V supply over -40 to 125 C, with a design target of 10 dBm at
typical and 1.5 V. It uses a finite DC-feed load network. A 5.25 nH feed coil
near resonance with the shunt capacitance replaces the usual choke, which
keeps the switch's off-state peak near 2.5 vdd instead of 3.56 vdd and lets
the wide switch's own drain capacitance be part of the shunt.

```
                            vdd                                     vdd_pa (board)
                             |                                        |
rfin ==||--[cs]--[inv]-[inv]--[schmitt]--[pulse]--[taper]--+          Lf
       Cc  |  kau_input          kau_driver                | gate     |
           Rf                                              +--[M1]-- drain --C0-- resonator ==Ls== match ==Lm== rfout (50 ohm)
       vss_quiet (own pad)                                      |     |  Csh                          |
en ---[kau_enable]--- on: input, driver, clamp on gate         vss   vss                              Lt
decoupling 400 pF from vdd to vss                                                     trap_ground --Ct-- trap
                                                                          (own pad)

-- on the die (kau_core, kau_network)   == Lf Ls Lt Lm on the board, bond wires counted in (kau_board)
```

The carrier from a 50 ohm source arrives through its bond wire and is
amplified by an AC-coupled, self-biased common-source stage whose device
returns on a quiet ground of its own pad and wire. Two inverters square it,
a Schmitt trigger restores its level, and the pulse former makes one pulse
from each rising edge (the squared carrier ANDed with a poly resistor and MIM
capacitor delay of its complement). A charge pump that senses the switch gate
sets the ramp's charging current, so the duty follows the switch gate itself
rather than the gate delays. A five-stage taper drives the 2.4 mm
thick-oxide switch. EN parks the switch with a clamp on its gate. The core
carries 400 pF of its own decoupling between vdd and vss, half of it behind
1.5 ohm to damp the supply wire's ring. The load network has a series
resonator of loaded Q 2, a 1.8 GHz trap as the shunt arm of an L-match, and a
series coil to 50 ohm. Its capacitors C0 and Ct are drawn on the die
(kau_network); its coils are on the board, each counting its 1 nH bond wire,
and the trap returns on a pad and wire of its own (kau_board, with 0.15 pF on
every pad). The top kauswitchamp joins kau_core, kau_network and kau_board.

## Results

The figures below are from the sign-off runs of `.ci/run` on a clean clone of
this version's circuits, layout and benches (`signoff run` on
signoff/kauswitchamp.toml, signoff/kau_core.toml, signoff/kau_network.toml and
signoff/kau_crossings.toml), taken before this table was written. The rows
that drive the whole amplifier ran on the drawn core, extracted by Magic with
its parallel fingers merged (`make merged`), and on the drawn network
capacitors as the sign-off extracts them, with the board model's coils, bond
wires and pads (circuits/kau_board.spice). The sign-off labels these rows
"configured", its label for a run in which every cell with a layout ran on its
extraction. The block rows ran on the block schematics, and the sign-off
labels them "schematic"; so does it the model rows, because the model bench
fits from the switch's schematic. The pa, aged, keyed, startup and model
benches hold the die's vdd and vss on ideal supplies; the package rows bond
them (benches/package.inc). The worst corner is given. Peak rows run at 1.65 V.

| row | limit | worst value | corner | netlist, as the sign-off labels it |
|---|---|---|---|---|
| pout | at least 8 dBm | 9.13 dBm | ss_hot | configured: extracted core and network |
| drain_eff | at least 35% | 49.4% | ss_hot | configured: extracted core and network |
| pae | at least 28% at tt | 30.9% | tt | configured: extracted core and network |
| peak | at most 4.5 V, mismatch at tt | 4.10 V | tt, sample 5 of 10 | configured: extracted core and network |
| peak_corners | at most 4.5 V | 4.17 V | ff_cold | configured: extracted core and network |
| peak_edges | at most 4.5 V | 4.17 V | ff_cold | configured: extracted core and network |
| h2 | at most -30 dBc | -40.4 dBc | ss_hot | configured: extracted core and network |
| aged_loss | at most 0.8 dB at ss_hot | 0.22 dB | ss_hot | configured: extracted core and network |
| supply | at most 50 mW at tt | 41.0 mW | tt | configured: extracted core and network |
| function_tt | at least 10 dBm at tt | 11.03 dBm | tt | configured: extracted core and network |
| keyed_off | at most -40 dBm | -134.0 dBm | ss_cold | configured: extracted core and network |
| startup | at most 1000 ns | 40.0 ns | ss_hot | configured: extracted core and network |
| stability | at least 45 deg | 100.3 deg | ss_cold | schematic: input stage |
| model | at most 0.5 dB | 0.28 dB | ss_cold | schematic: model fitted from block runs, against the extracted core and network |
| pae_stretch (stretch) | at least 40% at tt | 30.9%, missed | tt | configured: extracted core and network |
| model_aged (stretch) | at most 0.4 dB at ss_hot | 0.29 dB, met | ss_hot | schematic: model |

Output power by corner (pa, extracted core and network, ideal supplies):
11.03 dBm at tt, 9.13 at ss_hot, 9.31 at ss_cold and 12.48 at ff_cold.

Rows of the project's own configurations, from the same run:

| row | limit | worst value | corner | netlist, as the sign-off labels it |
|---|---|---|---|---|
| gate_stopped | at most 50 mV, mismatch at tt | 0.0001 mV | tt | configured: extracted core and network |
| gate_fall_tt | at most 60 ps at tt | 57.7 ps | tt | configured: extracted core and network |
| gate_fall_slow | at most 100 ps at ss | 81.8 ps | ss_hot | configured: extracted core and network |
| driver_static | at most 50 mV | 0.003 mV | ss_hot | configured: extracted core and network |
| parked_gate | at most 50 mV | 0.005 mV | ss_hot | configured: extracted core and network |
| network_h2 | at least 10 dB | 27.6 dB | ss_hot | configured: network capacitors extracted, board model |
| input_low | at most 0.135 V | 0.013 V | ss_hot | schematic: input stage |
| input_high | at least 1.215 V | 1.346 V | ss_hot | schematic: input stage |
| switch_isat | at least 105 mA at ss | 83.6 mA, missed | ss_hot | schematic: switch |
| package_pout | at least 8 dBm | 8.81 dBm | ss_hot | configured: extracted core and network, bonded |
| package_h2 | at most -30 dBc | -41.2 dBc | ff_cold | configured: extracted core and network, bonded |
| package_peak | at most 4.5 V | 4.10 V | ff_cold | configured: extracted core and network, bonded |
| package_ripple | at most 100 mV | 45.2 mV | ff_cold | configured: extracted core and network, bonded |
| drive_margin | at most 1 dB | 61.8 dB, missed | ss_cold | configured: extracted core and network, bonded |
| package_stopped | at most -40 dBm | -202.7 dBm | ff_cold | configured: extracted core and network, bonded |
| cold_pout | at least 8 dBm | 9.44 dBm | ss_cold_rc_low | configured: extracted core and network |
| cold_package_pout | at least 8 dBm | 9.13 dBm | ss_cold_rc_typical | configured: extracted core and network, bonded |

cold_pout and cold_package_pout run at ss, 1.35 V and -40 C with the kit's
resistors and capacitors low and typical (signoff/kau_crossings.toml), the
crossings at which the amplifier once stopped (doc/crossings.rst). They give
9.44 and 9.44 dBm on ideal supplies and 9.23 and 9.13 dBm bonded.

Bonded (package bench), the output at 0.8 Vpp is 10.68 dBm at tt, 8.81 at
ss_hot, 8.97 at ss_cold and 12.12 at ff_cold. At 0.4 Vpp it stays within
0.04 dB of that at tt, ss_hot and ff_cold, but at ss_cold the amplifier stops
(-52.9 dBm), so drive_margin is missed there. The package_h2 figure at
ss_cold, -42.0 dBc, is that of the 0.8 Vpp carrier; at 0.4 Vpp the second
harmonic is -47.5 dBc of a -52.9 dBm output. The attempts are in
doc/failures.rst, section "Drive margin at ss_cold".

The core's configuration ends SIGNOFF PASS: DRC and LVS pass on the core and
its four blocks, and its row pout_core gives 10.97 dBm at tt, 9.19 dBm at
ss_hot, 9.36 dBm at ss_cold and 12.26 dBm at ff_cold on the merged extraction
with the network's capacitors and the board model as schematics. The
network's configuration ends SIGNOFF PASS: DRC and LVS pass on kau_network,
and trap_rejection is 36.0 dB at tt, 27.6 dB at ss_hot and ss_cold and
31.0 dB at ff_cold on its extraction. The crossings' configuration ends
SIGNOFF PASS. The core's planted layout fault is caught by LVS, the
amplifier's planted driver fault, drawn in the layout as well as written in
the schematic, is caught by peak_edges on the drawn core, and its planted
feed-coil slip (42.5 nH for 4.25 nH of the feed coil on the board) by the
model row. The amplifier's configuration ends SIGNOFF OPEN with switch_isat
and drive_margin unmet. What is not met or not built stands in
signoff/pending, and each design failure is in doc/failures.rst. The layout
is pictured in doc/kau_core_layout.png and described in layout/kau_core.rst.
`.ci/run` on a clean clone with an empty HOME took 1404 s.

## Design values

| quantity | value | reason |
|---|---|---|
| on-duty at the switch threshold | 0.32 at tt, held by the driver's servo | in the ideal finite-feed solution tuned for 0.3, the peak stays at 2.56 to 2.68 vdd for a duty of 0.2 to 0.4 |
| feed inductance | 5.25 nH, Q 15 | w Lf / R = 0.33 with the shunt capacitance gives q = 1.1 |
| drain load | 88.0 + j21.5 ohm on the drawn capacitors as extracted (network bench, tt), 88.0 + j15.2 ohm on their schematic | the series resonator's own 12 ohm loss plus a match from 50 to 76 ohm, with the pads counted |
| shunt capacitance | 4.73 pF at 1.5 V (model bench, tt): 4.58 pF on the extracted core (1.19 pF switch by the switch bench on the schematic, 3.04 pF MIM in two 27.4 um units, 0.36 pF drawn drain wiring) and the 0.15 pF drain pad | w C R = 2.35 at 88 ohm, where a choke-fed design would allow only 0.36 pF |
| switch | nfet_g5v0d10v5, 2.4 mm in 96 fingers of 25 um (eight groups of twelve), L 0.5 um | saturation current at 1.35 V at the slow corners, and poly delay of about 8 ps a finger with contacts at both ends |
| load network on the die | C0 0.99 pF (22 um MIM), Ct 0.86 pF (20.5 um MIM) in kau_network | retuned with the pads: the series coil stays at 31.8 nH for a loaded Q of 2, the trap coil is 7 nH with a 1 nH ground wire of its own, and the match coil 2.28 nH |
| pads | 0.15 pF each, 0.6 pF on the four vss pads | the bonding of the architecture's section "The amplifier as it is bonded" |
| decoupling | 400 pF between vdd and vss, half behind 1.5 ohm | each switch turn-on draws 8 to 10 pC in under 100 ps; the damped half stops the ring with the 1 nH supply wire |
| core area | 97,327 um2 (408.33 by 238.355 um) | reported by the sign-off of the core, most of it the decoupling; binds nothing |
| network area | 1,397.8 um2 (49.22 by 28.40 um) | reported by the sign-off of the network |

## Set-up

The project needs ngspice 45, Magic 8.3, OpenVAF, the SKY130 PDK under
$PDK_ROOT (sky130A), GNU make, Python 3 with pip, and the sign-off command `signoff`,
which judges every row. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that
everything that failed is on signoff/pending. On a fresh machine, two commands
do all the set-up:

    make pa       # installs numpy, scipy, pytest and matplotlib, draws and extracts the core,
                  # compiles the model, runs the pa bench at tt
    make check    # runs the measurement and model tests

`make layout` draws the core and the network's capacitors from layout/ into
build/layout, and `make merged` extracts the core through `signoff extract`
(with the library of layout/extract.toml) and merges its parallel fingers into
build/merged/kau_core.spice, the netlist that the sign-off simulates.
`make picture` redraws doc/kau_core_layout.png with $PYTHON_EXE's KLayout
module. `make BENCH CORNER=ss_hot` runs any bench at one corner (pa, package, aged,
keyed, startup, loop, network, switch, driver, input, enable), and `make
signoff` runs the whole sign-off. `make carrier`, outside CI, runs the bonded
amplifier at nine carrier levels and at 863, 900 and 928 MHz at every corner
(benches/carrier.toml) and prints the lowest working level and the output
across the band (doc/datasheet.rst, section "Integration"). `make model` compiles the Verilog-A model
(model/kauswitchamp.va) with OpenVAF into build/model, and `signoff sim
signoff/kauswitchamp.toml model --corner tt` runs its bench at one corner.
`make sweep` runs the model's feed-inductance sweep with three transistor
checks (doc/sweep.rst), and `make plots` runs a short set of pa runs and
draws the datasheet's plots and its table of characteristics from the last
sign-off run and sweep (doc/datasheet.rst). `make crossings` runs the benches once at the
crossings of the ranges that the sign-off corners leave out, and ten mismatch
samples at ss_cold on the drawn core (doc/crossings.rst).
`.ci/run` installs what it uses, runs the tests and
the whole sign-off on every configuration in signoff/, and prints the pending
list.

## Benches

Each bench is a plain ngspice deck in benches/, and its Python post script in
kaumeas/ prints the figures. doc/benches.rst lists what each one shows and
its CPU time.

## Layout of the repository

| folder | content |
|---|---|
| circuits | one subcircuit a block, the drawn core kau_core, the drawn network capacitors kau_network, the board model kau_board and the top kauswitchamp |
| layout | one Magic Tcl script a block and the core's, the procedures they share (procs.tcl), the layout notes, the finger merge and the picture script |
| benches | ngspice decks, the bench list and the drawn cells shared by the configurations, and the configurations of the crossings and the mismatch run |
| kaumeas | the Python measurements that the benches' post scripts run, the model bench, the sweep and the plots |
| model | the Verilog-A model and the decks of the model bench's block runs |
| tests | measurement and netlist tests; tests/cases holds small inputs the project wrote, tests/faults the planted circuit and layout faults |
| signoff | the configurations of the amplifier, the core, the network and the crossings kept as rows, the locked limits and the pending list |
| doc | datasheet with its plots, design review, design failures, benches and CPU time, crossings, sweep |
