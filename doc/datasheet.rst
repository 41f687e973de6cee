Dual-band D-band LNA datasheet
==============================

The LNA is a two-stage npn13G2 cascode amplifier for the receive path of an FMCW radar sensor in IHP SG13G2.
A single npn13G2 switch in the interstage network selects the 125 GHz band state (BAND low) or the 140 GHz
band state (BAND high), and the output network's load reflection is chosen to balance the gain of the two
states. EN powers the amplifier up for a chirp and down between chirps, and every bias path is switched off
while EN is low.

The drawn core (lna_core) holds both stages, the switch, the bias cell and the EN and BAND driver. The input,
interstage and output networks, the cascode base bypass capacitors and the supply decoupling are placed outside
it and are modelled in SPICE as lumped elements (lines and inductors with a Q of 15 at 140 GHz, MIM capacitors
with a Q of 30). Every figure below is simulated on the extraction of the drawn core (capacitance only) with
those networks around it, unless its source says otherwise.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - VCC
     - 2.5 V +-5%
   * - VDDL
     - 1.2 V +-10%
   * - Temperature
     - -40 C to 85 C
   * - Process corners
     - tt, slow (ss MOS with wcs resistors, capacitors and HBTs), fast (ff with bcs)
   * - Source and load
     - 50 ohm at RFIN and RFOUT, both DC-blocked on chip
   * - EN and BAND
     - 1.2 V CMOS levels referred to VDDL, 100 ps edges through 200 ohm in every testbench

The five sign-off corners are tt (2.5 V, 27 C), slow_cold and slow_hot (slow, 2.375 V, -40 C and 85 C) and
fast_cold and fast_hot (fast, 2.625 V, -40 C and 85 C). VDDL follows VCC's direction at each corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFIN
     - input
     - RF input, 50 ohm
   * - RFOUT
     - output
     - RF output, 50 ohm, drives the following mixer
   * - VCC
     - supply
     - stages, bias cell and driver output stage
   * - VDDL
     - supply
     - input inverters of EN and BAND
   * - GND
     - ground
     - substrate and RF ground
   * - EN
     - input
     - 1 turns the amplifier on, 0 turns every static path off and grounds every HBT base
   * - BAND
     - input
     - 0 selects 125 GHz (switch off), 1 selects 140 GHz (switch on)

The core's own ports, for integration in the level above, are in1, a, in2, b and w (RF nodes on 2 um TopMetal2
lanes at the top edge), cb1 and cb2 (cascode base bypass, at the side edges), and vcc, vddl, en, band and gnd at
the bottom edge.

Performance
-----------

