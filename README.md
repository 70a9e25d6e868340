# kauswitchamp

kauswitchamp is a 900 MHz class-E power amplifier for the transmitter of a
wireless sensor node on SKY130. It delivers 8 dBm or more into 50 ohm from a
1.35 to 1.65 V supply over -40 to 125 C, with a design target of 10 dBm at
typical and 1.5 V. It uses a finite DC-feed load network. A 5.25 nH feed coil
near resonance with the shunt capacitance replaces the usual choke, which
keeps the switch's off-state peak near 2.5 vdd instead of 3.56 vdd and lets
the wide switch's own drain capacitance be part of the shunt.

```
            vdd                                                   vdd_pa
             |                                                       |
rfin ---||--[inv]--+--[schmitt]--[pulse]--[taper]--+ gate           Lf
        Cc    |    |  kau_driver                   |                 |
             Rf    |                               |  [M1] ===+====== drain --C0--L0--+--Lm-- rfout (50 ohm)
              +----+  kau_input                   |   |  Csh                   Lt
en ---[kau_enable]--- on ---> input, driver; clamp on gate                        Ct
                                                      vss                         vss
```

The carrier from a 50 ohm source is squared by an AC-coupled self-biased
inverter. A Schmitt trigger restores its level, and the pulse former makes one
pulse from each rising edge (the squared carrier ANDed with a poly resistor
and MIM capacitor delay of its complement). A charge pump that senses the
switch gate sets the ramp's charging current, so the duty follows the switch
gate itself rather than the gate delays. A five-stage taper drives the
2.4 mm thick-oxide switch. The load network has a series resonator of loaded
Q 2, a 1.8 GHz trap as the shunt arm of an L-match, and a series coil to
50 ohm. EN parks the switch with a clamp on its gate.

## Results

The figures below are from the sign-off runs of `.ci/run` on a clean clone of
this version's circuits, layout and benches (`signoff run` on
signoff/kauswitchamp.toml and signoff/kau_core.toml), taken before this table
was written. The rows that drive the whole amplifier ran on the drawn core,
extracted by Magic with its parallel fingers merged (`make merged`), with the
load network, which is off the die, as its schematic; the sign-off's table
labels these rows "schematic" because of that network cell, and the run
folders' netlists hold the extracted core. The block rows ran on the block
schematics. The worst corner is given. Peak rows run at 1.65 V.

| row | limit | worst value | corner | netlist |
|---|---|---|---|---|
| pout | at least 8 dBm | 8.57 dBm | ss_cold | extracted core |
| drain_eff | at least 35% | 49.4% | ss_hot | extracted core |
| pae | at least 28% at tt | 31.1% | tt | extracted core |
| peak | at most 4.5 V, mismatch at tt | 4.12 V | tt, sample 7 of 10 | extracted core |
| peak_corners | at most 4.5 V | 4.25 V | ff_cold | extracted core |
| peak_edges | at most 4.5 V | 4.27 V | ff_cold | extracted core |
| h2 | at most -30 dBc | -37.3 dBc | ff_cold | extracted core |
| aged_loss | at most 0.8 dB at ss_hot | 0.29 dB | ss_hot | extracted core |
| supply | at most 50 mW at tt | 39.7 mW | tt | extracted core |
| function_tt | at least 10 dBm at tt | 10.93 dBm | tt | extracted core |
| keyed_off | at most -40 dBm | -138.7 dBm | ss_hot | extracted core |
| startup | at most 1000 ns | 70.0 ns | ss_cold | extracted core |
| stability | at least 45 deg | 90.6 deg | ss_cold | input stage schematic |
| model | at most 0.5 dB | 0.35 dB | tt | model against extracted core |
| pae_stretch (stretch) | at least 40% at tt | 31.1%, missed | tt | extracted core |
| model_aged (stretch) | at most 0.4 dB at ss_hot | 0.39 dB, met | ss_hot | model |

Output power by corner (pa, extracted core): 10.93 dBm at tt, 8.96 at
ss_hot, 8.57 at ss_cold and 12.50 at ff_cold, with duties at the switch
threshold of 0.30, 0.35, 0.32 and 0.28 and the drain at 0.66, 0.64, 0.68 and
0.88 V when the switch turns on.

Rows of the project's own configuration, from the same run:

| row | limit | worst value | corner | netlist |
|---|---|---|---|---|
| gate_stopped | at most 50 mV, mismatch at tt | 0.0001 mV | tt | extracted core |
| gate_fall_tt | at most 60 ps at tt | 57.9 ps | tt | extracted core |
| gate_fall_slow | at most 100 ps at ss | 82.6 ps | ss_cold | extracted core |
| driver_static | at most 50 mV | 0.003 mV | ss_hot | extracted core |
| parked_gate | at most 50 mV | 0.005 mV | ss_hot | extracted core |
| network_h2 | at least 10 dB | 29.5 dB | ff_cold | network schematic |
| input_low | at most 0.135 V | 0.006 V | ss_hot | input stage schematic |
| input_high | at least 1.215 V | 1.340 V | ss_cold | input stage schematic |
| switch_isat | at least 105 mA at ss | 83.6 mA, missed | ss_hot | switch schematic |

