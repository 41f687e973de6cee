Dual-band D-band LNA datasheet
==============================

The LNA is a two-stage npn13G2 cascode amplifier for the receive path of an FMCW radar sensor in IHP SG13G2.
A single npn13G2 switch in the interstage network selects the 125 GHz band state (BAND low) or the 140 GHz
band state (BAND high), and the output network's load reflection is chosen to balance the gain of the two
states. EN powers the amplifier up for a chirp and down between chirps, and every bias path is switched off
while EN is low.

Figures below are from the transistor-level schematic with estimated wire loads, unless the source column says
otherwise. No layout has been drawn yet, so no figure is from an extracted netlist. The MOS junction areas are
the PDK's own, which its model cards derive from w and ng when none are given.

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

Every figure is from ``signoff run signoff/lna.toml`` on the transistor-level schematic (its
``spec/values.csv``). Typical is tt at 2.5 V and 27 C. Worst is over the five corners (tt, slow_cold,
slow_hot, fast_cold, fast_hot), or over 20 fixed mismatch seeds at tt where the row says so. The model column
is the cascade model of ``lna/model.py`` at the same corner.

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
     - 19.5 dB
     - 10.6 dB (slow_hot)
     - 12 dB at tt, 10 dB everywhere
     - schematic
   * - Gain (S21)
     - 140 GHz, high state
     - 18.0 dB
     - 7.8 dB (slow_hot), missed
     - 12 dB at tt, 10 dB everywhere
     - schematic
   * - Gain peak
     - low state, high state
     - 127 GHz, 137.5 GHz
     -
     - within 3 GHz of 125 and 140 GHz
     - schematic
   * - Noise figure
     - 125 GHz, low state
     - 6.9 dB
     - 9.1 dB (slow_hot), missed
     - 9 dB
     - schematic, .noise
   * - Noise figure
     - 140 GHz, high state
     - 6.5 dB
     - 9.6 dB (slow_hot), missed
     - 9 dB
     - schematic, .noise
   * - Input match (S11)
     - 125 GHz, low state
     - -19.7 dB
     - -12.5 dB (slow_hot)
     - -7 dB
     - schematic
   * - Input match (S11)
     - 140 GHz, high state
     - -10.1 dB
     - -8.0 dB (fast_cold)
     - -7 dB
     - schematic
   * - Least mu and mu-prime
     - 1 to 220 GHz, both states
     - 1.019
     - 1.013 (fast_cold)
     - 1
     - schematic
   * - Wake-up
     - EN edge to both collector currents within 3%
     - 39 ns
     - 51 ns (slow_cold)
     - 100 ns
     - schematic
   * - Supply power
     - low state, high state
     - 31.9 mW, 34.4 mW
     - 37.6 mW (high state, worst of 20 seeds)
     - 40 mW at tt
     - schematic
   * - Power-down current
     - EN low, VCC and VDDL
     - 0.0001 uA
     - 0.0059 uA (fast_hot)
     - 10 uA at fast_hot
     - schematic
   * - Input 1 dB compression
     - 125 GHz, 140 GHz
     - -22.2 dBm, -17.1 dBm
     - -27.7 dBm (fast_cold)
     - -20 dBm at tt (stretch)
     - schematic
   * - Gain difference of the states
     - at their centres
     - 1.4 dB
     - 2.8 dB (slow_hot)
     - 1.5 dB (stretch)
     - model
   * - Model against transistors
     - S21 at both centres
     - 0.003 dB
     - 0.008 dB (fast_cold)
     - 1 dB
     - model and schematic

The rows marked missed are open and listed, with their reasons, in ``signoff/pending``. The gain and noise
figure at slow_hot are limited by the npn13G2 itself there: at 140 GHz a stage's maximum available gain falls
from 16.5 dB at tt to 9.4 dB, and the noise figure of stage 1 alone cannot go below 7.15 dB.

Band selection and power-down
-----------------------------

BAND and EN are 1.2 V CMOS inputs referred to VDDL, and each is driven through 200 ohm with 100 ps edges in
every testbench. With BAND high the driver sources about 1 mA into the switch base through a 1.6 kohm rppd,
which adds 2.4 mW in the high state. With EN low every bias branch is open at its top, every HBT base is
clamped to GND, and the driver output is at GND.

Area
----

The core is not drawn yet, so no area is reported. The matching networks, lines, inductors and decoupling sit
outside the drawn core as lumped models (inductors and lines with a Q of 15 at 140 GHz, MIM capacitors with a Q
of 30).

Curves
------

.. figure:: sparam_tt.png

   S-parameters of both band states at tt, schematic, from ``make sparam``.