The run column names the command that made each figure. "sign-off" is ``signoff run signoff/lna.toml`` at
commit b92cbb9 (its ``spec/values.csv``), "plots" is ``make plots`` at commit 59f3d8e, and "p1db" is ``signoff
sim signoff/lna.toml p1db`` at each corner at commit 634582f, whose testbench runs at fast_cold too. Typical is tt. Worst is over the five corners, or over 20 fixed
mismatch seeds at tt where it says so.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Typical
     - Worst
     - Limit
     - Source
     - Run
   * - Gain (S21)
     - 125 GHz, low state
     - 19.4 dB
     - 10.8 dB (slow_hot), 18.0 dB (20 seeds)
     - 12 dB at tt, 10 dB at every corner
     - extracted
     - sign-off
   * - Gain (S21)
     - 140 GHz, high state
     - 15.6 dB
     - 6.9 dB (slow_hot), missed; 14.6 dB (20 seeds)
     - 12 dB at tt, 10 dB at every corner
     - extracted
     - sign-off
   * - Gain peak
     - low state, high state
     - 127.5 GHz, 142.5 GHz
     - 123.0 GHz, 135.5 GHz (slow_hot)
     - 122 to 128 GHz, 137 to 143 GHz at tt
     - extracted
     - sign-off, plots
   * - Gain peak, switch at its limits
     - C_off 20 fF (low), Ron 12 ohm (high)
     - 125 GHz, 142 GHz
     -
     - 122 to 128 GHz, 137 to 143 GHz at tt
     - model on the extracted core
     - sign-off
   * - 3 dB bandwidth
     - low state, high state
     - 119.1 to 135.2 GHz, 125.1 to 154.5 GHz
     -
     -
     - extracted
     - plots
   * - Noise figure
     - 125 GHz, low state, 290 K source
     - 8.3 dB
     - 10.6 dB (slow_hot), missed
     - 9 dB
     - extracted, .noise
     - sign-off
   * - Noise figure
     - 140 GHz, high state, 290 K source
     - 7.6 dB
     - 10.9 dB (slow_hot), missed
     - 9 dB
     - extracted, .noise
     - sign-off
   * - Input match (S11)
     - 125 GHz, low state
     - -18.0 dB
     - -9.6 dB (fast_cold), -10.1 dB (20 seeds)
     - -7 dB
     - extracted
     - sign-off
   * - Input match (S11)
     - 140 GHz, high state
     - -16.8 dB
     - -11.3 dB (fast_cold), -12.3 dB (20 seeds)
     - -7 dB
     - extracted
     - sign-off
   * - Output match (S22)
     - 125 GHz low state, 140 GHz high state
     - -2.8 dB, -8.4 dB
     - -4.8 dB, -12.1 dB at slow_hot
     -
     - extracted
     - plots
   * - Reverse isolation (S12)
     - 125 GHz low state, 140 GHz high state
     - -53.0 dB, -51.9 dB
     - -53.0 dB, -52.1 dB at slow_hot
     -
     - extracted
     - plots
   * - Least mu and mu-prime
     - 1 to 220 GHz, both states, bypass loop at its estimate and at twice it
     - 1.080, 1.018
     - 1.079 (fast_hot), 1.010 (fast_cold)
     - 1
     - extracted
     - sign-off
   * - Wake-up
     - EN edge to both collector currents within 3% of final
     - 52 ns
     - 77 ns (slow_cold)
     - 100 ns
     - extracted
     - sign-off
   * - Supply power
     - low state, high state
     - 33.9 mW, 35.1 mW
     - 38.2 mW (high state, worst of 20 seeds)
     - 40 mW at tt
     - extracted
     - sign-off
   * - Power-down current
     - EN low, BAND low or high
     - 0.010 uA, 0.013 uA
     - 0.040 uA (slow_hot)
     - 10 uA
     - extracted
     - sign-off
   * - Power-down current
     - VDDL, EN and BAND at 0 V after a run
     - 0.010 uA
     - 0.024 uA (slow_hot)
     - 10 uA
     - extracted
     - sign-off
   * - Power-down current
     - EN and BAND open
     - 0.0002 uA
     - 0.006 uA (fast_hot)
     - 10 uA
     - extracted
     - sign-off
   * - Input 1 dB compression
     - 125 GHz, 140 GHz
     - -21.5 dBm, -15.2 dBm
     - -26.9 dBm, -22.7 dBm (fast_cold)
     - -20 dBm (stretch)
     - extracted
     - sign-off, p1db
   * - Gain difference of the states
     - at their centres
     - 3.7 dB
     - 3.9 dB (slow_hot)
     - 1.5 dB (stretch)
     - model on the extracted core
     - sign-off
   * - Model against transistors
     - S21 at both centres
     - 0.06 dB
     - 0.11 dB (fast_cold)
     - 1 dB
     - model on the extracted core
     - sign-off
   * - Core area
     - lna_core, from its layout
     - 276.6 um x 144.9 um, 40,086 um2
     -
     -
     - layout
     - ``signoff run signoff/lna_core.toml``

The VCE of every stage device stays between 1.04 V and 1.35 V at every corner in both states (window 0.9 to
1.6 V). Under a -20 dBm input, which is past compression at every corner but slow_hot, the peak VCE of stage
2's common-base device in the low state is 1.52 V at tt, 1.75 V at fast_hot and 1.99 V at fast_cold (1.87 V
in the high state there, p1db runs), above the 1.6 V for which the PDK's model flags the device. The largest input
that keeps it under 1.6 V at the fast corners was not measured.

Noise parameters
~~~~~~~~~~~~~~~~

The noise figure above is for a 50 ohm source, where the input network is matched for S11. The amplifier's
noise parameters at tt are below, from the cascade model on the extracted core (the Touchstone files of its
run in the sign-off run, see the model section).

.. list-table::
   :header-rows: 1

   * - State
     - Frequency
     - NFmin
     - Gamma_opt
     - Rn / 50 ohm
   * - low
     - 125 GHz
     - 6.88 dB
     - 0.52 at -107 deg
     - 1.60
   * - high
     - 140 GHz
     - 7.14 dB
     - 0.35 at -93 deg
     - 1.60

