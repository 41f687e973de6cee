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
     - vcas divider at 0.80 of VCC (window 0.77 to 0.91), VCE1 between 1.05 and 1.42 V at tt.
     - ``wakeup`` prints the VCE of every HBT at each corner, and rows vce_* hold the four cascode devices
       between 0.9 and 1.6 V
   * - 10
     - A noise testbench with only the source resistor noiseless counts the 50 ohm load's noise, up to 0.2 dB at
       10 dB of gain.
     - minor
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
     - Each side of the PTAT core is eight separate unit instances, interleaved about a common centre in the
       layout.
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

equired before the extracted rows count.
     - the stage schematics (reference devices QR inside); the core layout is not built yet and is listed in
       ``signoff/pending``

Results of the covering runs
----------------------------

The rows were run with ``signoff run signoff/lna.toml`` at commit b92cbb9 on the extracted core, and the
layout rows with ``signoff run signoff/lna_core.toml``. The make targets are recorded in ``doc/verification_runs.rst``.

.. list-table::
   :header-rows: 1

   * - #
     - Result
   * - 1
     - With the switch at Ron of 12 ohm and C_off of 20 fF, the model's S21 peaks at 125 GHz and 142 GHz at tt
       (rows peak_low_switch_limit and peak_high_switch_limit). With the switch as simulated, the peaks are at
       127.5 GHz and 142.5 GHz.
   * - 2, 3
     - With EN low the supply current is at most 0.040 uA over the five corners (0.016 uA at fast_hot), and vb1,
       vb2, vcas1, vcas2 and drv sit within 1.2 mV of GND in both states at every corner. The planted fault
       that joins stage 1's reference resistor to VCC past its enable switch draws 78 uA at fast_hot and fails
       both power-down rows.
   * - 4, 17
     - 33.9 mW in the low state and 35.1 mW in the high state at tt. lna_core alone draws 14.2 mA from VCC with
       EN and BAND high at tt (row idd_high of ``signoff/lna_core.toml``).
   * - 5, 18
     - 32.1 to 38.2 mW over 20 seeds in the high state, and at least 18.0 dB (low state) and 14.6 dB (high
       state) of gain.
   * - 6, 7, 15
     - Open. At slow_hot the gain is 10.8 dB (low state) and 6.9 dB (high state), and the noise figure 10.6 dB
       and 10.9 dB. Three attempts are recorded in the design notes, and the rows are listed in
       ``signoff/pending``.
   * - 8
     - 77 ns at slow_cold, 52 ns at tt.
   * - 9, 19
     - Every cascode VCE lies between 1.04 V (fast_hot) and 1.35 V over the five corners.
   * - 10
     - A matched 3 dB pad and a 6 dB pad at 290 K give noise figures of 3.0 and 6.0 dB through the project's
       noise measurement (``tests/test_post.py``).
   * - 11, 16
     - With the loops at 7 pH and 7.5 pH and at twice them, the least mu is 1.079 and the least mu-prime 1.010
       (fast_cold) over both states and the five corners. ``make bypass-sweep`` holds mu above 1.07 and
       mu-prime above 1.01 from 0 to 30 pH at fast_cold.
   * - 12
     - With VDDL, EN and BAND at 0 V after a run, at most 0.024 uA, and with EN and BAND open, at most 0.006 uA,
       over the five corners.
   * - 13
     - S11 is at most -9.6 dB over the corners (fast_cold, low state) and -10.1 dB over 20 seeds at tt.
   * - 14
     - Open. Input P1dB is -21.5 dBm (low state) and -15.2 dBm (high state) at tt. The largest common-base VCE
       at -20 dBm input is 1.34 V in stage 1 and 1.52 V in stage 2 (low state) at tt, but stage 2 reaches
       1.75 V at fast_hot and 1.99 V at fast_cold, where -20 dBm is 3 to 7 dB past compression. Listed in
       ``signoff/pending`` and stated in the datasheet.
   * - first cut
     - lna_core is clean in DRC, matches in LVS, and its planted missing via fails LVS
       (``signoff run signoff/lna_core.toml``: SIGNOFF PASS).
