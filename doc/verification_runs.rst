Verification runs
=================

Sign-off holds the amplifier's rows at five corners, on which process, passives, supply and temperature move to
the same end together. Two longer records are kept as make targets outside CI. One runs the testbenches at the
crossings of those ranges, and the other sweeps the inductance of the cascode base bypass loops. Both call
``signoff sim`` with a configuration of their own, so the PDK's corner libraries, the temperature and the supply
parameters are written into each deck as in sign-off, and both can be rerun on any later state of the design.

The figures of the crossings and the bypass sweep below were measured at commit d063e5b on the extracted core,
except the second table of the bypass-loop sweep, which records the earlier schematic state at commit 2e6473c.
The circuit has not changed since d063e5b.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults`` that ``signoff run`` applies to a copy of the project, which
it then rebuilds and on which it reruns the rows that the fault must fail. A fault passes when a row that holds
on the clean design fails on the copy. The circuit faults are aimed at rows of short testbenches, because each
reruns its row at every corner that the row names.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Rows that must fail
     - Result
   * - ``missing_ground_via.patch`` (``signoff/lna_core.toml``)
     - the Via3 cuts of stage 1's bypass stack are left out of the layout
     - lvs
     - LVS fails
   * - ``ptat_resistor_tenfold.patch``
     - R2, the PTAT core's emitter resistor that sets every stage current, at ten times its value in the
       schematic and the layout
     - gain_high_typ, peak_high_switch_limit (model)
     - -20.7 dB at 140 GHz, and the model's high-state peak with the switch at its limits at 150 GHz
   * - ``reference_past_enable.patch``
     - the top of stage 1's reference resistor R3 joined to VCC in place of its enable switch MP6, in the layout
     - idd_off_low, idd_off_high
     - 78 uA at fast_hot in both band states

The results are from ``signoff run signoff/lna.toml`` at commit b92cbb9 (faults: 4 of 4 passed, 136 s) and
``signoff run signoff/lna_core.toml``. Run by hand on a copy with the tenfold resistor (``signoff sim signoff/lna.toml sparam`` and ``model`` at tt),
S21 is -19.7 dB and -20.7 dB in the two states and S11 -5.0 dB and -7.6 dB. The model still agrees with those
transistors within 0.01 dB, so the model row that catches the fault is its band-centre check with the switch at
its limits.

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