Band selection and power-down
-----------------------------

With BAND high the driver sources about 0.5 mA into the switch base through a 3.2 kohm rppd, and the switch
closes a shunt branch of the interstage that moves the gain peak from 125 GHz to 140 GHz. With EN low every bias
branch is open at its top, every HBT base is clamped to GND, and the driver output is at GND. If VDDL is lost
while VCC stays, a long hv PMOS from VCC in each level shifter sets the off state, and weak pull-downs gated by
VDDL hold open EN and BAND pins low, so the amplifier stays off in both cases. The bias settles within 100 ns of
the EN edge at every corner, so EN can be cycled between chirps.

Cascode base bypass
-------------------

Each common-base device's base is fed from its vcas route through a 1 kohm rppd beside the device, so the
route's capacitance stays off the base, and is bypassed by an 80 fF MIM (7.25 x 7.25 um) in the level above.
The bypass is reached from the base through 5 ohm of rppd (two 20 x 0.5 um halves on either side of the cb pad)
and the port cb1 or cb2 at the core edge. The inductance of the whole loop is an explicit element in
``netlist/lna.spice``, estimated from the drawn route as below (stage 2 in brackets, where it differs). The
figures are partial inductances of each piece over its nearest return metal. An integrator who places the
capacitors must keep the loop within twice these values, which is where the stability rows are held.

.. list-table::
   :header-rows: 1

   * - Piece
     - Drawn
     - Estimate
   * - base strip
     - Metal1, 1.45 um wide under the mid node's Metal2 plate, 7.5 um (11.2 um) long, contacts along its length
     - 0.7 pH (1.0 pH)
   * - base to the straps
     - Metal1 to Metal3 in parallel, 3.5 um wide, 2.6 um long
     - 1.0 pH
   * - straps, cb pad and damping resistors
     - two rppd 20 x 0.5 um on either side of a 1.6 um cb pad, base straps 0.975 um wide and 20.4 um long joined
       by two Metal4 rungs, runs of 6.8 and 13.1 um from the base pad (ladder model at 145 GHz)
     - 0.7 pH
   * - via stack
     - Metal3 to TopMetal1 on 2 x 8 um, 5.1 um tall, ground plane cleared 0.6 um around it
     - 1.0 pH
   * - edge tongue
     - TopMetal1 and TopMetal2, 8 um wide, 3.6 um to the core edge, 0.85 um over the plane
     - 0.4 pH
   * - capacitor and its ground return
     - MIM of 7.25 x 7.25 um against the core edge under TopMetal1, its Metal5 plate continuous with the core's
       ground plane
     - 0.3 pH
   * - common-emitter device's ground
     - Metal2 to Metal5 stack beside the emitter
     - 1.0 pH
   * - whole loop
     -
     - 5.1 pH (5.4 pH)

The sparam testbench runs each state with these values and with twice them, and the stability rows hold the
worse of the two. ``make bypass-sweep`` records the stability from 0 to 30 pH at fast_cold
(``doc/verification_runs.rst``).

Model and Touchstone files
--------------------------

The cascade model (``lna/model.py``) simulates the stages, the switch, the PDK's passive devices and the stage
noise on the same extraction at the same corner, and cascades them with the networks and their noise
correlation in scikit-rf. At each corner it also reruns the noise and wake-up testbench decks on the whole
amplifier. Its S21 agrees with the transistors within 0.11 dB at every corner (rows model_error_low and
model_error_high). Its noise figure and its first-order wake-up estimate (the enable delay, 6.3 time constants
of the slowest bias node and the thermal pole) compare with the testbenches as below, printed by ``make check``
after sign-off (model printout of the sign-off run).

