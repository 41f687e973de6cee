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

Gain spread over the corners
----------------------------

Networks sized at tt alone gave 13.1 and 17.6 dB at tt but 2.8 and 7.6 dB at slow_hot and 25.4 and 27.4 dB at
fast_cold (first ``signoff run``). The stages had been matched close to their K of 1 at tt, where the available
gain is steep in every device parameter: at 140 GHz the stage 1 MAG is 16.5 dB at tt and 9.4 dB at slow_hot,
and K falls to 0.26 at fast_cold. The networks were sized again over all five corners at once by an optimiser
around a working copy of the cascade model (stage S-parameters and noise parameters from block benches at each
corner, the PDK's MIM spread, and the switch at Ron of 12 ohm and C_off of 20 fF), trading gain at tt for gain
at slow_hot and stability at fast_cold. The optimiser is not part of the project. Its result is the element
values in ``netlist/networks.spice``, which the sign-off then simulated on the transistors.

Wake-up slowed by the input DC block
------------------------------------

One sizing run chose 1.2 pF for C_in. The stage 1 base sees C_in through L1 and the source, and C_g through L2,
so its base feed charged 1.4 pF, and the settling time grew from 41 ns to 56 ns at tt and 76 ns at slow_cold.
The sizing now holds C_in plus C_g under 0.8 pF and C_is under 0.6 pF. In the present networks C_in is
170 fF and C_g 311 fF (0.48 pF together), and C_is is 218 fF, read from an AC run of cap_cmim at tt. C_in is only a DC block in this
topology, and going from 1.2 pF to 0.6 pF moved the noise figure by less than 0.05 dB.

Supply power under mismatch
---------------------------

The first 20-seed run gave 31.3 to 42.4 mW in the high state. The worst seed had both stage currents 25% high
together, from the PTAT core's two devices and the single PMOS mirror diode. Eight separate instances on each
side of the PTAT core and source degeneration of the PMOS mirror brought the worst seed to 39.3 mW. The rest is
the area draw of each stage device against its own reference, which the base-feed resistors degenerate. Twice
beta VT/Ic (6.6 kohm on stage 1, 4.6 kohm on stage 2) gives 37.6 mW worst (``signoff run``), and three times
gave 36.5 mW but slowed the wake-up through the larger base time constant.

Compression testbench at slow_cold
----------------------------------

The p1db transient stopped at its first time point at slow_cold and fast_cold in the low state ("Timestep too
small", on the switch device, which carries no current and is cold there). A time step of 2 ps with a maximum
step of 0.4 ps starts cleanly. The figures at tt moved by less than 0.1 dB.

Gain and noise figure at slow_hot
---------------------------------

These rows are open. Three sizings of the networks have been run through the whole sign-off, all with the
present stages:

.. list-table::
   :header-rows: 1

   * - Sizing
     - S21 at slow_hot, low and high state
     - NF at slow_hot, low and high state
     - At tt
   * - tt alone
     - 2.8 dB, 7.6 dB
     - 11.4 dB, 9.8 dB
     - 13.1 dB and 17.6 dB, low-state peak at 116 GHz
   * - five corners, gain at slow_hot first
     - 12.4 dB, 9.8 dB
     - 8.8 dB, 9.2 dB
     - low-state peak at 130 GHz, outside the 3 GHz window
   * - five corners, band centres first (present)
     - 10.6 dB, 7.8 dB
     - 9.1 dB, 9.6 dB
     - peaks at 127 GHz and 137.5 GHz, NF 6.9 dB and 6.5 dB

The stage devices set the limit. At slow_hot and 140 GHz the stage 1 block alone has an NFmin of 7.15 dB for
any size from Nx 4 to 10 and any current from 3 to 8 mA, and a MAG of 9.4 dB. Stages run at a higher current
density (Nx 4 for stage 1 and Nx 6 for stage 2 at the same currents) gain 1.3 dB and 1.8 dB of MAG at slow_hot
in their block benches, at the cost of about 0.8 mA more reference current.

Amplifier left on after VDDL was lost
-------------------------------------

With VCC up, taking VDDL, EN and BAND to 0 V after a run left the amplifier on, with 12.8 mA in the low state
and 13.8 mA in the high state at tt and 18.1 mA at fast_hot, enh at 2.50 V and drv at 2.45 V. Both level
shifters in lna_driver were pulled only by NMOS devices on VDDL-level gates, so with VDDL gone they kept their
last state. Each level shifter now has a long hv PMOS (0.3 um by 20 um) from VCC to the node that is high when
the output is off, with its gate on VDDL, so it pulls that node up with at least 0.5 uA once VDDL is absent
and draws at most 0.15 uA while the amplifier runs. EN and BAND have hv NMOS pull-downs (0.3 um by 10 um) with
their gates on VDDL, so open pins mean off and the low state. The standby testbench (``signoff sim
signoff/lna.toml standby --corner CORNER``) now gives 0.24 to 6.0 nA with VDDL lost after a run and 0.07 to 5.7
nA with EN and BAND open over the five corners, with enh, drv and every HBT base within 0.1 mV of GND.

Standby testbench stalled when VDDL fell
----------------------------------------

After the bypass capacitors left the stage cells, the VDDL-lost run of the standby testbench stopped at
100.1 ns at tt ("Timestep too small" on the switch device, which turns off cold as VDDL falls). A maximum
time step of 200 ps in place of 500 ps runs through at every corner tried (tt, fast_hot), and the standby
currents moved by less than 0.0001 uA (``signoff sim signoff/lna.toml standby --corner tt``).

Stage currents low after the stage re-sizing
--------------------------------------------

The bias cell was sized for the first cut's mirror ratios of 1:6 and 1:10, so with the re-sized stages (Nx 4 at
1:4 and Nx 6 at 1:6) it gave 3.0 mA and 3.9 mA at tt, and the stage currents rose only 11% from 27 C to 85 C. The
PTAT core is now four Nx 1 devices against sixteen Nx 5, and R9 takes VBE/R9 out of its current, so the stage
currents rise 20% from 27 C to 85 C at the slow corner and the stage gm stays within 1%. The PMOS mirror hands out
40 uA units, 27 of them to stage 1 and 26 to stage 2, and R_REF adds about 4%. At tt the stages run 4.51 mA and
6.50 mA, the bias cell 2.75 mA and the high state 36.8 mW, and both collector currents settle in 31 ns (44 ns at
slow_cold) in ``signoff sim signoff/lna.toml wakeup`` run with its probes moved under the core instance. The worst
of 20 mismatch seeds is 40.3 mW, set by the stage 2 mirror of one seed at 23% over nominal while the bias cell's
own spread stays within 3%.

Cascode bypass loop unstable at twice its estimate
--------------------------------------------------

With the bypass capacitors moved out of the stage cells, the first cut's networks held mu above 1 at the loop
estimate but not at twice it. ``make bypass-sweep`` on that state gave the least mu at fast_cold as 1.04 up to
5 pH and -0.08 (high state) at 10 pH, falling to -1.07 at 15 pH, with the minimum moving from 1 GHz to the S21
peak near 140 GHz. The inductive cascode base regenerates: at slow_hot it raises the stage MAG at 140 GHz from
10.4 dB (no loop) to 14.3 dB (10 pH), and at fast_cold it drives the stage K from 0.27 to -1.15 (cascade
model block testbenches, stage 1 Nx 4). The loop was shortened in the layout (a 3.5 um wide base route on
Metal1 to Metal3, the damping resistor and its via stack at the core edge), which brings the estimate to 7 pH
and 7.5 pH, and the networks were sized again with both the estimate and twice it in the set of cases.

Cascode bases held stable by the extracted route capacitance
------------------------------------------------------------

In the first drawn core each cascode base sat on its vcas route, and the extraction put 68 to 72 fF to ground
of that route's capacitance (95 to 113 fF in all) on the base with no inductance, most of it hundreds of um away along the route. That
capacitance acted as an ideal local bypass and carried the stability rows. Each base is now fed from its route
through an rppd of about 1 kohm (RF, 0.5 x 1.67 um) drawn beside the common-base device, so the route sits
behind it. The base keeps 14.2 and 14.5 fF to ground within about 20 um of the device, and 9.1 fF to its cb
port across the damping resistor. With the feed drawn and the old bypass (1.35 pF, loop of 7 and 7.5 pH, 5 ohm
of damping), ``signoff sim signoff/lna.toml sparam`` at commit 8cc55fe gave a least mu of 0.675 (low state)
and -0.119 (high state) at fast_cold with the loop at its estimate, and -0.171 and -0.220 with the loop doubled.
At tt the doubled loop gave 0.175 and -0.402.

The large bypass is inductive in band, and with the route's capacitance gone nothing else damped it. The
bypass is now an 80 fF cap_cmim (7.25 x 7.25 um) whose series resonance with the loop lies near 170 GHz with
the loop doubled, and 5 ohm of rppd (two 20 x 0.5 um halves on either side of the cb pad) damps that
resonance. The smaller capacitor stands against the core edge, which shortens the loop to 5.1 pH (stage 1)
and 5.4 pH (stage 2) by the piecewise estimate in the datasheet. L5, L_sw and L8 were moved to 104, 112 and
58 pH to put the peaks back on the band centres. At commit 27ea7c4 the five corners then hold a least mu of
1.052 and a least mu-prime of 1.010 (fast_cold, loop doubled), and the peaks at tt are at 125.5 and 140 GHz.
In the schematic probe recorded in the design review (case 32), bypasses of 100 fF or more failed with 5 to
30 ohm of damping, and damping alone needed about 60 ohm, which cost most of the gain at slow_hot.

RF nodes and bias lines in the first core layout
------------------------------------------------

The first drawn core loaded the RF nodes with 7 to 19 fF (19.1 fF on the switch node W), because the ports ran
on wide top metal over the ground plane to distant edges, and the transistor-level peaks fell to 116 GHz and
125.5 GHz. Each RF node now rises through a small via stack to a 2 um TopMetal2 lane straight to the top edge,
with the ground plane cleared around it, which gives 1.6 to 4.6 fF. The same extraction coupled the bias
lines of the two stages (vcas1 to vcas2 27 fF, vb1 to vb2 25.5 fF), which closed a loop around both stages
through their cascode bases: the block testbench of the extracted core showed -25 dB from stage 1's input to
stage 2's output against -100 dB on the schematic, and the cascade model missed the transistors by 1.1 dB at
tt (``signoff sim signoff/lna.toml model --corner tt``). Grounded tracks now run between the two stages' bias
lines in every channel that carries them, which leaves 1.0 fF between vcas1 and vcas2 and 2.2 fF between vb1
and vb2, and the model then agrees with the transistors within 0.11 dB at every corner.

Gain and noise figure at slow_hot with the denser stages
--------------------------------------------------------

The stages were re-sized to about 1.1 mA per Nx unit (stage 1 Nx 4 at 4.5 mA, stage 2 Nx 6 at 6.5 mA), and the
bias cell now holds the stage currents at slow_hot within 2% of tt. Three attempts followed, each run on the
transistors with ``signoff sim signoff/lna.toml sparam`` and ``noise`` at each corner. The first two ran on the
schematic in a scratch copy with the RF port loads of the first layout (in1 10.8 fF, a 7.0 fF, in2 13.5 fF,
b 11.8 fF, W 19.1 fF) and a loop estimate of 6 pH. The third is the committed design, and its figures are from the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - slow_hot S21, low and high
     - slow_hot NF, low and high
     - tt S21, NF
     - Stability at twice the loop
   * - A1
     - new stages and bias cell, 5 ohm damping in both cascode bases, networks of the first cut
     - 6.8 dB, 11.1 dB
     - 10.3 dB, 9.5 dB
     - 15.7 and 21.2 dB, 7.6 and 6.7 dB
     - mu -0.42 at fast_cold, high state
   * - A2
     - 2.5 ohm damping on stage 1 and 10 ohm on stage 2, networks sized again by a bounded local search of the
       cascade model over the five corners, the MIM crossings and both loops
     - 11.1 dB, 6.5 dB
     - 9.8 dB, 10.1 dB
     - 19.3 and 15.9 dB, 7.4 and 7.0 dB
     - least mu 1.008 (fast_cold)
   * - A3
     - the drawn core with 10 ohm damping in both bases (rppd 20 x 0.5 um at the core edge), loops of 7 pH and
       7.5 pH, networks sized again on the extracted core's blocks (an extraction taken before the bias lines
       were shielded, with their couplings to the other stage moved to ground as the shields now place them)
     - 10.8 dB, 6.9 dB
     - 10.6 dB, 10.9 dB
     - 19.5 and 15.7 dB, 8.3 and 7.6 dB
     - least mu 1.08, mu-prime 1.013