The core's own configuration ends SIGNOFF PASS: DRC and LVS pass on the core
and its four blocks, and its row pout_core gives 10.92 dBm at tt, 8.96 dBm at
ss_hot, 8.58 dBm at ss_cold and 12.47 dBm at ff_cold on Magic's unmerged
extraction. Its planted layout fault is caught by LVS, and the amplifier's
planted driver fault, drawn in the layout as well as written in the schematic,
is caught by peak_edges on the drawn core, and its planted feed-coil slip
(52.5 nH for 5.25 nH) by the model row. The amplifier's configuration ends
SIGNOFF OPEN with switch_isat unmet. What is not met or not
built stands in signoff/pending, and each design failure is in
doc/failures.rst. The layout is pictured in doc/kau_core_layout.png and
described in layout/kau_core.rst.

## Design values

| quantity | value | reason |
|---|---|---|
| on-duty at the switch threshold | 0.30 at tt, held by the driver's servo | in the ideal finite-feed solution tuned for 0.3, the peak stays at 2.56 to 2.68 vdd for a duty of 0.2 to 0.4 |
| feed inductance | 5.25 nH, Q 15 | w Lf / R = 0.33 with the shunt capacitance gives q = 1.1 |
| drain load | 88 ohm, +16 ohm reactive | the series resonator's own 12 ohm loss plus a match from 50 to 76 ohm |
| shunt capacitance | 4.58 pF at 1.5 V on the extracted core (model bench, tt): 1.19 pF switch (switch bench, schematic), 3.04 pF MIM (two 27.4 um units), 0.36 pF drawn drain wiring | w C R = 2.3 at 88 ohm, where a choke-fed design would allow only 0.36 pF |
| switch | nfet_g5v0d10v5, 2.4 mm in 96 fingers of 25 um (eight groups of twelve), L 0.5 um | saturation current at 1.35 V at the slow corners, and poly delay of about 8 ps a finger with contacts at both ends |
| core area | 29,687 um2 (404.2 by 73.4 um) | reported by the sign-off of the core, binds nothing |

## Set-up

The project needs ngspice 45, Magic 8.3, OpenVAF, the SKY130 PDK under
$PDK_ROOT (sky130A), GNU make, Python 3 with pip, and the sign-off command `signoff`,
which judges every row. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that
everything that failed is on signoff/pending. On a fresh machine, two commands
do all the set-up:

    make pa       # installs numpy, scipy, pytest and matplotlib, draws and extracts the core,
                  # compiles the model, runs the pa bench at tt
    make check    # runs the measurement and model tests

`make layout` draws the core from layout/ into build/layout, and `make merged`
extracts it through `signoff extract` and merges its parallel fingers into
build/merged/kau_core.spice, the netlist that the sign-off simulates.
`make picture` redraws doc/kau_core_layout.png with $PYTHON_EXE's KLayout
module. `make BENCH CORNER=ss_hot` runs any bench at one corner (pa, aged, keyed,
startup, loop, network, switch, driver, input, enable), and `make signoff`
runs the whole sign-off. `make model` compiles the Verilog-A model
(model/kauswitchamp.va) with OpenVAF into build/model, and `signoff sim
signoff/kauswitchamp.toml model --corner tt` runs its bench at one corner.
`make sweep` runs the model's feed-inductance sweep with three transistor
checks (doc/sweep.rst), and `make plots` runs a short set of pa runs and
draws the datasheet's plots and its table of characteristics from the last
sign-off run and sweep (doc/datasheet.rst). `make crossings` runs the benches once at the
crossings of the ranges that the sign-off corners leave out (doc/crossings.rst).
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
| circuits | one subcircuit a block, the drawn core kau_core, and the top kauswitchamp |
| layout | one Magic Tcl script a block and the core's, the procedures they share (procs.tcl), the layout notes, the finger merge and the picture script |
| benches | ngspice decks, the bench list shared by the configurations, and the configuration of the crossings |
| kaumeas | the Python measurements that the benches' post scripts run, the model bench, the sweep and the plots |
| model | the Verilog-A model and the decks of the model bench's block runs |
| tests | measurement and netlist tests; tests/cases holds small inputs the project wrote, tests/faults the planted circuit and layout faults |
| signoff | the configurations of the amplifier and of the core, the locked limits and the pending list |
| doc | datasheet with its plots, design review, design failures, benches and CPU time, crossings, sweep |
