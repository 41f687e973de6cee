Verification runs
=================

Sign-off holds the amplifier's rows at five corners, on which process, passives, supply and temperature move to
the same end together. Two longer records are kept as make targets outside CI. One runs the testbenches at the
crossings of those ranges, and the other sweeps the inductance of the cascode base bypass loops. Both call
``signoff sim`` with a configuration of their own, so the PDK's corner libraries, the temperature and the supply
parameters are written into each deck as in sign-off, and both can be rerun on any later state of the design.

The crossings and the bypass sweep below were measured at commit d0ec380 on the extracted core. The bypass
sweep section also keeps two older tables of earlier bypasses, each marked with its commit.

CI time
-------

``.ci/run`` on a clean clone of commit dc0aee4, beside a copy of the shared documents and with an empty HOME,
exited 0 after 2845 s (47 minutes), over the 30 minutes that CI aims at. Ten other simulations (the make
target's overload runs and the standby testbench at the corners) shared the 8 cores for the first 25 minutes,
so the figure is an upper bound, but the compression testbench alone sets a long path: its two band-state decks
at tt ran from minute 18 to minute 42 of that run, each about 20 CPU-minutes for 31 ns of transient, and the
sign-off's spec check took 2144 s. A second clean-clone run, of commit 706052d (the same circuit, testbenches
and rows), exited 0 after 2349 s (39 minutes) with only a single-corner ``make sim`` and ``make sparam`` beside
it for its first 10 minutes. Its spec check took 1742 s, of which the compression decks at tt took about 22
minutes from minute 8, so CI stays over its 30-minute aim while the testbench reads two band states of 31 ns at
reltol 1e-4.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults`` that ``signoff run`` applies to a copy of the project, which it
then rebuilds and on which it reruns the rows that the fault must fail. A fault passes when a row that holds on the
clean design fails on the copy. The latch-up fault is the exception: the sign-off does not judge every part of
N+Activ against LU.b, so ``tests/test_latchup.py`` applies its patch to a copy of ``layout/``, draws the core from
it and runs ``layout/latchup.py`` on both the drawn and the planted core. The circuit faults are aimed at rows of
short testbenches, because each reruns its row at every corner that the row names.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Rows that must fail
     - Result
   * - ``missing_bypass_via.patch`` (``signoff/lna_core.toml``)
     - the Via3 cuts of stage 1's bypass stack are left out of the layout
     - lvs
     - LVS fails
   * - ``ptat_resistor_tenfold.patch``
     - R2, the PTAT core's emitter resistor that sets every stage current, at ten times its value in the
       schematic and the layout
     - gain_high_typ, peak_low_switch_limit (model)
     - -5.8 dB at 140 GHz, and the model's low-state peak with the switch at its limits at 130 GHz
   * - ``reference_past_enable.patch``
     - the top of stage 1's reference resistor R3 joined to VCC in place of its enable switch MP6, in the layout
     - idd_off_low, idd_off_high
     - 54 uA at fast_hot in both band states
   * - ``pulldown_tie_left_out.patch`` (``tests/test_latchup.py``)
     - the substrate tie between the driver's long pull-downs MN14 and MN15 is left out of the layout
     - ``layout/latchup.py`` (LU.b on every part of N+Activ)
     - fails: part of MN14's active, centred at (258.58, 17.45) um in lna_core, lies up to 22.60 um from a tie,
       against 17.26 um at most on the drawn core (``pytest tests/test_latchup.py`` at commit 37df85d)

``signoff run signoff/lna.toml`` at commit d0ec380 caught 3 of the 4 circuit faults. Its model check of the PTAT
fault was then aimed at peak_high_switch_limit, and with R2 at ten times its value the model's high-state peak with
the switch at its limits moved from 138 GHz to 143 GHz, still inside its window of 137 to 143 GHz, so the copy met
that row and the fault was not caught. The same fault moves the low-state peak from 124 GHz to 130 GHz, outside its
window of 122 to 128 GHz, and the check is now aimed at peak_low_switch_limit (commit 0eaad2f). The faults check of
``signoff run signoff/lna.toml`` was then run again with that change and caught 4 of 4 (1246 s), with the figures
in the table. The layout fault is caught by ``signoff run signoff/lna_core.toml`` on the core of commit d0ec380
(faults 1 of 1, SIGNOFF PASS).