Each attempt trades the two states against each other at slow_hot and keeps the high state's gain at fast_cold
low enough to stay stable with twice the loop. The stage blocks show why. At 140 GHz stage 1 has a MAG of about
12 dB at slow_hot but a K of -1.0 and an MSG of 22 dB at fast_cold with twice the loop, so networks matched
for slow_hot made the amplifier unstable at fast_cold, and each of these three sizings that held mu at
fast_cold left 6 to 7 dB in the high state at slow_hot. That held only for the networks tried here: the next
note changes the topology and the stages and reaches 11.3 dB. Stage 1's NFmin at 140 GHz is 7.1 to 7.2 dB at slow_hot with 2.5 ohm of
damping and 7.5 dB with 10 ohm, so with the input network's loss and stage 2's share the noise figure cannot
reach 9 dB there. Emitter degeneration of 5 to 20 pH was tried on the stage blocks and cost 0.8 to 2.4 dB of
slow_hot MAG while leaving K negative at fast_cold, so it was not taken.

Gain and noise figure at slow_hot after the cascode base feed
-------------------------------------------------------------

With the bases fed through 1 kohm and bypassed by 80 fF, the networks of attempt A3 gave 10.7 dB (low state)
and 8.8 dB (high state) at slow_hot, and a noise figure of 10.4 dB in both states (commit 27ea7c4). Four more
attempts changed the network topology, the stages and the bias cell, each sized by a bounded search of the
cascade model over the five corners, the four MIM crossings and both bypass loops, with the four peak rows,
S11 of at most -8.5 dB at every case and mu and mu-prime above 1.02 held as constraints. The figures below
are from the transistor testbenches on the extracted core, ``signoff sim signoff/lna.toml sparam noise`` at
each corner, and the tt power from ``wakeup``. Stability is the least over both states with the loop at its
estimate and doubled.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - slow_hot S21, low and high
     - slow_hot NF, low and high
     - tt S21, NF
     - S11, worst corner
     - fast_cold mu, mu-prime
     - tt power, high state
   * - A4
     - stages of A3 (Nx 4 and Nx 6). A DC path at RFIN (1.68 kohm rppd and 1 nH), the input line L1 left
       out, a shunt stub at the stage 2 base (72.5 pH to a 500 fF RF ground), networks sized again
       (commit 2b65828)
     - 12.5 dB, 11.5 dB
     - 9.7 dB, 9.7 dB
     - 20.5 and 20.5 dB, 7.2 and 6.8 dB
     - -9.6 dB (fast_cold)
     - 1.065, 1.073
     - 35.1 mW
   * - A5
     - stages of Nx 3 and Nx 5 at 1.3 mA per Nx unit with their Nx 1 references, a bias cell of the two
       references plus 0.6 mA whose slow_hot currents sit 1.1 to 1.3% over tt, networks of A4's topology
       sized again for gain (the search put a 16 pH line back at the input)
     - 12.8 dB, 11.7 dB
     - 9.7 dB, 9.9 dB
     - 20.6 and 20.6 dB, 7.0 and 6.9 dB
     - -9.4 dB (fast_cold)
     - 1.031, 1.075
     - 35.4 mW
   * - A6
     - as A5, with the output's series line L7 left out (shunt stub and series capacitor alone)
     - 12.1 dB, 10.3 dB
     - 9.4 dB, 9.7 dB
     - 19.6 and 18.7 dB, 6.8 and 6.8 dB
     - -8.8 dB (fast_cold)
     - 1.033, 1.071
     - 35.4 mW
   * - A7
     - as A5, sized with the noise figure at slow_hot weighted four times against the gain above 10.8 dB
       (commit e3df48b)
     - 12.8 dB, 11.3 dB
     - 9.2 dB, 9.7 dB
     - 20.3 and 19.9 dB, 6.6 and 6.7 dB
     - -8.8 dB (fast_cold)
     - 1.041, 1.068
     - 35.4 mW
   * - A8
     - as A7, with the noise figure at 125 GHz held under 8.75 dB and S11 allowed up to -7.5 dB at the five
       corners and -7 dB at the MIM crossings in place of -8.5 dB (committed, commit d0ec380)
     - 11.7 dB, 10.5 dB
     - 8.8 dB, 9.6 dB
     - 19.2 and 19.0 dB, 6.2 and 6.5 dB
     - -7.5 dB (fast_cold)
     - 1.032, 1.068
     - 35.4 mW

