Design review
=============

The architecture was reviewed before any circuit was designed. Cases 1 to 10 were worked by hand from the
PDK's model files against the specification, and the plan was corrected before the schematics were started.
Cases 11 to 19 come from a review of the first transistor-level cut (read as netlists and testbenches and
simulated in scratch copies), a study of the slow_hot corner with the cascade model, and a reading of the plan
as revised after it. The last column names the testbench, run or test that covers each case. Rows are named as
in ``signoff/lna.limits.toml`` and ``signoff/lna.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A switch that shorts only the far segment of a two-segment stub sees about 6 ohm of line against its own
       8 to 12 ohm of Ron, so the high state resonates at 128 to 136 GHz and loses 1 to 3 dB.
     - serious
     - The switch closes a separate shunt branch (C_sb, L_sw) from the interstage node, and L11 across the switch
       resonates its off capacitance and returns it to GND. The interstage is sized with the switch at Ron of
       12 ohm and C_off of 20 fF.
     - ``sparam`` at every corner (rows gain_low, gain_high, s11_low, s11_high); the interstage run with the
       switch at its limits in the design notes
   * - 2
     - Bias-cell enable devices gated from the 1.2 V EN get 0.16 V of gate drive at slow_cold, and a shunt
       enable leaves R_REF drawing current with EN low.
     - serious
     - EN is level-shifted to VCC (enh, enhb) in lna_driver, and every bias branch is switched at its top by an
       hv PMOS on enhb.
     - ``standby`` at every corner (rows idd_off_low, idd_off_high at fast_hot), ``wakeup`` at every corner
   * - 3
     - With EN low the cascode bases rise to VCC and the common-emitter bases float, so Q1 and Q3 stand about
       2.3 V with an open base, above BVceo, with an avalanche loop gain near 0.8.
     - serious
     - hv NMOS clamps on enhb hold vb1, vb2, vcas1 and vcas2 at GND while EN is low, and the driver holds drv
       at GND, so every HBT base is grounded.
     - ``standby`` prints vb1, vb2, vcas1, vcas2 and drv with EN low at each corner it runs
   * - 4
     - A bias cell of 0.7 mA cannot supply references at the stage density and two cascode dividers, so the
       power budget was short by 3 mW.
     - serious
     - Bias cell budgeted at about 1.6 to 2 mA, stage 2 at 6.5 mA, switch base at 1 mA.
     - rows power_low, power_high at tt
   * - 5
     - The PDK gives every npn13G2 instance a 10% area spread whatever its Nx, so an undegenerated mirror spreads
       by 14% and the worst of 20 seeds passes 40 mW.
     - serious
     - Base-feed resistors of at least beta VT/Ic on each stage device, the reference's scaled by the mirror
       ratio; every device that must mismatch on its own is a separate instance.
     - rows power_high_mc, gain_low_mc, gain_high_mc (20 fixed seeds at tt)
   * - 6
     - At slow_hot the stage current falls and the HBTs lose about a quarter of their fT, so the gain fell 2.5 to
       5.6 dB, below 10 dB at 140 GHz.
     - serious
     - Schematic target of 16 dB at tt and 12.5 dB at slow_hot, and a reference current that rises with
       temperature to hold stage gm at 85 C within 10% of 27 C.
     - ``sparam`` at slow_hot (rows gain_low, gain_high)
   * - 7
     - From the stage-1 noise and the network losses the noise figure came to 7.5 to 8 dB at tt and 9.4 to
       10.1 dB at slow_hot.
     - serious
     - Schematic target of 6.5 dB at tt with at most 0.5 dB of input-network loss, stage 1 at its noise-optimum
       density.
     - ``noise`` at slow_hot (rows nf_low, nf_high)
   * - 8
     - A 20 ns bias pole settles to 3% in 70 ns at tt and 85 to 91 ns at slow_cold with the thermal pole, and a
       base-voltage pole needs 6.3 time constants.
     - serious
     - Slowest pole 12 ns on a current path and 8 ns on a base-voltage path, EN level shift 5 ns at most at
       slow_cold.
     - ``wakeup`` at every corner (rows wakeup_low, wakeup_high)
   * - 9
     - VCE1 plus VCE2 equals VCC while vcas is a fixed fraction of VCC, so a design with VCE1 of 0.9 V at tt has
       0.76 V at slow_cold and VCE2 of 1.70 V at fast_cold, past the model's vce_max of 1.6 V.
     - serious
     - vcas divider at 0.84 of VCC in the drawn core (window 0.78 to 0.87), VCE1 between 1.05 and 1.42 V at tt.
     - ``wakeup`` prints the VCE of every HBT at each corner, and rows vce_* hold the four cascode devices
       between 0.9 and 1.6 V
   * - 10
     - A noise testbench with only the source resistor noiseless counts the 50 ohm load's noise, up to 0.2 dB at
       10 dB of gain.
     - minor
     - Source and load resistors of the noise testbench are both noiseless.
     - the noise measurement's known-answer test in ``tests/test_post.py`` (a matched pad at 290 K has a noise
       figure equal to its loss)
   * - 11
     - 10 pH in series with the 1.35 pF cascode base bypass of both stages gave mu of -0.63 and mu-prime of
       -0.83 at fast_cold in the high state (S21 of 39 dB, S11 of -1.3 dB), and 5 pH gave mu of 0.64. Extraction
       gives capacitance only, so no extracted run would show it.
     - critical
     - The bypass capacitors left the stage cells for the level above (``xcb1``, ``xcb2`` in ``netlist/lna.spice``),
       each with an explicit loop inductance (``lloop1``, ``lloop2``) estimated from the drawn route, and a
       damping rppd (RD1, RD2) sits in lna_core between each cascode base and its port cb1 or cb2.
     - ``sparam`` runs each state at the estimated loop and at twice it, and rows mu_* and mup_* hold the worse
       of the two (``mu_*_loop_min`` and ``mu_*_loop2x_min`` are printed). ``make bypass-sweep`` records 0 to
       30 pH at fast_cold
   * - 12
     - With VCC up, EN, BAND and VDDL falling to 0 V left 13.8 mA at tt and 18.1 mA at fast_hot, with enh and
       drv high, because both level shifters were pulled down only from the VDDL domain.
     - serious
     - Each level shifter has a long hv PMOS from VCC, gated by VDDL, that sets the off state when VDDL is
       absent, and EN and BAND have weak hv NMOS pull-downs gated by VDDL.
     - rows idd_vddl_off_low, idd_vddl_off_high and idd_open at every corner (``standby``)
   * - 13
     - S11 in the high state was -7.95 dB at fast_cold, -6.77 dB there with the MIM at +10%, and -4.59 dB in the
       worst of 20 seeds at fast_cold.
     - serious
     - The input match is sized for -9 dB with the MIM spread crossed with either HBT corner.
     - rows s11_low_mc and s11_high_mc (20 seeds at tt), and the MIM crossings of ``make crossing``
   * - 14
     - Input P1dB in the low state was -22.2 dBm at tt, set by stage 2's base swing where L5 resonates with its
       input, and the common-base VCE reached 1.74 V at -18 dBm.
     - stretch
     - Left to the re-sizing of the networks.
     - ``p1db`` at every corner (stretch rows), which also prints the largest common-base VCE at -20 dBm
       (``vcb1_peak_*_v``, ``vcb2_peak_*_v``)
   * - 15
     - At slow_hot a cascode cell had about 7.1 dB NFmin at 140 GHz and 9.1 dB MAG at 0.75 mA per Nx unit, and
       three sizings of the networks alone reached at most 10.8 dB and 8.7 dB of noise figure at 140 GHz.
     - serious
     - Stages at about 1.1 mA per Nx unit (stage 1 Nx 4, stage 2 Nx 6), a bias cell whose stage currents hold
       at slow_hot, and networks sized again over the corners. The attempts are recorded in the design notes.
     - ``sparam`` and ``noise`` at slow_hot (rows gain_low, gain_high, nf_low, nf_high)
   * - 16
     - A bypass moved out of the core adds its base route to the loop (about 10 pH for 25 um of top metal) and
       had lost its damping resistor, and a testbench at the nominal loop alone would not see the hazard.
     - serious
     - cb1 and cb2 are drawn beside each common-base device, the route is counted in the loop estimate, and
       the damping rppd is inside the core.
     - as case 11
   * - 17
     - At 1 to 1.5 mA per Nx unit the mirror references draw 2.0 to 3.0 mA, so a bias cell of 1.6 to 2 mA
       cannot feed them.
     - serious
     - Bias cell budgeted at 2.7 mA and the switch base at 0.5 mA, 35.5 mW nominal in the high state.
     - rows power_low, power_high at tt, and lna_core's row idd_high
   * - 18
     - The PTAT core's area spread moves every stage current together by 5 to 7%, which no base-feed resistor
       reduces.
     - serious
     - Each side of the PTAT core is built of separate unit instances (four Nx 1 diodes against sixteen Nx 5
       devices), interleaved about a common centre in the layout. The extracted netlist that the testbenches
       simulate keeps the four diodes as four Nx 1 instances, so each draws its own area mismatch.
     - row power_high_mc (20 seeds at tt)
   * - 19
     - A self-biased PTAT core has a zero-current state, a PTAT reference runs about 1.3 times its tt current
       at fast_hot, and the inner nets of lna_core carried no wire load while schematic.
     - minor
     - The PTAT side is fed from VCC through a resistor, so it has no zero-current state. The VCE window is
       held at every corner. lna_core's schematic carries 5 fF on each inner net, left out of the LVS netlist.
     - rows vce_* at every corner, ``wakeup`` (which starts from the all-off state)