On the copy with the tenfold resistor the model's printout at tt gives S21 of -7.1 dB (low state) and -5.8 dB
(high state) against -7.1 dB and -5.8 dB from the transistors, and S11 of -8.9 dB and -11.8 dB. The model
still agrees with those transistors within 0.03 dB, so the model row that catches the fault is its band-centre
check with the switch at its limits.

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

Made by ``make crossing`` at commit d0ec380 on the extracted core. The 12 dB gain rows and the band centres,
which are held at typical only, are left out. The supply power, also held at typical only, is kept for
reference.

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
     - 15.67
     - 22.58
     - 25.39
     - 12.02
     - 26.43
     - 23.42
     - 15.14
     - 11.26
   * - gain_high
     - at least 10 dB
     - 15.09
     - 22.85
     - 26.97
     - 10.81
     - 27.85
     - 23.89
     - 14.59
     - 10.08
   * - s11_low
     - at most -7 dB
     - -15.65
     - -10.33
     - -7.39
     - -21.27
     - -7.317
     - -9.818
     - -16.09
     - -22.73
   * - s11_high
     - at most -7 dB
     - -15.82
     - -9.825
     - -7.364
     - -16.92
     - -7.118
     - -9.159
     - -16.8
     - -18.29
   * - nf_low
     - 0 to 9 dB
     - 6.305
     - 5.883
     - 4.048
     - 8.856
     - 4.025
     - 5.839
     - 6.36
     - 8.874
   * - nf_high
     - 0 to 9 dB
     - 6.625
     - 6.151
     - 4.094
     - 9.607
     - 4.086
     - 6.118
     - 6.67
     - 9.619
   * - mu_low
     - at least 1
     - 1.052
     - 1.032
     - 1.051
     - 1.033
     - 1.048
     - 1.048
     - 1.035
     - 1.035
   * - mup_low
     - at least 1
     - 1.057
     - 1.068
     - 1.057
     - 1.07
     - 1.068
     - 1.069
     - 1.057
     - 1.058
   * - mu_high
     - at least 1
     - 1.052
     - 1.032
     - 1.051
     - 1.033
     - 1.048
     - 1.048
     - 1.035
     - 1.035
   * - mup_high
     - at least 1
     - 1.057
     - 1.068
     - 1.057
     - 1.07
     - 1.068
     - 1.069
     - 1.057
     - 1.058
   * - wakeup_low
     - 0 to 100 ns
     - 55.7
     - 34.82
     - 58.57
     - 40.28
     - 49.22
     - 34.49
     - 52.62
     - 45.51
   * - wakeup_high
     - 0 to 100 ns
     - 55.93
     - 34.94
     - 58.64
     - 40.46
     - 49.3
     - 34.57
     - 52.86
     - 45.69
   * - power_low
     - 0 to 40 mW
     - 22.84
     - 41.26
     - 28.36
     - 39.39
     - 34.06
     - 48.04
     - 22.84
     - 32.9
   * - power_high
     - 0 to 40 mW
     - 23.79
     - 42.46
     - 29.59
     - 40.58
     - 35.55
     - 49.59
     - 23.79
     - 33.89
   * - vce_stage1_ce_low
     - 0.9 to 1.6 V
     - 1.049
     - 1.129
     - 1.299
     - 1.041
     - 1.285
     - 1.337
     - 1.049
     - 1.068
   * - vce_stage1_ce_high
     - 0.9 to 1.6 V
     - 1.049
     - 1.129
     - 1.299
     - 1.041
     - 1.285
     - 1.337
     - 1.049
     - 1.068
   * - vce_stage1_cb_low
     - 0.9 to 1.6 V
     - 1.177
     - 0.9804
     - 1.157
     - 1.083
     - 1.142
     - 1.008
     - 1.177
     - 1.092
   * - vce_stage1_cb_high
     - 0.9 to 1.6 V
     - 1.177
     - 0.9804
     - 1.157
     - 1.083
     - 1.142
     - 1.008
     - 1.177
     - 1.092
   * - vce_stage2_ce_low
     - 0.9 to 1.6 V
     - 1.043
     - 1.121
     - 1.298
     - 1.004
     - 1.285
     - 1.328
     - 1.043
     - 1.034
   * - vce_stage2_ce_high
     - 0.9 to 1.6 V
     - 1.042
     - 1.12
     - 1.298
     - 1.004
     - 1.285
     - 1.328
     - 1.042
     - 1.034
   * - vce_stage2_cb_low
     - 0.9 to 1.6 V
     - 1.265
     - 1.144
     - 1.25
     - 1.267
     - 1.256
     - 1.181
     - 1.265
     - 1.245
   * - vce_stage2_cb_high
     - 0.9 to 1.6 V
     - 1.265
     - 1.144
     - 1.25
     - 1.267
     - 1.256
     - 1.181
     - 1.265
     - 1.245
   * - idd_off_low_corners
     - 0 to 10 uA
     - 0.08884
     - 0.02752
     - 0.04594
     - 0.04765
     - 0.02086
     - 0.05007
     - 0.03407
     - 0.081
   * - idd_off_high_corners
     - 0 to 10 uA
     - 0.1297
     - 0.03602
     - 0.05747
     - 0.07413
     - 0.02706
     - 0.06394
     - 0.05315
     - 0.119
   * - idd_vddl_off_low
     - 0 to 10 uA
     - 0.006078
     - 0.02106
     - 0.005416
     - 0.02425
     - 0.005416
     - 0.01799
     - 0.006079
     - 0.02423
   * - idd_vddl_off_high
     - 0 to 10 uA
     - 0.005441
     - 0.01885
     - 0.004493
     - 0.01903
     - 0.004494
     - 0.0165
     - 0.00544
     - 0.01902
   * - idd_open
     - 0 to 10 uA
     - 0.0001287
     - 0.005873
     - 0.0001663
     - 0.0007774
     - 0.0001663
     - 0.006184
     - 0.0001287
     - 0.0007781
   * - base_off_low
     - 0 to 0.05 V
     - 4.01e-07
     - 3.848e-06
     - 1.554e-07
     - 2.187e-06
     - 1.017e-07
     - 3.718e-06
     - 1.114e-07
     - 2.572e-06
   * - base_off_high
     - 0 to 0.05 V
     - 4.078e-05
     - 3.063e-05
     - 6.608e-05
     - 4.653e-05
     - 0.000157
     - 0.0001481
     - 2.682e-05
     - 5.219e-05