From A4 on, the high state's gain at slow_hot holds, with 1.3 dB in hand in A7 and 0.5 dB in A8. In the model's ledger at slow_hot in the
high state (``signoff sim signoff/lna.toml model --corner slow_hot``), A4 gained 1.0 dB in the interstage
(-4.7 to -3.7 dB) and 1.4 dB of stage 2's available gain (7.4 to 8.8 dB), whose source the stub at its base
brings closer to the stage's optimum. The figures for commit 27ea7c4 come from the same cascade of its block
testbenches, computed outside the project before the ledger was added to the model. Stage 1 and the output network
stayed where they were. The noise figure did not follow. The denser stages raised stage 1's available gain at
slow_hot but left its minimum noise figure where it was (6.9 dB at 125 GHz and 7.7 dB at 140 GHz for Nx 3 and
for Nx 4), and leaving out L7 lost more gain than it saved in noise. A7 held the plan's S11 of -8.5 dB at
fast_cold and at the MIM crossings, and that margin kept stage 1 away from its noise optimum. A search with
S11 allowed up to its row limit put the noise figure at 125 GHz under 9 dB, and the binding noise row
outranks the plan's S11 margin, so A8 trades that margin for it: nf_low is met at 8.8 dB, and S11 at fast_cold
is -7.5 dB. The S11 margin is listed in ``signoff/pending`` with its figure. The bound of nf_high is worked
out in the next note.