Made by ``make crossing`` at commit d063e5b on the extracted core (with the ``bases`` testbench started from
zero, as committed after it). The rows held at typical only (power, the 12 dB gain rows and the band centres)
are left out.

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
   * - gain_low
     - at least 10 dB
     - 14.54
     - 23.32
     - 25.23
     - 11.44
     - 26.96
     - 24.73
     - 13.73
     - 10.08
   * - gain_high
     - at least 10 dB
     - 10.94
     - 19.87
     - 22.38
     - 7.62
     - 23.97
     - 20.72
     - 10.62
     - 6.565
   * - s11_low
     - at most -7 dB
     - -15
     - -16.77
     - -10.81
     - -9.578
     - -10.55
     - -22.65
     - -10.63
     - -9.289
   * - s11_high
     - at most -7 dB
     - -19.69
     - -14.91
     - -10.1
     - -12.85
     - -8.942
     - -11.25
     - -19.43
     - -13.33
   * - nf_low
     - 0 to 9 dB
     - 8.202
     - 8.306
     - 5.761
     - 11.27
     - 5.677
     - 7.471
     - 9.049
     - 11.4
   * - nf_high
     - 0 to 9 dB
     - 7.866
     - 7.304
     - 4.979
     - 11.09
     - 4.909
     - 6.914
     - 8.245
     - 11.23
   * - mu_low
     - at least 1
     - 1.08
     - 1.079
     - 1.08
     - 1.083
     - 1.064
     - 1.079
     - 1.08
     - 1.082
   * - mup_low
     - at least 1
     - 1.013
     - 1.019
     - 1.009
     - 1.036
     - 1.011
     - 1.021
     - 1.012
     - 1.031
   * - mu_high
     - at least 1
     - 1.08
     - 1.079
     - 1.08
     - 1.083
     - 1.082
     - 1.08
     - 1.08
     - 1.082
   * - mup_high
     - at least 1
     - 1.013
     - 1.019
     - 1.009
     - 1.036
     - 1.011
     - 1.021
     - 1.012
     - 1.031
   * - wakeup_low
     - 0 to 100 ns
     - 76.97
     - 43.44
     - 87.81
     - 40.78
     - 72.02
     - 45.36
     - 67.8
     - 46.48
   * - wakeup_high
     - 0 to 100 ns
     - 76.95
     - 43.47
     - 87.73
     - 40.95
     - 72
     - 45.32
     - 67.92
     - 46.64
   * - vce_stage1_ce_low
     - 0.9 to 1.6 V
     - 1.066
     - 1.145
     - 1.308
     - 1.074
     - 1.296
     - 1.352
     - 1.066
     - 1.097
   * - vce_stage1_ce_high
     - 0.9 to 1.6 V
     - 1.066
     - 1.145
     - 1.308
     - 1.073
     - 1.296
     - 1.352
     - 1.066
     - 1.097
   * - vce_stage1_cb_low
     - 0.9 to 1.6 V
     - 1.199
     - 1.017
     - 1.185
     - 1.102
     - 1.177
     - 1.044
     - 1.199
     - 1.105
   * - vce_stage1_cb_high
     - 0.9 to 1.6 V
     - 1.199
     - 1.017
     - 1.185
     - 1.102
     - 1.177
     - 1.044
     - 1.199
     - 1.105
   * - vce_stage2_ce_low
     - 0.9 to 1.6 V
     - 1.065
     - 1.144
     - 1.309
     - 1.062
     - 1.297
     - 1.351
     - 1.065
     - 1.085
   * - vce_stage2_ce_high
     - 0.9 to 1.6 V
     - 1.065
     - 1.144
     - 1.309
     - 1.062
     - 1.297
     - 1.351
     - 1.065
     - 1.085
   * - vce_stage2_cb_low
     - 0.9 to 1.6 V
     - 1.249
     - 1.121
     - 1.242
     - 1.212
     - 1.248
     - 1.157
     - 1.249
     - 1.196
   * - vce_stage2_cb_high
     - 0.9 to 1.6 V
     - 1.249
     - 1.121
     - 1.242
     - 1.212
     - 1.248
     - 1.157
     - 1.249
     - 1.196
   * - idd_off_low_corners
     - 0 to 10 uA
     - 0.01103
     - 0.01616
     - 0.004733
     - 0.02237
     - 0.004344
     - 0.01645
     - 0.008506
     - 0.02372
   * - idd_off_high_corners
     - 0 to 10 uA
     - 0.01605
     - 0.01981
     - 0.006423
     - 0.0324
     - 0.005984
     - 0.02041
     - 0.01265
     - 0.03286
   * - idd_vddl_off_low
     - 0 to 10 uA
     - 0.00608
     - 0.02064
     - 0.005415
     - 0.02413
     - 0.005415
     - 0.0176
     - 0.006079
     - 0.02411
   * - idd_vddl_off_high
     - 0 to 10 uA
     - 0.00544
     - 0.01843
     - 0.004491
     - 0.01892
     - 0.004492
     - 0.0161
     - 0.00544
     - 0.0189
   * - idd_open
     - 0 to 10 uA
     - 0.0001287
     - 0.005464
     - 0.0001643
     - 0.0006801
     - 0.0001642
     - 0.005784
     - 0.0001285
     - 0.000682
   * - base_off_low
     - 0 to 0.05 V
     - 0.0002387
     - 2.242e-05
     - 0.0001093
     - 6.948e-05
     - 2.823e-05
     - 7.991e-05
     - 5.672e-05
     - 0.0001679
   * - base_off_high
     - 0 to 0.05 V
     - 0.0003522
     - 8.127e-05
     - 0.0001583
     - 0.0001234
     - 0.0001504
     - 0.0001072
     - 8.483e-05
     - 0.0002576

Misses
~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - Missed
   * - cross_passives_bcs
     - gain_high (7.6 dB), nf_low (11.3 dB) and nf_high (11.1 dB)
   * - cross_mim_bcs_slow_hot
     - gain_high (6.6 dB), nf_low (11.4 dB) and nf_high (11.2 dB)
   * - cross_mim_bcs_slow_cold
     - nf_low (9.05 dB)

The misses at the hot slow cases are those of the slow_hot corner, whose rows are open in ``signoff/pending``.
The noise figure at cross_mim_bcs_slow_cold is listed there too. Every other row holds at every case: the least
mu is 1.064 and the least mu-prime 1.009, S11 is at most -8.9 dB, wake-up at most 88 ns
(cross_passives_wcs), every cascode VCE between 1.02 and 1.35 V, every standby current at most 0.033 uA, and
every HBT base with EN low within 0.4 mV of GND.

The eight cases were run in parallel, one job each, and took about 5 minutes of wall time on eight cores.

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
