Feed-inductance sweep
=====================

The sweep moves the feed inductance from a small feed near resonance with the
shunt up to a choke. For each value the shunt capacitance and the series
reactance are retuned for zero drain voltage and zero drain slope at turn-on,
at the design duty of 0.3 with an ideal switch and the drain load of the built
network (88.0 ohm). The Verilog-A model then runs on each retuned network with
the switch, network gain and coil Q (15) of the built amplifier, so the
figures show what the same core would do with a different feed. The aged loss
repeats the model at ss_hot with the on-resistance of the aged switch copy.

`make sweep` runs it outside CI. It fits the model with the model bench at tt
and ss_hot on the extracted core (merged), tunes and evaluates every point
with the model, and checks three points against the transistors on retuned
networks. Its results are written to build/sweep/sweep.csv and checks.csv,
and doc/sweep.png is drawn from them by `make plots`.

Results
-------

From `make sweep` on the current circuits. Power, efficiency and peak are the
model's at tt (1.5 V, 27 C, switch fitted as a duty of 0.276 and 3.15 ohm);
the peak at 1.65 V uses the same fit. The aged loss is the model's at ss_hot.

========  =====  =======  =====  =====  =========  ======  =====  ======  =======  ========
feed nH   q      wLf/R    wCR    X/R    shunt pF   pout    eff    peak    peak     aged
                                                   dBm     %      1.5 V   1.65 V   loss dB
========  =====  =======  =====  =====  =========  ======  =====  ======  =======  ========
4.5       1.146  0.289    2.631  -0.11  5.29       11.07   54.4   3.49    3.89     0.31
4.75      1.121  0.305    2.608  0.06   5.24       11.11   55.0   3.49    3.89     0.31
5.25      1.096  0.338    2.468  0.21   4.96       10.99   55.9   3.50    3.89     0.30
6         1.071  0.386    2.260  0.35   4.54       10.76   56.9   3.51    3.91     0.28
7         1.047  0.450    2.028  0.48   4.08       10.44   58.1   3.53    3.92     0.26
8.5       1.018  0.547    1.764  0.63   3.55       10.01   59.4   3.55    3.94     0.24
10        0.995  0.643    1.570  0.74   3.16       9.63    60.4   3.57    3.95     0.21
13        0.958  0.836    1.303  0.91   2.62       9.01    61.9   3.59    3.97     0.18
18        0.911  1.157    1.042  1.12   2.09       8.23    63.5   3.60    3.98     0.15
27        0.847  1.736    0.802  1.36   1.61       7.29    65.2   3.61    3.98     0.12
45        0.761  2.893    0.597  1.64   1.20       6.18    66.8   3.59    3.97     0.09
90        0.633  5.787    0.431  1.98   0.87       4.85    67.8   3.53    3.90     0.07
250       0.444  16.07    0.315  2.34   0.63       3.14    65.5   3.30    3.64     0.05
========  =====  =======  =====  =====  =========  ======  =====  ======  =======  ========

Below about 4.3 nH there is no tuned network at a duty of 0.3. The tuner
stops at 4.25 nH with 40 mV and 20 mV per radian left at turn-on (per volt of
supply), so the family ends near q = 1.15.

Transistor checks
-----------------

Three points were run as transistors on block schematics at tt. Each copy
has the feed coil, its loss (Q 15), the series coil (for the new reactance,
Q 15) and the switch's MIM changed to the tuned values, and runs the model
bench itself, which fits the model from that copy's block runs and compares
it with that copy's pa run.

=======  ========  ==========  ================  ======
feed nH  MIM side  model dBm   transistors dBm   err dB
=======  ========  ==========  ================  ======
4.5      31.9 um   10.95       10.78             0.17
5.25     30.6 um   11.02       10.85             0.16
7        26.7 um   10.15       10.00             0.15
=======  ========  ==========  ================  ======

The MIM side is that of each of the switch's two square units; sides over
30 um are past the kit generator's largest unit and would be drawn as three
units, which a schematic does not need. The model stays 0.15 to 0.17 dB above
the transistors across the three networks, the same sign and size as at the
design point on the extracted core and network (0.27 dB at tt). Points beyond
about 27 nH cannot be checked with this core: their tuned shunt is below the
1.2 pF that the switch brings by itself.

Reading the sweep
-----------------

At a fixed duty of 0.3 the peak hardly depends on the feed. The model's peak
at 1.65 V stays between 3.89 and 3.99 V from 4.5 nH to 45 nH, because every
network is retuned for the same duty, at which even the choke solution peaks
near 2.6 vdd. What the feed changes is how much capacitance the network wants
and how much power it delivers for that peak. The tuned shunt falls from
5.3 pF to 0.6 pF toward the choke, and output power falls from 11 dBm to
3.1 dBm with it. With a choke this 2.4 mm switch alone would overload the
shunt, and a switch small enough to fit would miss the slow corners' power.
The feed near resonance is what lets the wide switch be part of the shunt.

The aged loss column applies the same shift (threshold up 2.5%, saturation
current down 9%) at every feed, so it shows how much power each network loses
to a weaker switch. It falls toward the choke because less current flows
through the switch there. The published dependence of the shift itself on
the feed (about 9% of saturation current after long stress with a small feed
against about 46% with a large one) is not in the model, and the peak column
is the figure that carries that stress.