Gain and noise ledger at slow_hot
---------------------------------

The model prints, at every corner, the available gain of each section from the chain before it and each
section's share of the noise factor (Friis, each section's noise factor taken from the source that the chain
before it presents). The shares add up to the model's noise factor. The table is slow_hot from ``signoff run
signoff/lna.toml`` at commit d0ec380, where the testbench gave 8.82 dB and 9.58 dB.

.. list-table::
   :header-rows: 1

   * - Section
     - Available gain, 125 GHz
     - Noise factor share, 125 GHz
     - Available gain, 140 GHz
     - Noise factor share, 140 GHz
   * - input network
     - -0.71 dB
     - 1.22
     - -0.69 dB
     - 1.21
   * - stage 1
     - 11.95 dB
     - 5.07
     - 9.80 dB
     - 5.90
   * - interstage
     - -5.19 dB
     - 0.22
     - -4.45 dB
     - 0.29
   * - stage 2
     - 11.57 dB
     - 1.14
     - 9.03 dB
     - 1.71
   * - output network
     - -2.97 dB
     - 0.02
     - -2.39 dB
     - 0.04
   * - output mismatch to 50 ohm
     - -2.93 dB
     -
     - -0.85 dB
     -
   * - whole amplifier
     - 11.72 dB
     - 7.67 (8.85 dB)
     - 10.45 dB
     - 9.15 (9.62 dB)

