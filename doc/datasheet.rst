Dual-band D-band LNA datasheet
==============================

The LNA is a two-stage npn13G2 cascode amplifier for the receive path of an FMCW radar sensor in IHP SG13G2.
A single npn13G2 switch in the interstage network selects the 125 GHz band state (BAND low) or the 140 GHz
band state (BAND high), and the output network's load reflection is chosen to balance the gain of the two
states. EN powers the amplifier up for a chirp and down between chirps, and every bias path is switched off
while EN is low.

Figures below are from the transistor-level schematic with estimated wire loads, unless the source column says
otherwise. No layout has been drawn yet, so no figure is from an extracted netlist.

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

PERFORMANCE

Area
----

The core is not drawn yet, so no area is reported. The matching networks, lines, inductors and decoupling sit
outside the drawn core as lumped models (inductors and lines with a Q of 15 at 140 GHz, MIM capacitors with a Q
of 30).

Curves
------

.. figure:: sparam_tt.png

   S-parameters of both band states at tt, schematic, from ``make sparam``.
