Dual-band D-band LNA datasheet
==============================

The LNA is a two-stage npn13G2 cascode amplifier for the receive path of an FMCW radar sensor in IHP SG13G2.
A single npn13G2 switch in the interstage network selects the 125 GHz band state (BAND low) or the 140 GHz
band state (BAND high), and the output network's load reflection is chosen to balance the gain of the two
states. EN powers the amplifier up for a chirp and down between chirps, and every bias path is switched off
while EN is low.

The drawn core (lna_core) holds both stages, the switch, the bias cell and the EN and BAND driver. Stage 1 is an
Nx 3 and stage 2 an Nx 5 cascode, each mirrored from an Nx 1 reference beside it at about 1.3 mA per Nx unit
(3.96 mA and 6.51 mA at tt, ``make plots``). The input, interstage and output networks, the cascode base bypass
capacitors and the supply decoupling are placed outside it and are modelled in SPICE as lumped elements (lines and
inductors with a Q of 15 at 140 GHz, MIM capacitors with a Q of 30). In front of its DC block, RFIN has a DC path
to ground of 1.68 kohm in series with 1 nH. Every figure below is simulated on the extraction of the drawn core
(capacitance only) with those networks around it, unless its source says otherwise.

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
commit dc0aee4, run by ``.ci/run`` on a clean clone (its ``spec/values.csv``, and the ``post.log`` of each
testbench run where a figure is not a row), "compression" is ``make compression`` (Verification runs,
"Compression and the absolute maximum input"), and "plots" is ``make plots`` at commit 0eaad2f. The circuit of
all three is that of d0ec380. Typical is tt. Worst is over the five corners, or over 20 fixed mismatch seeds at
tt where it says so. The seeds at the other corners are under What is not met.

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
     - 19.2 dB
     - 11.7 dB (slow_hot), 18.2 dB (20 seeds)
     - 12 dB at tt, 10 dB at every corner
     - extracted
     - sign-off
   * - Gain (S21)
     - 140 GHz, high state
     - 19.0 dB
     - 10.5 dB (slow_hot), 17.8 dB (20 seeds)
     - 12 dB at tt, 10 dB at every corner
     - extracted
     - sign-off
   * - Gain peak
     - low state, high state
     - 127.0 GHz, 138.0 GHz
     - 122.5 to 131.0 GHz, 133.5 to 141.5 GHz (slow_hot to fast_cold)
     - 122 to 128 GHz, 137 to 143 GHz at tt
     - extracted
     - sign-off, plots
   * - Gain peak, switch at its limits
     - C_off 20 fF (low), Ron 12 ohm (high)
     - 124 GHz, 138 GHz
     -
     - 122 to 128 GHz, 137 to 143 GHz at tt
     - model on the extracted core
     - sign-off
   * - 3 dB bandwidth
     - low state, high state
     - 113.4 to 137.7 GHz, 124.0 to 149.0 GHz
     - 101.7 to 135.0 GHz, 113.0 to 146.5 GHz at slow_hot
     -
     - extracted
     - plots
   * - Noise figure
     - 125 GHz, low state, 290 K source
     - 6.2 dB
     - 8.8 dB (slow_hot)
     - 9 dB
     - extracted, .noise
     - sign-off
   * - Noise figure
     - 140 GHz, high state, 290 K source
     - 6.5 dB
     - 9.6 dB (slow_hot), missed
     - 9 dB
     - extracted, .noise
     - sign-off
   * - Input match (S11)
     - 125 GHz, low state
     - -12.9 dB
     - -7.5 dB (fast_cold), -10.8 dB (20 seeds)
     - -7 dB
     - extracted
     - sign-off
   * - Input match (S11)
     - 140 GHz, high state
     - -12.4 dB
     - -7.6 dB (fast_cold), -9.6 dB (20 seeds)
     - -7 dB
     - extracted
     - sign-off
   * - Output match (S22)
     - 125 GHz low state, 140 GHz high state
     - -2.2 dB, -5.4 dB
     - -3.1 dB, -7.5 dB at slow_hot
     -
     - extracted
     - plots
   * - Reverse isolation (S12)
     - 125 GHz low state, 140 GHz high state
     - -58.9 dB, -55.7 dB
     - -57.7 dB, -55.0 dB at slow_hot
     -
     - extracted
     - plots
   * - Least mu and mu-prime
     - 1 to 220 GHz, both states, bypass loop at its estimate and at twice it
     - 1.041, 1.062
     - 1.032 (fast_hot), 1.057 (slow_cold)
     - 1
     - extracted
     - sign-off
   * - Wake-up
     - EN edge to both collector currents within 3% of final
     - 41 ns
     - 56 ns (slow_cold)
     - 100 ns
     - extracted
     - sign-off
   * - Supply power
     - low state, high state
     - 34.2 mW, 35.4 mW
     - 38.9 mW (high state, worst of 20 seeds)
     - 40 mW at tt
     - extracted
     - sign-off
   * - Power-down current
     - EN low, BAND low or high, magnitudes of the VCC and VDDL currents added
     - 0.040 uA, 0.054 uA
     - 0.25 uA (slow_hot)
     - 10 uA
     - extracted
     - sign-off
   * - Power-up current
     - 50 ns after a 5 ns ramp of VCC and VDDL with EN low, BAND low or high
     - 0.13 uA, 0.18 uA
     - 0.74 uA (slow_hot)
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
     - 125 GHz, 140 GHz, settled
     - -21.2 dBm, -17.8 dBm
     - -26.9 dBm, -24.8 dBm (fast_cold)
     - -20 dBm at tt (stretch)
     - extracted
     - sign-off, compression
   * - Absolute maximum RF input
     - every RF device's VCE at or under 1.6 V, settled, either state
     - -31 dBm
     - 1.56 V at -31 dBm (fast_cold, high state)
     -
     - extracted
     - sign-off, compression
   * - Gain difference of the states
     - at their centres
     - 0.2 dB
     - 1.3 dB (slow_hot)
     - 1.5 dB (stretch)
     - model on the extracted core
     - sign-off
   * - Model against transistors
     - S21 at 125 GHz (low state) and 140 GHz (high state)
     - 0.022 dB, 0.033 dB
     - 0.034 dB (high state, fast_hot)
     - 1 dB
     - model on the extracted core
     - sign-off
   * - Core area
     - lna_core, from its layout
     - 300.9 um x 139.7 um, 42,026 um2
     -
     -
     - layout
     - ``signoff run signoff/lna_core.toml`` on the core of commit d0ec380