The low state gives up 2.9 dB at its output on purpose: the load reflection balances the two states' gain
(0.2 to 1.3 dB apart over the corners). Stage 1 sees a source that puts its noise figure at 7.24 dB (125 GHz)
and 7.81 dB (140 GHz) against its NFmin of 6.91 dB and 7.72 dB, so at 140 GHz it is within 0.1 dB of its noise
match. With stage 1 at its NFmin and the interstage and stage 2 as they are, a lossless input network would
give 8.8 dB at 140 GHz, and 9 dB allows the input network about 0.15 dB of loss. Its 0.69 dB today (a DC
block, a line and a shunt stub of the specification's Q, and the DC path at RFIN) brings the bound to 9.5 dB.
So nf_high cannot reach 9 dB with these stages and passives unless stage 1's own gain rises enough to hide
stage 2, whose share is 1.71.

Operating point lost with every HBT off
---------------------------------------

With the re-sized bias cell, the operating point with EN low failed at slow_hot and fast_hot in the standby
testbench ("Transient op failed"), and in 2 of 20 mismatch seeds of the wakeup testbench at tt, because the
HBTs' self-heating has no stable solution at zero current. Both testbenches, and the ``bases`` testbench of the
crossing runs, now ramp the supplies from zero in 5 ns and start every transient from zero with ``uic``. The
EN-low currents then read the tail of that start, 0.002 to 0.04 uA against 0.0001 to 0.006 uA before, still far
under the 10 uA limit (``signoff run signoff/lna.toml``).

Switch noise of the model at slow_hot
-------------------------------------

The model's switch noise testbench found no operating point at slow_hot in the high state on the extracted core,
although the s-parameter block testbench with the same circuit converged there. Each state now runs a short
s-parameter analysis before its noise analysis, which then starts from that operating point. Run by hand in the
model's tt folder, the changed deck gave the same switch noise as before to every printed digit, and
``signoff sim signoff/lna.toml model`` then ran at all five corners.

Probes lost on a layout that does not match
-------------------------------------------

The first run of the planted reference fault stopped in the standby testbench with "no such vector as
v(xdut.xcore.vb1)". The extraction takes the names of the core's inner nets from the LVS match, and a layout
that matches no schematic leaves them with Magic's generated names, so every probe of an inner net failed and
the fault could not be judged. The inner nets that the testbenches and the model probe (enh, enhb, vb1, vb2,
vcas1, vcas2, drv, mid1, mid2) now carry text labels, without pin shapes, in the core's top cell. LVS still
matches, and ``signoff sim signoff/lna.toml sparam --corner tt`` gave the same S21 as before to the printed digit
(19.417 dB in the low state). On the faulted copy the standby testbench then measured 78 uA at fast_hot.

Wake-up estimate under the testbench at fast_cold
-------------------------------------------------

The model's wake-up estimate adds the enable delay, 6.3 time constants of the slowest bias node (its 10% to 90%
rise over ln 9) and 3.5 time constants of a thermal pole, which was then a fixed 5 ns. Compared with the wake-up
testbench at every corner in the sign-off run at commit b92cbb9, it lies 9.5 to 41.5 ns over the transistor figure,
except at fast_cold, where it is 58.2 ns against 61.0 ns. The fixed 6.3 time constants settle a base voltage to
about 1.6 mV, the error that the plan allowed a base voltage at 27 C. At -40 C the thermal voltage falls from 26 mV
to 20 mV, so the same error moves the collector current about 30% more, and the cold corner is where the estimate
falls short. The count was not changed, and no estimate scaled with temperature was run. The datasheet gives the
estimate as a comparison only and the testbench figure as the one to design against.

