Crossings
=========

Each block's bench and the whole-circuit benches were run once at the
crossings of the specification's ranges that the sign-off corners leave out,
with `make crossings` (configuration benches/crossings.toml), after the
Schmitt trigger's pfets were made low-threshold and started's pfet was
doubled. These runs are on the schematic core, without the wiring that
extraction adds, and are not part of CI. Every figure of a whole-circuit
bench met the limit of its row; the nearest is the peak at ff_cold_rc_high,
4.37 V against 4.5 V. The switch's saturation current misses the project's
105 mA rule at the four ss crossings, as it does at the slow corners.

Two crossings, ss at 1.35 V and -40 C with the kit's resistors and
capacitors low and with them typical, stopped the amplifier on the drawn core
before that change (Design failures, "Stopped at ss and -40 C with resistors
and capacitors low"). They are kept as rows of their own in
signoff/kau_crossings.toml, which CI signs off on the extracted core and
network: cold_pout on the pa bench (ideal supplies) and cold_package_pout on
the package bench (bonded), each at least 8 dBm.

.. list-table:: Crossing corners
   :header-rows: 1

   * - name
     - process
     - vdd
     - temperature
     - resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.65 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.35 V
     - 125 C
     - low
   * - ss_hot_rc_low
     - ss
     - 1.35 V
     - 125 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.65 V
     - -40 C
     - high
   * - ss_cold_rc_low
     - ss
     - 1.35 V
     - -40 C
     - low
   * - ss_cold_rc_typical
     - ss
     - 1.35 V
     - -40 C
     - typical

.. list-table:: Results of make crossings (schematic core)
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ss_cold_rc_low
     - ss_cold_rc_typical
   * - pa pout_dbm
     - 12.32
     - 10.36
     - 9.67
     - 12.76
     - 9.77
     - 9.94
   * - pa drain_eff_pct
     - 55.5
     - 51.7
     - 49.3
     - 57.0
     - 51.0
     - 51.3
   * - pa vpeak_v
     - 4.22
     - 3.39
     - 3.21
     - 4.37
     - 3.25
     - 3.26
   * - pa h2_dbc
     - -39.8
     - -35.3
     - -35.6
     - -39.6
     - -35.1
     - -48.8
   * - pa duty
     - 0.294
     - 0.367
     - 0.372
     - 0.298
     - 0.356
     - 0.359
   * - pa drain_on_v
     - 0.39
     - 0.47
     - 0.57
     - 0.29
     - 0.58
     - 0.48
   * - keyed vpeak_v
     - 4.22
     - 3.39
     - 3.21
     - 4.38
     - 3.26
     - 3.26
   * - keyed off_dbm
     - -135
     - -143
     - -151
     - -133
     - -142
     - -139
   * - startup settle_ns
     - 32.2
     - 34.4
     - 31.1
     - 42.2
     - 21.1
     - 23.3
   * - loop pm_deg
     - 98.7
     - 106.2
     - 104.4
     - 101.4
     - 101.6
     - 100.8
   * - network h2_rejection_db
     - 29.9
     - 26.3
     - 26.3
     - 29.9
     - 26.3
     - 39.3
   * - switch isat_135_ma
     - 91.2
     - 113.5
     - 83.6
     - 135.6
     - 87.8
     - 87.8
   * - driver duty
     - 0.296
     - 0.370
     - 0.377
     - 0.300
     - 0.358
     - 0.357
   * - driver fall_ps
     - 41.6
     - 62.6
     - 66.0
     - 35.0
     - 66.4
     - 66.5
   * - driver gate_static_mv
     - 7.2e-08
     - 0.12
     - 0.0031
     - 8.3e-06
     - 9.6e-09
     - 9.6e-09
   * - enable gate_parked_mv
     - 15.3
     - 25.0
     - 24.8
     - 11.8
     - 16.8
     - 16.8
   * - input low_0p8_v / high_0p8_v
     - 0.002 / 1.650
     - 0.007 / 1.350
     - 0.013 / 1.348
     - 0.000 / 1.650
     - 0.009 / 1.349
     - 0.008 / 1.348

The driver bench now gives its figures at ss_hot_rc_low, where the earlier
driver's first three pulses after the bench's 50 ns stop did not cross the
switch threshold.

The same change was checked at ss_cold (1.35 V, -40 C, resistors and
capacitors high) with ten fixed-seed mismatch samples on the drawn core, with
`make crossings` (configuration benches/mismatch.toml). Every sample switched
once in every period of the package bench's two windows, and the output was
9.12 to 9.86 dBm on ideal supplies (pa) and 8.76 to 9.26 dBm bonded (package).

Mismatch at ff_cold was not run for the servo driver. It was run before, with
ten fixed-seed samples of the pa and keyed benches on an earlier driver, and
gave a pa peak at 1.65 V from 3.80 to 3.89 V and a keyed peak from 3.92 to
4.02 V against the 4.5 V limit.

The model bench was not run at the crossings. It runs at the four sign-off
corners in CI.