The VCE of every stage device stays between 1.01 V and 1.34 V at every corner in both states (window 0.9 to
1.6 V).

Compression is read once the bias has settled under drive. Under a tone the rectified base current of stage 2
pulls its base down through the base feed, and stage 2's current falls for several ns (a time constant of about
2.5 ns at tt and 4 ns at fast_cold), so a reading taken right after the tone arrives shows about 0.9 dB more
gain at -18 dBm at tt. The p1db testbench steps the tone level by level and reads each level over its last 32
periods after a hold of 6 ns (12 ns in ``make compression``). Settled, the input P1dB over the five corners is:

.. list-table:: Input 1 dB compression, settled, ``make compression`` at commit f13e62a
   :header-rows: 1

   * - Corner
     - 125 GHz, low state
     - 140 GHz, high state
   * - tt
     - -21.3 dBm
     - -17.9 dBm
   * - slow_cold
     - -20.4 dBm
     - -16.7 dBm
   * - slow_hot
     - -14.6 dBm
     - -11.4 dBm
   * - fast_cold
     - -26.9 dBm
     - -24.8 dBm
   * - fast_hot
     - -22.7 dBm
     - -19.8 dBm

Absolute maximum RF input
~~~~~~~~~~~~~~~~~~~~~~~~~

The absolute maximum RF input is -31 dBm at RFIN, available power from a 50 ohm source, in either band state.
It is the largest input at which the VCE of every RF device (both stages' common-emitter and common-base
devices and the switch) stays at or under 1.6 V, the value for which the PDK's model flags the npn13G2, at all
five corners once the bias has settled. Stage 2's common-base device sets it at fast_cold in the high state,
where it reaches 1.6 V at -30.0 dBm (straight between its readings of 1.560 V at -31 dBm and 1.675 V at
-28 dBm). The rating lies 11 dB under the -20 dBm compression
target, so the amplifier compresses only above the input that it is rated to withstand at the fast corners.
At tt the same device reaches 1.6 V at -18.2 dBm (low state) and -19.9 dBm (high state), and at slow_hot it
stays under 1.6 V up to -10 dBm. No circuit change that lowers the fast corners' collector swing has been tried.