The thermal pole is now read at each corner from a block testbench, an npn13G2 of each stage's size stepped to its
stage current (Datasheet, "Model and Touchstone files"). It lies between 5.19 and 5.23 ns at the five corners,
because no corner changes rth and cth of the PDK's HBT model (their product is 5.28 ns for Nx 5), and the forced
current shortens the pole by about 1% as the dissipation falls with VBE. The corner's own pole therefore adds 0.7
to 0.8 ns to the estimate. Over Nx 1 to 10 the product of rth and cth spans 4.8 to 5.5 ns, so it could not have
closed the 2.8 ns shortfall at b92cbb9 either, although that sizing was not rerun. On the design of commit ec93d5c
the estimate lies 11.1 ns (fast_cold, 55.4 ns against 44.3 ns) to 41.5 ns (slow_hot) over the testbench, from
``signoff sim signoff/lna.toml model`` at each corner at commit e24477d. The comparison that ``make check`` prints
names every corner where the estimate falls short.

Compression testbench at fast_cold
----------------------------------

At fast_cold the p1db transient of the high state at -8 dBm stopped 3 fs before its end ("timestep too small"
on the switch device). The 0.4 ps steps had placed the last point 3.2 fs short of 600 ps, and ngspice takes one
short step to land on the end time. At fast_cold the switch device does not converge on a step of 1 to 3 fs
anywhere in the large-signal run, but it does on steps of 6 fs and longer, and at tt a 3.2 fs step converges.
More iterations per point (itl4 of 100), a larger pivot ratio, trapezoidal integration, a smaller chgtol and
the minbreak option did not help. Each run is now ended by a stop on an unconnected ramp node at its first
point past 600 ps, which adds no breakpoint, so the short step is never taken. The figures at tt moved by less
than 0.01 dB, and the testbench runs at all five corners (``signoff sim signoff/lna.toml p1db --corner
CORNER`` at commit 634582f).