Found in the first cut
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The core was drawn and checked only as five separate leaves, never placed and wired, and the mirror
       references sat in the bias cell far from the stage devices they set.
     - serious
     - The mirror references are in lna_stage1 and lna_stage2 beside Q1. lna_core places and wires the five
       leaves and is the one drawn cell, with its own DRC, LVS and extraction.
     - ``signoff run signoff/lna_core.toml`` (drc, lvs, pex), and every bench of ``signoff/lna.toml`` simulates
       its extraction


Review of the drawn core
------------------------

The drawn core was reviewed as netlists, testbenches, layout and results, and parts of it were simulated in
scratch copies: a designer's reading (cases 20 to 25), a study of each stage's stability against its slow_hot
gain, a loss and noise ledger with the cascade model, and an attempt at the slow_hot rows by the networks alone
(cases 26 and 27). A reading of the plan revised after it gave cases 28 to 32. Case 24 is stated in the
datasheet with the fix designed on the schematic and not drawn, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The compression testbench applies the full tone at t = 0 and reads gain and VCE within 600 ps, while the
       cascode bases settle under drive in about 9 ns and stage 1's base in about 50 ns.
     - serious
     - The tone is stepped level by level, each level ramped in over 1 ns and held 6 ns (12 ns in ``make
       compression``), and gain and every VCE are read over its last 32 periods. The slow node proved to be
       stage 2's base (time constant about 2.5 ns at tt, 4 ns at fast_cold), while stage 1's base moved by 1.4 mV
       (design notes, "Compression read before the bias settled"). The two band states run side by side.
     - ``p1db`` at tt in CI, ``make compression`` at every corner
   * - 21
     - Under -20 dBm the common-base VCE of stage 2 passes 1.6 V at the fast corners, and the datasheet rates
       no RF input.
     - serious
     - The absolute maximum RF input is rated at -31 dBm, the largest input at which every VCE stays at or
       under 1.6 V at all five corners (set at fast_cold, high state), stated in the datasheet 11 dB under the
       compression target. No circuit change to lower the swing has been tried.
     - rows overload_vce_low, overload_vce_high at fast_cold; ``make compression`` at every corner
   * - 22
     - The pending reasons of the slow_hot rows said every sizing that holds mu at fast_cold leaves 6 to 7 dB,
       but the three recorded attempts had changed only the networks and the damping.
     - serious
     - Four more attempts changed the network topology, the stages and the bias cell (design notes, "Gain and
       noise figure at slow_hot after the cascode base feed"). Each pending reason now gives the best figure,
       what each attempt changed and the bound from the model's ledger.
     - ``sparam`` and ``noise`` at slow_hot (rows gain_high, nf_low, nf_high)
   * - 23
     - The standby figures are a signed sum of the VCC and VDDL currents.
     - minor
     - Every standby figure is the sum of the magnitudes of the two supply currents, and each supply's part is
       printed beside it (``*_vcc_*``, ``*_vddl_*``).
     - ``standby`` (rows idd_off_*, idd_vddl_off_*, idd_open)
   * - 24
     - A VCC ramp with EN low is not simulated, and the level shifters pass through a state that turns the
       stages on for a few ns.
     - minor
     - The EN-low runs of the standby testbench start with both supplies ramping up in 5 ns and print the peak
       supply and stage currents and the supply current 50 ns after the ramp, which a row holds. The glitch is
       stated in the datasheet. Gate capacitances that start both level shifters in the off state were designed
       on the schematic (design notes, "Level shifters on while VCC ramps"), but they slow the turn-off and are
       not drawn (``review_power_up``).
     - ``standby`` (rows idd_powerup_low, idd_powerup_high at every corner)
   * - 25
     - The layout script assigns Metal3 tracks in a class of its own, ``make sim`` does not build the GDS, and
       the extraction merges the four Nx 1 PTAT diodes into one device.
     - minor
     - Every Metal3 track is drawn at the extent written for its net where its leaf cell is drawn, and so are
       the Metal4 risers and the ground stacks of the grounded tracks. ``make sim``, ``make crossing`` and
       ``make bypass-sweep`` build the GDS first. The extracted netlist that the testbenches simulate keeps the
       four diodes as four Nx 1 instances (only the LVS netlist combines parallel devices), so no merge was
       found to stand in for.
     - ``signoff run signoff/lna_core.toml`` (DRC, LVS, the bypass-via fault); the extracted ``cells.spice``
   * - 26
     - A stage made unconditionally stable on its own needs resistive loss at its collector and keeps only 5.6
       to 7.3 dB of available gain at 140 GHz and slow_hot.
     - serious
     - Stability comes from the networks and from the cascode base bypass drawn next to each base. The stages
       keep no stabilising loss.
     - ``sparam`` (rows mu_low, mup_low, mu_high, mup_high, loop at its estimate and doubled)
   * - 27
     - The slow_hot ledger of the drawn core put 4.6 dB of the high state's available gain in the interstage,
       2.0 dB in the output network and 2.0 dB in stage 2's source mismatch, and the networks alone reached
       12.1 and 8.2 dB at slow_hot with the peaks outside their windows.
     - serious
     - Networks sized for slow_hot first with the four peak rows held, a shunt stub at the stage 2 base, a DC
       path at RFIN, denser stages and a bias cell whose slow_hot currents hold at tt. The model prints the
       ledger at every corner (``ledger_*`` figures of the ``model`` bench).
     - ``sparam`` and ``noise`` at slow_hot and tt, ``model`` at every corner
   * - 28
     - A bias cell of 1.2 mA cannot feed Nx 1 references at the stage density; with them the high state comes
       to 42.3 mW.
     - serious
     - Stage density from smaller devices (Nx 3 and Nx 5 at 1.3 mA per Nx unit), the bias cell at its two
       references plus about 0.6 mA.
     - rows power_high and power_high_mc
   * - 29
     - Listing a tt peak window as missed would ease a met row, and the planted PTAT fault needs the switch-limit
       row to hold on the clean design.
     - serious
     - The four peak rows are constraints of every sizing.
     - rows peak_low, peak_high, peak_low_switch_limit, peak_high_switch_limit; fault
       ``ptat_resistor_tenfold_model``
   * - 30
     - S11 moves by about 0.2 in magnitude between tt, fast_cold, the MIM crossings and the seeds, so a full noise
       match at the input would break the S11 rows.
     - serious
     - S11 of at most -8.5 dB at fast_cold and at the MIM crossings was a constraint of the sizing until attempt
       A7. The binding nf_low row outranks it, so A8 holds S11 at -7.5 dB there and lists the margin in
       ``signoff/pending``.
     - rows s11_low, s11_high, s11_low_mc, s11_high_mc; ``make crossing``
   * - 31
     - The noise floor left out the interstage: the full cascade gives about 9.45 dB at 140 GHz at best.
     - serious
     - The noise figure is budgeted as the whole cascade, and the model prints each section's share of the
       noise factor. nf_high stays in ``signoff/pending`` with that bound.
     - ``noise`` at slow_hot, ``ledger_*_noise_share_*`` of the ``model`` bench
   * - 32
     - The extraction put 70 to 80 fF of vcas route capacitance on each cascode base with no inductance, and that
       capacitance held the stability rows. On the schematic the doubled loop gave mu of -0.79 and -1.64 at
       fast_cold.
     - critical
     - Each cascode base is fed through a 1 kohm rppd beside its device, the bypass is 80 fF against the core
       edge with 5 ohm of damping, and the loop is estimated again from the drawn geometry (5.1 and 5.4 pH).
     - ``sparam`` at every corner with the loop at its estimate and doubled

Review under mismatch at the corners
-----------------------------------

The design of commit ec93d5c was read and simulated again with twenty seeds at the corners where the rows bind
(cases 33 to 38), and the plan revised after it was read once more (cases 39 to 42). The specification's rows
now hold gain, S11 and noise figure under mismatch at every corner. None of these cases is mended yet. Each
stands in ``signoff/pending`` (the rows gain_high_mc, s11_low_mc, s11_high_mc, nf_low_mc and nf_high_mc with
their figures, and the items review_mismatch_corners and review_passive_model).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Mismatch was held only at tt. At slow_hot twenty seeds give S21 at 140 GHz of 9.13 to 11.40 dB, 8 of 20
       under 10 dB, and move the high-state peak from 129.5 to 139 GHz.
     - critical
     - Open. Mismatch rows at every corner are in place and missed.
     - rows gain_low_mc, gain_high_mc at every corner
   * - 34
     - At fast_cold twenty seeds give S11 of -9.88 to -6.14 dB in the high state and -7.96 to -6.68 dB in the
       low state.
     - serious
     - Open. About 5 pH of emitter degeneration on stage 1 and the input sized again.
     - rows s11_low_mc, s11_high_mc at every corner
   * - 35
     - NF at 125 GHz at slow_hot runs from 8.65 to 9.06 dB over twenty seeds, and NF at 140 GHz from 9.54 to
       9.82 dB.
     - serious
     - Open. nf_high and nf_high_mc are out of reach with their records.
     - rows nf_low_mc, nf_high_mc at every corner
   * - 36
     - The high state peaks at 138 GHz at tt and 133.5 GHz at slow_hot, so 140 GHz sits on the upper slope.
     - serious
     - Open. The tt peak placed for the corner shift, the interstage sized for available gain.
     - peak rows, gain_high_mc
   * - 37, 42
     - The passive model puts its 140 GHz loss in series at DC as well (42 ohm in L6) and gives every inductor a
       Q of about 0.1 at 1 GHz, where the least mu and mu-prime sit.
     - serious
     - Open. Metal DC resistance and a loss rising with frequency to Q 15 at 140 GHz.
     - ``sparam`` at every corner, ``make bypass-sweep``
   * - 38
     - The least mu and mu-prime are port loss below 3 GHz, and several comments are stale.
     - minor
     - Open.
     - this table
   * - 39
     - The revised nominal targets do not cover the spreads that the seeds show.
     - critical
     - Open. The extreme seeds join the sizing case set.
     - gain_*_mc, s11_*_mc, nf_low_mc
   * - 40
     - A second switch device would take the worst seed's power past 40 mW.
     - serious
     - Open.
     - power_high_mc
   * - 41
     - An emitter route for degeneration adds to stage 1's bypass loop.
     - serious
     - Open.
     - ``sparam`` with the loop doubled, ``make bypass-sweep``

Results of the covering runs
----------------------------

The rows were run with ``signoff run signoff/lna.toml`` at commit d0ec380 on the extracted core, and the
layout rows with ``signoff run signoff/lna_core.toml``. The compression and standby figures of cases 14, 20, 21,
23 and 24 are from the run at commit dc0aee4, whose circuit is the same. The make targets are recorded in
``doc/verification_runs.rst``.

.. list-table::
   :header-rows: 1

   * - #
     - Result
   * - 1, 29
     - With the switch at Ron of 12 ohm and C_off of 20 fF, the model's S21 peaks at 124 GHz and 138 GHz at tt
       (rows peak_low_switch_limit and peak_high_switch_limit). With the switch as simulated, the peaks are at
       127 GHz and 138 GHz. The planted PTAT fault moves the model's low-state peak to 130 GHz, out of its
       window.
   * - 2, 3
     - With EN low the supply current is at most 0.25 uA over the five corners (0.027 uA at fast_hot). The
       planted fault that joins stage 1's reference resistor to VCC past its enable switch fails both
       power-down rows.
   * - 4, 17, 28
     - 34.2 mW in the low state and 35.4 mW in the high state at tt.
   * - 5, 18
     - 32.7 to 38.9 mW over 20 seeds in the high state, and at least 18.2 dB (low state) and 17.8 dB (high
       state) of gain.
   * - 6, 15, 22, 26, 27
     - 11.7 dB (low state) and 10.5 dB (high state) at slow_hot. The attempts are in the design notes.
   * - 7, 31
     - nf_low is met at 8.82 dB at slow_hot. nf_high is open at 9.58 dB there and stands in ``signoff/pending``
       with the bound from the model's ledger. At tt the noise figure is 6.19 dB and 6.49 dB.
   * - 8
     - 55.9 ns at slow_cold, 40.7 ns at tt.
   * - 9, 19
     - Every cascode VCE lies between 1.01 V (stage 1's common-base device, fast_hot) and 1.34 V over the five
       corners.
   * - 10
     - A matched 3 dB pad and a 6 dB pad at 290 K give noise figures of 3.0 and 6.0 dB through the project's
       noise measurement (``tests/test_post.py``).
   * - 11, 16, 32
     - With the loops at 5.1 pH and 5.4 pH and at twice them, the least mu is 1.032 (fast_hot) and the least
       mu-prime 1.057 (slow_cold) over both states and the five corners. ``make bypass-sweep`` holds both above
       1 up to 20 pH at fast_cold.
   * - 12
     - With VDDL, EN and BAND at 0 V after a run, at most 0.024 uA, and with EN and BAND open, at most 0.006 uA,
       over the five corners.
   * - 13, 30
     - S11 is at most -7.5 dB over the corners (fast_cold) and -9.6 dB over 20 seeds at tt. The plan's margin
       of -8.5 dB is given up for the binding nf_low row and is listed in ``signoff/pending``.
   * - 14
     - Settled, input P1dB is -21.2 dBm (low state) and -17.8 dBm (high state) at tt in the sign-off run at
       commit dc0aee4, and -26.9 and -24.8 dBm at fast_cold in ``make compression``. Every VCE stays at or
       under 1.6 V up to the rated -31 dBm at all five corners (1.56 V at fast_cold).
   * - first cut
     - lna_core is clean in DRC, matches in LVS, and its planted missing via fails LVS
       (``signoff run signoff/lna_core.toml``: SIGNOFF PASS).
