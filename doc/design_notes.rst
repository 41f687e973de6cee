Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that gave them.

Cascode base bypass characterised against an ideal source
---------------------------------------------------------

The first stage blocks were characterised with the cascode base tied to an ideal voltage source, which bypassed
the in-cell damping resistor. A 48 ohm rppd in series with a 0.6 pF bypass looked harmless there (stage 1 MAG of
17.7 dB at 140 GHz), but the first whole-amplifier run, with vcas fed through the bias divider, gave 3 dB of gain.
Fed through 2 kohm, the same stage had a MAG of 6.9 dB. The bypass is now 1.35 pF (cap_cmim 30 x 30 um) with
2.4 ohm of rppd (50 x 0.2 um), which gives 16.5 dB, and every stage block bench feeds vcas through the divider's
resistance.

Low state unstable near 34 GHz
------------------------------

With both collector stubs (L6, L8) returned to one decoupled VCC node, the low state had mu-prime of -1.13 at
34.5 GHz (``signoff sim ... sparam --corner tt``), because the common impedance of the decoupling coupled the
stage 2 output back into the interstage. Each stub now ends on its own 0.94 pF MIM bypass with 10 ohm of rppd to
VCC. The least mu and mu-prime then rose to 1.029 and 1.024, both at 1 GHz.

Switch off-state tank detuned by the wire load
----------------------------------------------

The interstage was first sized by a cascade model that left out the 3 fF wire load at the switch node W. On
10.3 fF of off capacitance that moved the L11 tank from 115 GHz to about 100 GHz, and the low state peaked at
116 GHz in the transistor-level run instead of 125 GHz. The model now carries every estimated wire load, and it
agreed with the transistor-level run within 0.2 dB of gain and 0.1 dB of noise figure at all five corners before
the networks were sized again.

Bias current flat over temperature
----------------------------------

A reference current of (VCC - VBE)/R_REF rose only about 5% from 27 C to 85 C, so the stage gm fell 13%, outside
the 10% that holds the gain at slow_hot. A resistor from vb to GND in rsil bought about 1% of slope per 0.1 mA.
The bias cell now takes 90% of each reference current from a PTAT core (delta VBE of an Nx 1 and an Nx 10 device
across 1.18 kohm) through an hv PMOS mirror, and R_REF supplies the rest. The stage currents rise about 11% from
27 C to 85 C and gm stays within 10%.

Measures on expressions in the control section
----------------------------------------------

ngspice does not accept ``par()`` expressions in a ``meas`` issued from the control section, so the VCE and
standby-current measures failed. They now measure vectors built with ``let``.