Planted fault's layout build failed beside another
--------------------------------------------------

In the first CI run with the circuit faults, one fault's copy failed to build its layout ("No such file or
directory: '/tmp/rfnmosHV_code_pre.py'"), so the fault could not be judged. The PDK's PCell library writes its
preprocessed modules to fixed names in the temp folder and removes them after loading, and ``signoff run``
builds the faults' copies at the same time, so one KLayout removed the file that another was loading. The
Makefile now gives every KLayout run a temp folder inside its own tree (``build/tmp``). Three pairs of
``make -B layout`` run at once in two clones then all built.

Planted PTAT fault missed by its model row
------------------------------------------

After the networks were sized for the denser stages, the planted fault that enters R2 of the PTAT core at ten
times its value was no longer caught by its model row (``signoff run signoff/lna.toml`` at commit d0ec380,
faults 3 of 4). With the stage currents collapsed, the model's high-state peak with the switch at its limits
moved from 138 GHz to 143 GHz, the edge of its window, while the low-state peak moved from 124 GHz to 130 GHz.
The fault's model check is now aimed at peak_low_switch_limit, which it fails, and the same fault still fails
gain_high_typ on the transistors (``signoff run signoff/lna.toml --only faults``: 4 of 4).

Compression read before the bias settled
----------------------------------------