Noise parameters
~~~~~~~~~~~~~~~~

The noise figure above is for a 50 ohm source, where the input network is matched for S11. The amplifier's
noise parameters at tt are below, from the cascade model on the extracted core (``lna_low.s2p`` and
``lna_high.s2p`` of the model's tt run in the sign-off, see the model section). The model's 50 ohm noise
figure lies 0.3 dB (low state) and 0.1 dB (high state) over NFmin.

.. list-table::
   :header-rows: 1

   * - State
     - Frequency
     - NFmin
     - Gamma_opt
     - Rn / 50 ohm
   * - low
     - 125 GHz
     - 5.93 dB
     - 0.25 at 38 deg
     - 1.50
   * - high
     - 140 GHz
     - 6.43 dB
     - 0.15 at 50 deg
     - 1.36

Band selection and power-down
-----------------------------

With BAND high the driver sources about 0.5 mA into the switch base through a 3.2 kohm rppd, and the switch
closes a shunt branch of the interstage that moves the gain peak from 125 GHz to 140 GHz. With EN low every bias
branch is open at its top, every HBT base is clamped to GND, and the driver output is at GND. If VDDL is lost
while VCC stays, a long hv PMOS from VCC in each level shifter sets the off state, and weak pull-downs gated by
VDDL hold open EN and BAND pins low, so the amplifier stays off in both cases. The bias settles within 100 ns of
the EN edge at every corner, so EN can be cycled between chirps.

While the supplies ramp up with EN low, the level shifters of the driver pass through the on state, because
VDDL is still under the thresholds of the hv devices that set them. With a 5 ns ramp of VCC and VDDL, enh and
drv stay near VCC until about 13 ns at slow_cold, stage 2 draws up to 8.2 mA after the ramp (fast_hot, high
state) and the supply current peaks at 17.2 mA there, against about 7 mA that charges the decoupling. 50 ns
after the ramp the supply current is at most 0.74 uA at every corner. Slower ramps keep the stages on for
longer: in scratch runs a 1 us ramp left enh high until 400 to 745 ns into it with 1.7 to 4.3 mA in stage 2.
A system that ramps its supplies slowly must allow for this current at power-up. A sequence that brings VDDL up
ahead of VCC was not simulated.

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
worse of the two. ``make bypass-sweep`` at commit d0ec380 steps both loops together at fast_cold and keeps mu
and mu-prime above 1 up to 20 pH, with both below 1 from 25 pH (Verification runs, "Bypass loop sweep"). At
fast_cold an integrator therefore has about four times the estimate before the amplifier becomes unstable,
but only twice the estimate is held at every corner.

Model and Touchstone files
--------------------------

The cascade model (``lna/model.py``) simulates the stages, the switch, the PDK's passive devices and the stage
noise on the same extraction at the same corner, and cascades them with the networks and their noise
correlation in scikit-rf. At each corner it also reruns the noise and wake-up testbench decks on the whole
amplifier. Its S21 agrees with the transistors within 0.035 dB at every corner (rows model_error_low and
model_error_high).

Its wake-up estimate is a first-order sum of the enable delay, 6.3 time constants of the slowest bias node and 3.5
time constants of the stages' thermal pole, each taken from a block testbench at the same corner. The bias nodes
are read from an enable step of the core with its supply and DC feeds. The thermal pole is the time constant of the
slow tail of the base-emitter voltage of an npn13G2 of each stage's size, stepped from zero to its stage current
(from the operating point of the core at that corner), and the slower of the two devices is used. It is set by rth
and cth of the PDK's HBT model, which the corners leave unchanged, so it lies between 5.19 and 5.23 ns everywhere.
The noise figure and the wake-up estimate compare with the testbenches as below, from ``signoff sim
signoff/lna.toml model`` at each corner at commit e24477d. After sign-off ``make check`` prints the same table from
each corner's ``command.log`` of the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF 125 GHz, model / testbench
     - NF 140 GHz, model / testbench
     - Thermal pole
     - Wake-up estimate
     - Wake-up testbench, slower state
   * - tt
     - 6.22 / 6.19 dB
     - 6.53 / 6.49 dB
     - 5.21 ns
     - 63.3 ns
     - 40.7 ns
   * - slow_cold
     - 6.33 / 6.31 dB
     - 6.66 / 6.63 dB
     - 5.23 ns
     - 76.6 ns
     - 55.9 ns
   * - slow_hot
     - 8.85 / 8.82 dB
     - 9.62 / 9.58 dB
     - 5.21 ns
     - 87.1 ns
     - 45.6 ns
   * - fast_cold
     - 4.09 / 4.06 dB
     - 4.15 / 4.12 dB
     - 5.22 ns
     - 55.4 ns
     - 44.3 ns
   * - fast_hot
     - 5.91 / 5.88 dB
     - 6.19 / 6.15 dB
     - 5.19 ns
     - 54.3 ns
     - 32.3 ns

The model's noise figure lies 0.03 to 0.04 dB over the testbench at every corner. The wake-up estimate lies
11.1 ns (fast_cold) to 41.5 ns (slow_hot) over the testbench here, but it is not a bound. On an earlier sizing
it fell 2.8 ns short at fast_cold (Design notes, "Wake-up estimate under the testbench at fast_cold"), so the
testbench figure is the one to design against.

The model also prints a gain and noise ledger at every corner (the ``ledger_*`` figures of its
``command.log``). Each section's available gain is taken with the source that the chain before it presents,
and the last line is the loss of the output's mismatch to 50 ohm, so each column adds up to the model's S21.
The sign-off run gives the figures below. The low state gives up 3 to 4 dB at the output on purpose, because
the load reflection balances the gain of the two states. Each section's share of the noise factor is printed
too, and its slow_hot figures are worked through in the design notes ("Gain and noise ledger at slow_hot").

.. list-table:: Available gain per section, model on the extracted core
   :header-rows: 1

   * - Section
     - tt, 125 GHz, low
     - tt, 140 GHz, high
     - slow_hot, 125 GHz, low
     - slow_hot, 140 GHz, high
   * - input network
     - -0.72 dB
     - -0.69 dB
     - -0.71 dB
     - -0.69 dB
   * - stage 1
     - 17.06 dB
     - 15.00 dB
     - 11.95 dB
     - 9.80 dB
   * - interstage
     - -5.95 dB
     - -5.24 dB
     - -5.19 dB
     - -4.45 dB
   * - stage 2
     - 17.00 dB
     - 14.44 dB
     - 11.57 dB
     - 9.03 dB
   * - output network
     - -4.22 dB
     - -3.05 dB
     - -2.97 dB
     - -2.39 dB
   * - output mismatch to 50 ohm
     - -3.96 dB
     - -1.46 dB
     - -2.93 dB
     - -0.85 dB
   * - S21 of the model
     - 19.20 dB
     - 19.00 dB
     - 11.71 dB
     - 10.45 dB
   * - noise figure of the model
     - 6.22 dB
     - 6.53 dB
     - 8.85 dB
     - 9.62 dB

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
(``signoff run signoff/lna_core.toml``). The PDK's deck judges the latch-up rule LU.b per device, so every part
of the core's N+Activ in the substrate is also held within 20 um of a substrate tie by ``make latchup``: the
largest distance is 17.26 um (``make latchup`` at commit 37df85d). The driver's two long pull-downs on EN and
BAND (0.3 um by 10 um) have a tie between them for this rule.

.. figure:: lna_core_layout.png

   lna_core, 300.9 um x 139.7 um, from ``make layout-image`` at commit 37df85d.

Curves
------

.. figure:: sparam_tt.png

   S21, S11, S22 and S12 of both band states at tt on the extracted core, from ``make plots`` at commit 0eaad2f.

.. figure:: sparam_slow_hot.png

   The same at slow_hot, the corner of least gain, from ``make plots`` at commit 0eaad2f.

.. figure:: nf.png

   Noise figure from 110 to 160 GHz, both band states, at tt and slow_hot, from ``make plots`` at commit 0eaad2f.
   At tt the low state is 6.1, 6.2 and 6.3 dB at 120, 125 and 130 GHz, and the high state 6.4, 6.5 and 6.7 dB at
   135, 140 and 145 GHz. At slow_hot the same points are 8.6, 8.8 and 9.1 dB, and 9.3, 9.6 and 10.0 dB.

.. figure:: wakeup.png

   Stage collector currents after the EN edge, both band states, at tt and slow_cold (the slowest corner), from
   ``make plots`` at commit 0eaad2f. At tt the stages settle at 3.96 mA and 6.51 mA.

What is not met
---------------

The noise figure in the high state misses at slow_hot, 9.58 dB against 9 dB (6.49 dB at tt), and by the same
amount at the two hot slow corner crossings (9.61 dB and 9.62 dB). Eight recorded attempts changed the
networks, the damping, the network topology, the stages and the bias cell, and gave 9.5 to 10.9 dB there
(Design notes, "Gain and noise figure at slow_hot with the denser stages" and "Gain and noise figure at
slow_hot after the cascode base feed"). In the model's ledger at slow_hot stage 1 is within 0.1 dB of its NFmin
of 7.7 dB at 140 GHz, and the interstage and stage 2 add 0.29 and 1.71 to the noise factor, so with the input
network's 0.69 dB of loss the noise figure cannot fall below about 9.5 dB with these stages.

The input match has given up its sizing margin. Until the last sizing it was held to S11 of at most -8.5 dB
at fast_cold, at the MIM crossings and at the extreme seeds, but with that margin the noise figure at 125 GHz
and slow_hot was 9.23 dB. The committed sizing meets nf_low at 8.82 dB and holds S11 at -7.5 dB at
fast_cold, -7.1 dB at the MIM crossing at fast_cold and -9.6 dB over 20 seeds, against the row limit of
-7 dB.

Under mismatch the specification's rows hold at every corner with 20 fixed seeds, and three of them miss for
some seeds at the corners where they bind (``signoff sim signoff/lna.toml sparam --corner CORNER --samples 20``
and the same for noise, on the core of commit ec93d5c, whose circuit is this one). S21 at 140 GHz at slow_hot
runs from 9.13 to 11.40 dB (8 of 20 seeds under 10 dB), because the seeds move the high-state peak from 129.5 to
139 GHz. S11 at fast_cold runs from -7.96 to -6.68 dB in the low state (2 of 20 over -7 dB) and from -9.88 to
-6.14 dB in the high state (5 of 20). The noise figure at 125 GHz at slow_hot runs from 8.65 to 9.06 dB (2 of
20 over 9 dB), and at 140 GHz from 9.54 to 9.82 dB. Every other row holds for every seed at every corner.

Settled, the input 1 dB compression is -21.3 dBm in the low state at tt, under the -20 dBm stretch target,
and -17.9 dBm in the high state. Over the corners the low state misses the target at tt, slow_cold, fast_cold
and fast_hot, and the high state at fast_cold (-24.8 dBm). The absolute maximum RF input of -31 dBm lies under
both.

The level shifters pass through the on state while the supplies ramp up with EN low (Band selection and
power-down). A fix is designed on the schematic but not drawn. Each open item is listed with its reason in
``signoff/pending``.