.. list-table::
   :header-rows: 1

   * - Corner
     - NF 125 GHz, model / testbench
     - NF 140 GHz, model / testbench
     - Wake-up estimate
     - Wake-up testbench, slower state
   * - tt
     - 8.25 / 8.25 dB
     - 7.61 / 7.61 dB
     - 67.3 ns
     - 52.3 ns
   * - slow_cold
     - 8.20 / 8.20 dB
     - 7.86 / 7.87 dB
     - 86.5 ns
     - 77.0 ns
   * - slow_hot
     - 10.58 / 10.58 dB
     - 10.88 / 10.88 dB
     - 90.6 ns
     - 49.1 ns
   * - fast_cold
     - 6.46 / 6.46 dB
     - 5.27 / 5.27 dB
     - 58.2 ns
     - 61.0 ns
   * - fast_hot
     - 8.28 / 8.28 dB
     - 7.27 / 7.27 dB
     - 53.9 ns
     - 39.7 ns

The wake-up estimate is not a bound. It is 2.8 ns under the testbench at fast_cold and up to 41 ns over it at
slow_hot, so the testbench figure is the one to design against.

``make touchstone`` runs the model at every corner and writes ``build/touchstone/CORNER/lna_low.s2p`` and
``lna_high.s2p``. Each holds the S-parameters of one band state from 105 to 175 GHz (71 points) and Touchstone
1.0 noise parameters (NFmin, Gamma_opt, Rn) at 125 GHz and 140 GHz, with the corner, supply and temperature in
its comment lines. The files are not committed and must be made from the design they are used with.

Layout
------

The core is drawn by ``layout/lna_core.py`` with the PDK's PCells. The stages sit at the top corners with
their RF ports on TopMetal2 lanes to the top edge (in1, a, w, in2, b, each under 5 fF to ground), the bypass
ports cb1 and cb2 on the side edges, and the bias cell and driver below. Each mirror reference sits beside its
stage device in the same orientation, the PTAT core's two sides share one centre, the PMOS mirror is
interdigitated about its centre, every HBT emitter reaches the Metal5 ground plane through a stack beside it,
and grounded tracks separate the bias lines of the two stages. The inner nets that the testbenches probe carry
text labels in the top cell. The core passes the PDK's DRC deck with no error and matches its schematic in LVS
(``signoff run signoff/lna_core.toml``).

.. figure:: lna_core_layout.png

   lna_core, 276.6 um x 144.9 um, from ``make layout-image``.

Curves
------

.. figure:: sparam_tt.png

   S21, S11, S22 and S12 of both band states at tt on the extracted core, from ``make plots`` at commit 59f3d8e.

.. figure:: sparam_slow_hot.png

   The same at slow_hot, the corner of least gain, from ``make plots`` at commit 59f3d8e.

.. figure:: nf.png

   Noise figure from 110 to 160 GHz, both band states, at tt and slow_hot, from ``make plots`` at commit 59f3d8e.
   At tt the low state is 8.8, 8.3 and 7.9 dB at 120, 125 and 130 GHz, and the high state 7.8, 7.6 and 7.5 dB at
   135, 140 and 145 GHz.

.. figure:: wakeup.png

   Stage collector currents after the EN edge, both band states, at tt and slow_cold (the slowest corner), from
   ``make plots`` at commit 59f3d8e. At tt the stages settle at 4.45 mA and 6.38 mA.

What is not met
---------------

The gain in the high state and the noise figure in both states miss at slow_hot (6.9 dB against 10 dB, 10.6 dB
and 10.9 dB against 9 dB). Three recorded attempts with the present stages (``doc/design_notes.rst``, "Gain and
noise figure at slow_hot with the denser stages") reached at best 11.1 dB of high-state gain, in a sizing that
was unstable at fast_cold with twice the bypass loop, and 9.8 dB and 9.5 dB of noise figure. At slow_hot and
140 GHz stage 1's NFmin is 7.1 to 7.5 dB, and the networks that keep mu above 1 at fast_cold with twice the
bypass loop leave 6 to 7 dB of gain in the high state there. At the corner crossing of wcs HBTs with MIM
capacitors 10% down at -40 C the low state's noise figure is 9.05 dB (``doc/verification_runs.rst``).

Three stretch rows are not met. Compression in the low state is -21.5 dBm at tt against -20 dBm, and falls to
-26.9 dBm (low state) and -22.7 dBm (high state) at fast_cold, where the gain is 6 to 8 dB higher. The gain
difference of the states is 3.7 dB at tt and 3.9 dB at slow_hot against 1.5 dB. Both would need less gain in
the low state, which already has only 0.75 dB in hand at slow_hot, or more stage 2 current, which the worst
mismatch seed's 38.2 mW leaves no room for. Each open item is listed in ``signoff/pending``.
