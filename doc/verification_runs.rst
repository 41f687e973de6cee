Verification runs
=================

Sign-off holds the amplifier's rows at five corners, on which process, passives, supply and temperature move to
the same end together. Two longer records are kept as make targets outside CI. One runs the testbenches at the
crossings of those ranges, and the other sweeps the inductance of the cascode base bypass loops. Both call
``signoff sim`` with a configuration of their own, so the PDK's corner libraries, the temperature and the supply
parameters are written into each deck as in sign-off, and both can be rerun on any later state of the design.

The figures below were measured at commit 2e6473c, a schematic state of the design taken while the bias cell
and the matching networks were being re-sized. They record what the targets gave on that state and will move
with the design.

Corner crossings
----------------

``make crossing`` runs the testbenches of the whole amplifier at eight corners that cross the ranges of the
specification. The configuration ``benches/crossing/lna_crossing.toml`` includes ``signoff/lna.toml``, so it has
the same testbenches, cells, schematic netlist and rows, and it adds the crossing corners. It is kept outside
``signoff/`` so that ``signoff run`` in CI never takes it. Each case is run as::

   signoff sim benches/crossing/lna_crossing.toml sparam noise wakeup standby bases \
       --corner CASE --samples 0 -j 2 --out build/crossing/CASE

which prints the figures of every run (the full list is in each run's ``run.log``) and the verdict of each row
at that case. The target then prints the
table of all cases with ``python3 -m lna.sweeps crossing-table``. It fails when any run gave no value (an ngspice
error, a failed measurement or a missing file). A missed row is printed by ``signoff sim`` and does not fail the
target.

Note that ``--corner`` holds every row of a testbench at the case, including the rows that are held at typical
only (12 dB of gain, the band centres, power). Their verdicts are printed but do not apply at a crossing.

.. list-table:: Crossing cases
   :header-rows: 1

   * - Case
     - MOS
     - Resistors
     - Capacitors
     - HBT
     - Temperature
     - VCC
     - VDDL
   * - cross_slow_cold
     - ss
     - wcs
     - wcs
     - wcs
     - -40 C
     - 2.375 V
     - 1.08 V
   * - cross_fast_hot_low_supply
     - ff
     - bcs
     - bcs
     - bcs
     - 85 C
     - 2.375 V
     - 1.08 V
   * - cross_passives_wcs
     - ff
     - wcs
     - wcs
     - bcs
     - -40 C
     - 2.625 V
     - 1.32 V
   * - cross_passives_bcs
     - ss
     - bcs
     - bcs
     - wcs
     - 85 C
     - 2.375 V
     - 1.08 V
   * - cross_mim_wcs_fast_cold
     - ff
     - bcs
     - wcs
     - bcs
     - -40 C
     - 2.625 V
     - 1.32 V
   * - cross_mim_wcs_fast_hot
     - ff
     - bcs
     - wcs
     - bcs
     - 85 C
     - 2.625 V
     - 1.32 V
   * - cross_mim_bcs_slow_cold
     - ss
     - wcs
     - bcs
     - wcs
     - -40 C
     - 2.375 V
     - 1.08 V
   * - cross_mim_bcs_slow_hot
     - ss
     - wcs
     - bcs
     - wcs
     - 85 C
     - 2.375 V
     - 1.08 V

cross_slow_cold has the settings of the slow_cold corner and is run again as part of the set. The four
``cross_mim`` cases turn the MIM capacitors (10% up at wcs, 10% down at bcs) against the HBT corner of the
fast and slow corners, for the input match.

The testbench ``bases`` (``benches/crossing/bases.sp``) holds EN low in both band states and prints the largest
voltage on any npn13G2 base net of the core, which covers both devices and the mirror reference of each stage,
the switch and the PTAT core. Its rows allow 50 mV at most, because a clamped base sits within microvolts of GND
while an open one rises towards a diode drop.

Crossing results
~~~~~~~~~~~~~~~~

Made by ``make crossing`` at commit 2e6473c. A blank cell is a run that gave no value.

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low_supply
     - passives_wcs
     - passives_bcs
     - mim_wcs_fast_cold
     - mim_wcs_fast_hot
     - mim_bcs_slow_cold
     - mim_bcs_slow_hot
   * - gain_low (dB)
     - at least 10
     - 10.78
     - 14.17
     - 16.60
     - 7.54
     - 18.24
     - 15.69
     - 9.90
     - 5.53
   * - gain_high (dB)
     - at least 10
     - 12.79
     - 18.08
     - 20.61
     - 8.14
     - 22.23
     - 19.27
     - 12.37
     - 5.65
   * - s11_low (dB)
     - at most -7
     - -9.48
     - -6.71
     - -5.25
     - -10.36
     - -5.48
     - -7.48
     - -8.16
     - -9.90
   * - s11_high (dB)
     - at most -7
     - -16.32
     - -8.96
     - -5.35
     - -21.50
     - -5.60
     - -8.64
     - -18.03
     - -19.51
   * - nf_low (dB)
     - at most 9
     - 8.23
     - 8.33
     - 6.02
     - 10.95
     - 5.91
     - 7.72
     - 8.78
     - 11.24
   * - nf_high (dB)
     - at most 9
     - 7.66
     - 7.33
     - 5.20
     - 10.57
     - 5.09
     - 6.98
     - 7.95
     - 10.97
   * - mu_low
     - at least 1
     - -0.446
     - -0.220
     - -0.832
     - 1.044
     - -0.947
     - -0.168
     - -0.294
     - 1.047
   * - mup_low
     - at least 1
     - -0.436
     - -0.087
     - -0.969
     - 1.026
     - -0.984
     - -0.141
     - -0.425
     - 1.022
   * - mu_high
     - at least 1
     - -0.480
     - -0.364
     - -1.140
     - 1.045
     - -1.049
     - -0.280
     - -0.364
     - 1.047
   * - mup_high
     - at least 1
     - 0.306
     - 0.033
     - -0.432
     - 1.026
     - -0.686
     - 0.056
     - 0.330
     - 1.022
   * - wakeup_low (ns)
     - at most 100
     - 52.2
     - 33.9
     - 48.1
     - 38.1
     - 40.1
     - 34.0
     - 50.3
     - 44.5
   * - wakeup_high (ns)
     - at most 100
     - 52.2
     - 33.9
     - 48.1
     - 38.1
     - 40.1
     - 34.0
     - 50.3
     - 44.5
   * - power_low (mW)
     - at most 40 (typical)
     - 15.5
     - 25.5
     - 19.6
     - 23.9
     - 23.7
     - 30.5
     - 15.5
     - 19.9
   * - power_high (mW)
     - at most 40 (typical)
     - 17.4
     - 27.9
     - 22.1
     - 26.3
     - 26.7
     - 33.6
     - 17.4
     - 21.9
   * - vce_stage1_ce (V), both states
     - 0.9 to 1.6
     - 1.012
     - 1.108
     - 1.256
     - 1.043
     - 1.240
     - 1.312
     - 1.012
     - 1.071
   * - vce_stage1_cb (V), both states
     - 0.9 to 1.6
     - 1.286
     - 1.143
     - 1.280
     - 1.216
     - 1.281
     - 1.179
     - 1.286
     - 1.205
   * - vce_stage2_ce (V), both states
     - 0.9 to 1.6
     - 1.016
     - 1.114
     - 1.260
     - 1.047
     - 1.244
     - 1.317
     - 1.016
     - 1.074
   * - vce_stage2_cb (V), both states
     - 0.9 to 1.6
     - 1.319
     - 1.202
     - 1.319
     - 1.274
     - 1.330
     - 1.244
     - 1.319
     - 1.251
   * - idd_off_low_corners (uA)
     - at most 10
     -
     - 0.0052
     - 0.00015
     - 0.00066
     - 0.00015
     - 0.0057
     -
     - 0.00066
   * - idd_off_high_corners (uA)
     - at most 10
     -
     - 0.0053
     - 0.00015
     - 0.00066
     - 0.00015
     - 0.0059
     -
     - 0.00066
   * - idd_vddl_off_low (uA)
     - at most 10
     -
     - 0.0054
     - 0.00032
     - 0.00094
     - 0.00032
     - 0.0059
     -
     - 0.00093
   * - idd_vddl_off_high (uA)
     - at most 10
     -
     - 0.0054
     - 0.00039
     - 0.0010
     - 0.00039
     - 0.0059
     -
     - 0.0010
   * - idd_open (uA)
     - at most 10
     -
     - 0.0052
     - 0.00015
     - 0.00066
     - 0.00015
     - 0.0057
     -
     - 0.00066
   * - base_off_low and base_off_high (uV)
     - at most 50 mV
     - 0.057
     - 2.5
     - 0.053
     - 0.34
     - 0.053
     - 2.6
     - 0.057
     - 0.34

The two states of each VCE row differ by 1 mV at most, and the table gives the lower one.

Misses and failed runs
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - Missed or not measured
   * - cross_slow_cold
     - mu and mu-prime in both states. The standby rows were not measured.
   * - cross_fast_hot_low_supply
     - s11_low, and mu and mu-prime in both states
   * - cross_passives_wcs
     - s11_low and s11_high, and mu and mu-prime in both states
   * - cross_passives_bcs
     - gain_low, gain_high, nf_low and nf_high
   * - cross_mim_wcs_fast_cold
     - s11_low and s11_high, and mu and mu-prime in both states
   * - cross_mim_wcs_fast_hot
     - mu and mu-prime in both states
   * - cross_mim_bcs_slow_cold
     - gain_low, and mu and mu-prime in both states. The standby rows were not measured.
   * - cross_mim_bcs_slow_hot
     - gain_low, gain_high, nf_low and nf_high

The standby testbench gives no value at either cold slow case. Its first transient (EN low, BAND low) runs, and
the second (BAND high, after ``reset``) finds no operating point at -40 C and stops with "timestep too small".
The same failure occurs at the sign-off corner slow_cold
(``signoff sim signoff/lna.toml standby --corner slow_cold --samples 0``). The ``bases`` testbench, which holds
EN low in both states, runs at both cases. Wake-up, every cascode VCE and every measured standby current are
within their limits at every case.

The whole target takes 4 min 16 s of wall time (5 min 41 s of CPU time) on two cores.

Bypass loop sweep
-----------------

The base of each common-base device is bypassed by a 1.35 pF MIM capacitor in the level above the core, and the
inductance of the whole loop (base route, capacitor and ground return) is the explicit element lloop1 or lloop2
of ``netlist/lna.spice``, estimated from the drawn route at 7 pH for stage 1 and 7.5 pH for stage 2 (see the
datasheet). An inductive common-base base is a
negative resistance, so stability depends on this inductance. On the first cut, 10 pH gave mu of -0.63 at
fast_cold.

``make bypass-sweep`` runs ``benches/sweeps/bypass.sp``, the circuit of the sparam testbench, at fast_cold with
both loop inductances stepped together from 0 to 30 pH in 5 pH steps, in both band states. The measurement in
``lna/sweeps.py`` merges the logarithmic sweep (1 to 20 GHz) with the linear one (20 to 220 GHz), takes the
least mu and mu-prime from 1 to 220 GHz, and reads S21 at 125 GHz in the low state and at 140 GHz in the high
state. The target runs::

   signoff sim benches/sweeps/lna_sweeps.toml bypass --corner fast_cold --samples 0 -j 1 --out build/sweeps
   python3 -m lna.sweeps bypass-table build/sweeps/spec/bypass/fast_cold

It fails when the simulation or the measurement fails. The measurement is tested in ``tests/test_sweeps.py``
against matched pads with a series or shunt reactance, whose stability factors have a closed form.

Sweep results
~~~~~~~~~~~~~

Made by ``make bypass-sweep`` at commit d063e5b on the extracted core, fast_cold. Both loops are stepped
together, so the 7 pH and 7.5 pH estimates lie between the 5 and 10 pH rows.

.. list-table:: Stability and gain against the bypass loop inductance, extracted core
   :header-rows: 1

   * - Loop (pH)
     - mu, low
     - mu-prime, low
     - S21 at 125 GHz, low (dB)
     - mu, high
     - mu-prime, high
     - S21 at 140 GHz, high (dB)
   * - 0
     - 1.071
     - 1.010
     - 24.82
     - 1.071
     - 1.010
     - 23.10
   * - 5
     - 1.080
     - 1.010
     - 25.42
     - 1.081
     - 1.010
     - 23.56
   * - 10
     - 1.073
     - 1.010
     - 26.18
     - 1.086
     - 1.010
     - 23.00
   * - 15
     - 1.081
     - 1.010
     - 25.60
     - 1.082
     - 1.010
     - 20.52
   * - 20
     - 1.079
     - 1.010
     - 23.40
     - 1.079
     - 1.010
     - 19.62
   * - 25
     - 1.077
     - 1.010
     - 22.49
     - 1.078
     - 1.010
     - 19.73
   * - 30
     - 1.076
     - 1.010
     - 22.34
     - 1.077
     - 1.010
     - 19.95

At commit 2e6473c (schematic, the re-sized stages with the first cut's networks) the sweep gave the table
below: mu held at 5 pH and failed from 10 pH.

.. list-table:: Stability and gain against the bypass loop inductance
   :header-rows: 1

   * - Loop (pH)
     - mu, low
     - mu-prime, low
     - S21 at 125 GHz, low (dB)
     - mu, high
     - mu-prime, high
     - S21 at 140 GHz, high (dB)
   * - 0
     - 1.042
     - 1.014
     - 16.19
     - 1.042
     - 1.014
     - 18.61
   * - 5
     - 1.042
     - 1.014
     - 16.54
     - 1.042
     - 1.014
     - 19.48
   * - 10
     - 0.726
     - -0.009
     - 16.92
     - -0.077
     - 0.300
     - 20.48
   * - 15
     - -0.900
     - -1.075
     - 17.36
     - -1.065
     - -0.689
     - 21.63
   * - 20
     - -0.691
     - -0.446
     - 17.84
     - -0.529
     - -0.180
     - 22.89
   * - 25
     - -0.140
     - 0.029
     - 18.39
     - 0.052
     - 0.196
     - 24.08
   * - 30
     - 0.432
     - 0.366
     - 19.01
     - 0.340
     - 0.449
     - 24.76

At 0 and 5 pH the least mu lies at 1 GHz, where the supply network sets it. From 10 pH on it lies near the S21
peak (137 to 154 GHz), and both factors are below 1 in both states. On this state of the design the factors
hold at 5 pH and fail at 10 pH, so neither the 15 pH estimate nor twice it is stable at fast_cold. The 15 pH and
30 pH steps equal the sparam testbench's own figures at fast_cold. The sweep takes 7 s.
