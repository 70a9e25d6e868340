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
en ---[kau_enable]--- on, onb ---> input, driver; clamp on gate                   Ct
                                                      vss                         vss
```

The carrier from a 50 ohm source is squared by an AC-coupled self-biased
inverter. A Schmitt trigger restores its level, and the pulse former makes one
pulse from each rising edge (the squared carrier ANDed with a poly resistor
and MIM capacitor delay of its complement). A five-stage taper drives the
2.4 mm thick-oxide switch. The load network has a series resonator of loaded
Q 2, a 1.8 GHz trap as the shunt arm of an L-match, and a series coil to
50 ohm. EN parks the switch with a clamp on its gate.

## Results

Every figure below is from the sign-off run (`signoff run
signoff/kauswitchamp.toml`) of the CI on this version, on the schematic
netlists with estimated wire loads. No layout is drawn yet, so no figure is
from an extracted netlist. The worst corner is given. Peak rows run at 1.65 V.

| row | limit | value | corner | netlist |
|---|---|---|---|---|
| pout | at least 8 dBm | 9.13 dBm | ss_cold | schematic |
| drain_eff | at least 35% | 52.5% | ff_cold | schematic |
| pae | at least 28% at tt | 34.3% | tt | schematic |
| peak | at most 4.5 V at 1.65 V | 3.93 V | tt, mismatch sample 6 of 10 | schematic |
| peak_edges | at most 4.5 V at 1.65 V | 4.14 V | ss_cold | schematic |
| h2 | at most -30 dBc | -36.6 dBc | ff_cold | schematic |
| aged_loss | at most 0.8 dB at ss_hot | 0.18 dB | ss_hot | schematic |
| supply | at most 50 mW at tt | 36.2 mW | tt | schematic |
| function_tt | at least 10 dBm at tt | 10.95 dBm | tt | schematic |
| keyed_off | at most -40 dBm | -152 dBm | ss_hot | schematic |
| startup | at most 1000 ns | 66.7 ns | ss_cold | schematic |
| stability | at least 45 deg | 90.6 deg | ss_cold | schematic |
| model | at most 0.5 dB | not built | | model |
| pae_stretch (stretch) | at least 40% at tt | 34.3%, missed | tt | schematic |
| model_aged (stretch) | at most 0.4 dB | not built | | model |

Rows of the project's own configuration, from the same run:

| row | limit | value | corner |
|---|---|---|---|
| gate_stopped | at most 50 mV, mismatch at tt | 0.0001 mV | tt |
| gate_fall_tt | at most 60 ps at tt | 55.6 ps | tt |
| gate_fall_slow | at most 100 ps at ss | 77.7 ps | ss_hot |
| driver_static | at most 50 mV | 0.004 mV | ss_hot |
| parked_gate | at most 50 mV | 24.8 mV | ss_hot |
| network_h2 | at least 10 dB | 29.5 dB | ff_cold |
| input_low | at most 0.135 V | 0.006 V | ss_hot |
| input_high | at least 1.215 V | 1.340 V | ss_cold |
| switch_isat | at least 105 mA at ss | 83.7 mA, missed | ss_hot |

At tt the pa bench also prints a duty of 0.31 at the switch threshold, an
80.8 mA peak switch current, and losses of 3.1 mW in the switch, 3.6 mW in
the feed coil, 2.1 mW in the series coil, 0.2 mW in the trap coil and 0.6 mW
in the match coil, from 22.1 mW of vdd_pa and 14.1 mW of vdd. What is not met
or not built stands in signoff/pending, and each design failure is in
doc/failures.rst.

## Design values

| quantity | value | reason |
|---|---|---|
| on-duty at the switch threshold | 0.31 at tt | in the ideal finite-feed solution tuned for 0.3, the peak stays at 2.56 to 2.68 vdd for a duty of 0.2 to 0.4 |
| feed inductance | 5.25 nH, Q 15 | w Lf / R = 0.33 with the shunt capacitance gives q = 1.1 |
| drain load | 88 ohm, +16 ohm reactive | the series resonator's own 12 ohm loss plus a match from 50 to 76 ohm |
| shunt capacitance | 4.9 pF: 1.2 pF switch, 3.6 pF MIM, 0.06 pF wiring | w C R = 2.4 at 88 ohm, where a choke-fed design would allow only 0.36 pF |
| switch | nfet_g5v0d10v5, 2.4 mm in 48 fingers, L 0.5 um | saturation current at 1.35 V at the slow corners |

## Set-up

The project needs ngspice 45, the SKY130 PDK under $PDK_ROOT (sky130A), GNU
make, Python 3 with pip, and the sign-off command `signoff`, which judges every
row. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that
everything that failed is on signoff/pending. On a fresh machine, two commands
do all the set-up:

    make pa       # installs numpy, scipy and pytest, runs the pa bench at tt and prints its figures
    make check    # runs the measurement tests

`make BENCH CORNER=ss_hot` runs any bench at one corner (pa, aged, keyed,
startup, loop, network, switch, driver, input, enable), and `make signoff`
runs the whole sign-off. `make crossings` runs the benches once at the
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
| circuits | one subcircuit a block, and the top kauswitchamp |
| benches | ngspice decks, the bench list shared by the configurations, and the configuration of the crossings |
| kaumeas | the Python measurements that the benches' post scripts run |
| tests | measurement tests; tests/cases holds small inputs the project wrote, tests/faults the planted fault |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design failures, benches and CPU time, crossings |