The p1db testbench applied the full tone at t = 0 and read gain and VCE within 600 ps. Under drive the
rectified base current of stage 2 pulls its base down through the base feed, against the charge on the base
node (the L9 stub's 500 fF RF ground among it), so the stage 2 current falls for several ns after the tone
arrives. One transient of 40 ns at tt, -18 dBm, low state, with the tone ramped in over 1 ns, read 18.14 dB
of gain at 1.25 ns and 17.24 dB settled, stage 2's current fell from 7.3 to 6.1 mA and its base by 15 mV,
and stage 2's common-base VCE peak fell from 1.646 to 1.605 V. The gain came within 0.1 dB of its final value
7 ns after the ramp began and within 0.02 dB after 13 ns. Stage 1's base moved by 1.4 mV only. At fast_cold,
-20 dBm, the same run read 24.11 dB early and 22.93 dB settled, stage 2's common-base VCE peak 2.02 V early
and 1.93 V settled, with a time constant of about 4 ns (within 0.1 dB after about 12 ns).

The testbench now steps the tone up level by level, each ramped in over 1 ns and held 6 ns in CI, and reads
gain and the VCE of every RF device over the last 32 periods of each level (``lna.measure.level_windows``).
A level's bias starts from the previous level's settled bias, so it has less to move than from zero. The make
target ``compression`` holds each level 12 ns at every corner. The two band states run as two decks side by
side (``lna.states``), because one state's four levels take about 30 ns of transient and 20 minutes of CPU.

Trapezoidal integration with reltol of 1e-3 ran 1.6 times faster but read the gain 0.27 dB high at -18 dBm
and 0.54 dB high at -15 dBm against reltol of 1e-4, and the common-base VCE 8 to 22 mV high, so the
testbenches keep reltol of 1e-4. The largest VCE is taken from the record resampled 256 times a period,
because the 0.3 to 0.5 ps steps read a crest up to 1% of the swing low.

Level shifters on while VCC ramps
---------------------------------

With EN low and both supplies ramping up together in 5 ns, the drawn core passed through the on state. On its
extraction enh and drv rose to VCC during the ramp at every corner, stage 2 drew 0.5 to 8.2 mA after the ramp
(8.2 mA at fast_hot in the high state) and the supply current peaked at 9.4 to 17.2 mA against the 7 mA that
charges the decoupling (``signoff sim signoff/lna.toml standby --corner CORNER`` at commit bcbae34). In scratch
runs of the same circuit enh stayed above half of VCC until 12.8 ns at slow_cold and drv until 12.3 ns. The
glitch grew with slower ramps, because VDDL stays under the logic thresholds for longer while VCC is already
up. With a ramp over 1 us enh stayed above half of VCC until 400 to 745 ns into it, with 1.7 to 4.3 mA in
stage 2, and a ramp over 100 us drew up to 3.2 mA in stage 2 at slow_cold.

While VDDL is below the threshold of the hv devices, the VDDL inverters cannot raise en_bar and band_bar, so
MN4, MN9 and MN10 stay off, and each latch is left to its two 0.5 um PMOS devices and to its node
capacitances. The node that is high in the off state (shift_en_n, shift_drv_n) carries the heavier load, the
gates of the following inverter and the drain of a wide pull-down, so it lags VCC by more than a threshold.
The following inverters then pass VCC to enh and drv_stage, and on the extraction the latch settles in the on
state until en_bar rises, after which the 0.5 um PMOS takes several ns to recharge the node. The long PMOS
devices from VCC gated by VDDL (MP12, MP13) conduct well under 1 uA while VDDL follows VCC up, far too little
to hold a node against the ramp.

A fix was designed on the schematic of the driver (not drawn, so the drawn core still has the glitch). Gate
capacitances of hv MOS devices tie shift_en_n (MP14, 4 x 4 um)
and shift_drv_n (MP15, 3 x 3 um) to VCC and shift_en_p (MN16, 4 x 4 um) to GND, so the capacitive division
holds each latch toward the off state until its PMOS devices conduct. The division does not depend on the ramp
rate, because every capacitive current scales with it. MN3 is twice as wide (8 um in two fingers), so EN still
pulls the heavier shift_en_n down as fast as before. The new devices draw no static current.

On a copy of the schematic with these devices, enh stays under 0.50 V and drv under 0.39 V over the ramp at every corner,
the stage currents after it stay under 0.03 mA, and the supply peak of 6.8 to 7.0 mA is the charge of the
decoupling alone. The model's enable delay at slow_cold went from 0.47 ns to 0.79 ns (``signoff sim
signoff/lna.toml model --corner slow_cold --schematic``), the wake-up there from 46.13 ns and 46.15 ns to 46.45
ns and 46.46 ns, and the supply power did not change (``signoff sim signoff/lna.toml wakeup --corner slow_cold
--schematic``). Every standby row holds at the five corners. The turn-off is slower. In a scratch copy of the
schematic at slow_cold, EN falling to enh falling went from 2.0 ns to 7.1 ns, EN falling to drv falling from 2.8
ns to 4.9 ns, and BAND falling to drv falling from 2.7 ns to 4.9 ns. With the same devices added to the
extraction of the drawn driver, scratch runs found no glitch at any corner with ramps of 5 ns, 1 us and 100 us,
the EN-to-enh delay at slow_cold went from 2.7 ns to 2.2 ns, and EN falling to enh falling from 14.8 ns to 20.1
ns. The fix slows the turn-off and needs about 41 um2 of gate area in the driver, so it is not free, and the
drawn core does not have it. The glitch is stated in the datasheet.

Latch-up rule on long devices
-----------------------------

The PDK's DRC deck flags an N+Activ under LU.b only when no part of it lies within 20 um of a substrate tie, so
a long device with one end near a tie passes it while its far end is out of reach, and the sign-off's DRC, which
runs that deck, does not show it. The driver's pull-downs on EN and BAND have 10.7 um of active each; with ties
only at the ends of their row, part of MN14 is up to 22.60 um from a tie (the planted fault
``pulldown_tie_left_out.patch``). A substrate tie sits between MN14 and MN15, and ``make latchup``
(``layout/latchup.py``) grows every tie by a 20 um disc and fails on any part of N+Activ left outside: the
largest distance on the core is 17.26 um (``make latchup`` at commit 37df85d).
