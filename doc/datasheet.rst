Dual-band D-band LNA datasheet
==============================

The LNA is a two-stage npn13G2 cascode amplifier for the receive path of an FMCW radar sensor in IHP SG13G2.
A single npn13G2 switch in the interstage network selects the 125 GHz band state (BAND low) or the 140 GHz
band state (BAND high), and the output network's load reflection is chosen to balance the gain of the two
states. EN powers the amplifier up for a chirp and down between chirps, and every bias path is switched off
while EN is low.

Figures below are from the extraction of the drawn core (lna_core, capacitance only) with the matching
networks, the cascode base bypasses and the supply decoupling around it in SPICE, unless the source column says
otherwise. The MOS junction areas are the PDK's own, which its model cards derive from w and ng when none are
given.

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

Performance
-----------

Every figure is from ``signoff run signoff/lna.toml`` at commit d063e5b (its ``spec/values.csv``) on the
extracted core. Typical is
tt at 2.5 V and 27 C. Worst is over the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot), or over 20
fixed mismatch seeds at tt where the row says so. Model figures are from the cascade model of ``lna/model.py``,
whose stage and switch blocks are simulated on the same extraction at the same corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Typical
     - Worst
     - Limit
     - Source
   * - Gain (S21)
     - 125 GHz, low state
     - 19.4 dB
     - 10.8 dB (slow_hot), 18.0 dB (20 seeds)
     - 12 dB at tt, 10 dB everywhere
     - extracted
   * - Gain (S21)
     - 140 GHz, high state
     - 15.6 dB
     - 6.9 dB (slow_hot), missed
     - 12 dB at tt, 10 dB everywhere
     - extracted
   * - Gain peak
     - low state, high state
     - 127.5 GHz, 142.5 GHz
     -
     - within 3 GHz of 125 and 140 GHz at tt
     - extracted
   * - Noise figure
     - 125 GHz, low state
     - 8.3 dB
     - 10.6 dB (slow_hot), missed
     - 9 dB
     - extracted, .noise
   * - Noise figure
     - 140 GHz, high state
     - 7.6 dB
     - 10.9 dB (slow_hot), missed
     - 9 dB
     - extracted, .noise
   * - Input match (S11)
     - 125 GHz, low state
     - -18.0 dB
     - -9.6 dB (fast_cold), -10.1 dB (20 seeds)
     - -7 dB
     - extracted
   * - Input match (S11)
     - 140 GHz, high state
     - -16.8 dB
     - -11.3 dB (fast_cold), -12.3 dB (20 seeds)
     - -7 dB
     - extracted
   * - Output match (S22)
     - 125 GHz, 140 GHz
     - -2.8 dB, -8.4 dB
     -
     -
     - extracted
   * - Reverse isolation (S12)
     - 125 GHz, 140 GHz
     - -53.0 dB, -51.9 dB
     -
     -
     - extracted
   * - Least mu and mu-prime
     - 1 to 220 GHz, both states, bypass loop at its estimate and at twice it
     - 1.080, 1.018
     - 1.079, 1.010 (fast_cold)
     - 1
     - extracted
   * - Wake-up
     - EN edge to both collector currents within 3%
     - 52 ns
     - 77 ns (slow_cold)
     - 100 ns
     - extracted
   * - Supply power
     - low state, high state
     - 33.9 mW, 35.1 mW
     - 38.2 mW (high state, worst of 20 seeds)
     - 40 mW at tt
     - extracted
   * - Power-down current
     - EN low, VCC and VDDL
     - 0.010 uA
     - 0.040 uA (slow_hot)
     - 10 uA at fast_hot
     - extracted
   * - Power-down current
     - VDDL, EN and BAND at 0 V after a run, or EN and BAND open
     - 0.010 uA, 0.0002 uA
     - 0.024 uA (slow_hot), 0.006 uA (fast_hot)
     - 10 uA
     - extracted
   * - Input 1 dB compression
     - 125 GHz, 140 GHz
     - -21.5 dBm, -15.2 dBm
     -
     - -20 dBm at tt (stretch)
     - extracted
   * - Gain difference of the states
     - at their centres
     - 3.7 dB
     - 3.9 dB (slow_hot)
     - 1.5 dB (stretch)
     - model on the extracted core
   * - Model against transistors
     - S21 at both centres
     - 0.06 dB
     - 0.11 dB (fast_cold)
     - 1 dB
     - model on the extracted core
   * - Core area
     - lna_core, from its layout
     - 276.6 um x 144.9 um, 40,086 um2
     -
     -
     - layout