Misses
~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - Missed
   * - cross_passives_bcs
     - nf_high (9.61 dB)
   * - cross_mim_bcs_slow_hot
     - nf_high (9.62 dB)

Both misses are the slow_hot miss of nf_high again, at the two hot slow cases, and are listed in
``signoff/pending``. Every other row that applies holds at every case. The least gain is 10.08 dB
(cross_mim_bcs_slow_hot, high state), the noise figure at 125 GHz is at most 8.87 dB, the least mu is 1.032
and the least mu-prime 1.057, and S11 is at most -7.12 dB (cross_mim_wcs_fast_cold, high state), which leaves
0.12 dB to the row limit. Wake-up takes at most 58.6 ns (cross_passives_wcs), every cascode VCE lies between
0.98 V (stage 1's common-base device at cross_fast_hot_low_supply) and 1.34 V, every standby current is at most
0.13 uA, and every HBT base with EN low is within 0.16 mV of GND.

The rows held at typical only print their verdicts at each case as well. The band-centre rows miss at all eight
cases (the low-state peak at 129 to 131.5 GHz on the four fast cases, the high-state peak at 133.5 to
136.5 GHz on the four slow ones), the 12 dB gain rows at the two hot slow cases, and the power rows at the
three hot cases with bcs resistors, up to 49.6 mW at cross_mim_wcs_fast_hot. None of these is a limit at a
crossing.

Compression and the absolute maximum input
------------------------------------------

The p1db testbench steps a tone up level by level (a small-signal level at -40 dBm, then four levels 3 dB apart
from its start level), each ramped in over 1 ns and held, and reads gain and the largest VCE of every RF device
over the last 32 periods of each level. In CI it runs at tt with 6 ns holds from -25 dBm. ``make compression``
runs it at every corner with 12 ns holds, from a start level per corner chosen where that corner's gain puts
compression, and then runs the overload testbench (one level at the rated input, held 12 ns) at every corner.
The two band states of each testbench run as two decks side by side. The target runs, per corner::

   signoff sim signoff/lna.toml p1db --corner CORNER --samples 0 -j 1 --at hold=12n --at start=START \
     --out build/compression/p1db_CORNER
   python3 -m lna.sweeps compression-table CORNER=RUN_FOLDER ...
   signoff sim signoff/lna.toml overload --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 5 \
     --out build/compression/overload

Compression results
~~~~~~~~~~~~~~~~~~~

Made by the p1db part of ``make compression`` at commit f13e62a on the extracted core (the five corners run
side by side, each level held 12 ns). The overload part was run at commit dc0aee4 with the rating set from
this table, and its figures are below.

.. list-table:: Settled compression and collector voltages, extracted core, commit f13e62a
   :header-rows: 1

   * - Corner
     - State
     - Small-signal gain
     - Input P1dB
     - Every VCE at 1.6 V or under up to
     - Largest VCE (stage 2's common-base device) at -40, then each level
   * - tt
     - low
     - 19.32 dB
     - -21.29 dBm
     - -18.22 dBm
     - -40 dBm: 1.262 V, -25 dBm: 1.419 V, -22 dBm: 1.490 V, -19 dBm: 1.576 V, -16 dBm: 1.669 V
   * - tt
     - high
     - 18.67 dB
     - -17.86 dBm
     - -19.90 dBm
     - -40 dBm: 1.267 V, -25 dBm: 1.444 V, -22 dBm: 1.527 V, -19 dBm: 1.631 V, -16 dBm: 1.746 V
   * - slow_cold
     - low
     - 15.67 dB
     - -20.37 dBm
     - -13.69 dBm
     - -40 dBm: 1.286 V, -22 dBm: 1.427 V, -19 dBm: 1.482 V, -16 dBm: 1.546 V, -13 dBm: 1.616 V
   * - slow_cold
     - high
     - 14.61 dB
     - -16.72 dBm
     - -15.18 dBm
     - -40 dBm: 1.289 V, -22 dBm: 1.444 V, -19 dBm: 1.507 V, -16 dBm: 1.580 V, -13 dBm: 1.654 V
   * - slow_hot
     - low
     - 11.60 dB
     - -14.60 dBm
     - the sweep's top level
     - -40 dBm: 1.258 V, -19 dBm: 1.382 V, -16 dBm: 1.433 V, -13 dBm: 1.491 V, -10 dBm: 1.549 V
   * - slow_hot
     - high
     - 9.99 dB
     - -11.38 dBm
     - the sweep's top level
     - -40 dBm: 1.259 V, -19 dBm: 1.393 V, -16 dBm: 1.449 V, -13 dBm: 1.516 V, -10 dBm: 1.586 V
   * - fast_cold
     - low
     - 26.26 dB
     - -26.94 dBm
     - -27.51 dBm
     - -40 dBm: 1.341 V, -31 dBm: 1.493 V, -28 dBm: 1.582 V, -25 dBm: 1.691 V, -22 dBm: 1.825 V
   * - fast_cold
     - high
     - 27.07 dB
     - -24.81 dBm
     - -29.96 dBm
     - -40 dBm: 1.366 V, -31 dBm: 1.560 V, -28 dBm: 1.675 V, -25 dBm: 1.822 V, -22 dBm: 1.997 V
   * - fast_hot
     - low
     - 23.13 dB
     - -22.65 dBm
     - -22.12 dBm
     - -40 dBm: 1.349 V (ce2), -28 dBm: 1.410 V (ce2), -25 dBm: 1.494 V, -22 dBm: 1.605 V, -19 dBm: 1.727 V
   * - fast_hot
     - high
     - 23.08 dB
     - -19.79 dBm
     - -24.01 dBm
     - -40 dBm: 1.347 V (ce2), -28 dBm: 1.449 V, -25 dBm: 1.554 V, -22 dBm: 1.693 V, -19 dBm: 1.858 V

The holds are long enough. At tt the same five levels held 6 ns (the p1db testbench of the sign-off run at
commit dc0aee4) and 12 ns (this table) read gains that differ by at most 0.026 dB up to -19 dBm and 0.091 dB
(low state) and 0.040 dB (high state) at -16 dBm, a level past compression, and every VCE by at most 5.0 mV.
The input P1dB moved by 0.07 dB (low state) and 0.08 dB (high state), from -21.22 and -17.78 dBm to -21.29 and
-17.86 dBm.

The stage 2 common-base device sets every figure except the first levels at fast_hot, where stage 2's
common-emitter device is the highest at small signal. Every VCE stays at or under 1.6 V up to -29.96 dBm at
all five corners, set at fast_cold in the high state, so the absolute maximum RF input is rated at -31 dBm
(1.560 V at fast_cold in the high state, 1.493 V in the low state). Compression misses the -20 dBm stretch
target in the low state at tt, slow_cold, fast_cold and fast_hot, and in the high state at fast_cold.

.. list-table:: Largest VCE of any RF device at the rated -31 dBm, settled, the overload part of ``make compression`` at commit dc0aee4
   :header-rows: 1

   * - Corner
     - Low state, 125 GHz
     - High state, 140 GHz
   * - tt
     - 1.325 V (cb2)
     - 1.338 V (cb2)
   * - slow_cold
     - 1.325 V (cb2)
     - 1.332 V (cb2)
   * - slow_hot
     - 1.280 V (cb2)
     - 1.284 V (cb2)
   * - fast_cold
     - 1.493 V (cb2)
     - 1.560 V (cb2)
   * - fast_hot
     - 1.387 V (ce2)
     - 1.382 V (ce2)

The overload testbench ramps the tone straight to -31 dBm and holds it 12 ns, and at fast_cold it reads
1.5600 V in the high state, as the compression staircase did at its -31 dBm level (1.560 V), so the two ways of
reaching the level agree to 1 mV. In CI the rows overload_vce_low and overload_vce_high hold it at fast_cold.

Bypass loop sweep
-----------------

The base of each common-base device is fed from its vcas route through a 1 kohm rppd and bypassed by an 80 fF
MIM capacitor in the level above the core, which it reaches through 5 ohm of damping in the core. The
inductance of the whole loop (base route, capacitor and ground return) is the explicit element lloop1 or lloop2
of ``netlist/lna.spice``, estimated from the drawn route at 5.1 pH for stage 1 and 5.4 pH for stage 2
(Datasheet, "Cascode base bypass"). An inductive common-base base is a negative resistance, so stability
depends on this inductance. On the first cut, 10 pH gave mu of -0.63 at fast_cold.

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

Made by ``make bypass-sweep`` at commit d0ec380 on the extracted core, fast_cold. Both loops are stepped
together, so the 5 pH row lies next to the estimates and the 10 pH row next to twice them.

.. list-table:: Stability and gain against the bypass loop inductance, extracted core, commit d0ec380
   :header-rows: 1

   * - Loop (pH)
     - mu, low
     - mu-prime, low
     - S21 at 125 GHz, low (dB)
     - mu, high
     - mu-prime, high
     - S21 at 140 GHz, high (dB)
   * - 0
     - 1.032
     - 1.068
     - 25.64
     - 1.032
     - 1.068
     - 26.44
   * - 5
     - 1.032
     - 1.068
     - 25.96
     - 1.032
     - 1.068
     - 27.15
   * - 10
     - 1.032
     - 1.068
     - 26.34
     - 1.032
     - 1.068
     - 28.08
   * - 15
     - 1.032
     - 1.068
     - 26.80
     - 1.032
     - 1.068
     - 29.36
   * - 20
     - 1.032
     - 1.068
     - 27.35
     - 1.032
     - 1.068
     - 31.21
   * - 25
     - 0.922
     - 0.272
     - 28.02
     - 0.432
     - -1.122
     - 34.16
   * - 30
     - 0.443
     - -1.751
     - 28.86
     - -0.383
     - -1.229
     - 39.26

From 0 to 20 pH both factors stay at 1.032 and 1.068 in both states, the figures of the sparam testbench at
fast_cold, whose least values lie at 1 GHz where the DC path and the supply network set them. From 25 pH both
fall below 1 (mu-prime of -1.12 in the high state), and at 30 pH mu is -0.38 in the high state. S21 rises with
the loop well before that, from 27.2 dB at 5 pH to 28.1 dB at 10 pH and 31.2 dB at 20 pH in the high state,
because the inductive base regenerates. At fast_cold the loop can therefore reach about four times its
estimate before the amplifier becomes unstable, while the sign-off rows hold it at twice the estimate at every
corner.

At commit d063e5b each cascode base sat directly on its vcas route, with a 1.35 pF bypass and a loop estimate
of 7 pH and 7.5 pH, and the sweep on that extracted core held both factors above 1 at every step (table
below). That record missed the hazard. The extraction put 66 to 72 fF of route capacitance on each base with no
inductance, and that capacitance acted as an ideal local bypass (Design notes, "Cascode bases held stable by
the extracted route capacitance"). Once the base was fed through 1 kohm, the same bypass gave a least mu of
-0.119 at fast_cold with the loop at its estimate (``signoff sim signoff/lna.toml sparam`` at commit 8cc55fe),
which led to the present 80 fF bypass.

.. list-table:: Stability and gain against the bypass loop inductance, extracted core, commit d063e5b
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

.. list-table:: Stability and gain against the bypass loop inductance, schematic, commit 2e6473c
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