S22 and S12 have no row. The sparam testbench prints them in the same run, and the typical figures above are
read from its tt record.

What is not met
---------------

The gain in the high state and the noise figure in both states miss at slow_hot. Their best figures over three
recorded attempts with the present stages (``doc/design_notes.rst``, "Gain and noise figure at slow_hot with the
denser stages") are 11.1 dB of gain in a sizing that was unstable at fast_cold with twice the bypass loop, and
9.8 dB and 9.5 dB of noise figure. At slow_hot and 140 GHz stage 1's NFmin is 7.1 to 7.5 dB, and the networks
that keep mu above 1 at fast_cold with twice the bypass loop leave 6 to 7 dB of gain in the high state there.
The stretch rows of compression in the low state and of gain balance are not met, and compression at the
corners is not measured at fast_cold. Each is listed in ``signoff/pending``.

Cascode base bypass
-------------------

Each common-base device's base is bypassed by a 1.35 pF MIM (30 x 30 um) in the level above, reached from the
base through a 10 ohm rppd (20 x 0.5 um) at the core edge and the port cb1 or cb2. The inductance of the whole
loop is an explicit element in ``netlist/lna.spice``, estimated from the drawn route as below (stage 2 in
brackets, where it differs). The figures are partial inductances of each piece over its nearest return metal.

.. list-table::
   :header-rows: 1

   * - Piece
     - Drawn
     - Estimate
   * - base strip
     - Metal1, 1.45 um wide under the mid node's Metal2 plate, 7.5 um (11.2 um) long, contacts along its length
     - 0.7 pH (1.0 pH)
   * - base to resistor
     - Metal1 to Metal3 in parallel, 3.5 um wide, 2.6 um long
     - 1.0 pH
   * - damping resistor and via stack
     - rppd 20 x 0.5 um, then a 2 x 20 um stack of 5.3 um to TopMetal1, 0.6 um beside the Metal5 ground plane
     - 1.0 pH
   * - edge tongue
     - TopMetal1 and TopMetal2, 20 um wide, 3 um to the core edge over the ground plane
     - 0.4 pH
   * - capacitor and its ground return
     - MIM against the core edge, its Metal5 plate joined to the core's ground plane
     - 3.0 pH
   * - common-emitter device's ground
     - Metal2 to Metal5 stack beside the emitter
     - 1.0 pH
   * - whole loop
     -
     - 7 pH (7.5 pH)

The sparam testbench runs each state with these values and with twice them, and the stability rows hold the
worse of the two. ``make bypass-sweep`` records the stability from 0 to 30 pH at fast_cold
(``doc/verification_runs.rst``).

Band selection and power-down
-----------------------------

BAND and EN are 1.2 V CMOS inputs referred to VDDL, and each is driven through 200 ohm with 100 ps edges in
every testbench. With BAND high the driver sources about 0.5 mA into the switch base through a 3.2 kohm rppd.
With EN low every bias branch is open at its top, every HBT base is clamped to GND, and the driver output is at
GND. If VDDL is lost while VCC stays, a long hv PMOS from VCC in each level shifter sets the off state, and weak
pull-downs gated by VDDL hold open EN and BAND pins low, so the amplifier stays off in both cases.

Layout
------

The core is drawn by ``layout/lna_core.py`` with the PDK's PCells. The stages sit at the top corners with
their RF ports on TopMetal2 lanes to the top edge (in1, a, w, in2, b, each under 5 fF to ground), the bypass
ports cb1 and cb2 on the side edges, and the bias cell and driver below. Each mirror reference sits beside its
stage device in the same orientation, the PTAT core's two sides share one centre, the PMOS mirror is
interdigitated about its centre, every HBT emitter reaches the Metal5 ground plane through a stack beside it,
and grounded tracks separate the bias lines of the two stages. The matching networks, lines, inductors and
decoupling sit outside the drawn core as lumped models (inductors and lines with a Q of 15 at 140 GHz, MIM
capacitors with a Q of 30).

.. figure:: lna_core_layout.png

   lna_core, 276.6 um x 144.9 um, from ``make layout-image`` at commit d063e5b.

Curves
------

.. figure:: sparam_tt.png

   S-parameters of both band states at tt on the extracted core, from ``make sparam`` at commit d063e5b.
