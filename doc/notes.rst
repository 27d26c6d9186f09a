===============================================================================
Design notes
===============================================================================

1 Failures and fixes
====================

Each failure seen while the first circuit was built is listed with its
cause and the fix that was made. All runs are on the schematic.

1.1 Bias
--------

- The divider first gave vcmo = 0.9 V. Its legs were connected in the wrong
  order. They now run from VDD through vcmo and vcmi to VSS.
- At fast_hot and 256 kS/s the switched mirror fingers leaked, and the
  outputs carried 0.465 uA instead of 0.333 uA, because only their cascode
  gates were switched off. The mirror gates are now switched as well.
- At fast_hot the reference cascode sat in triode, because the mirror VGS
  (0.15 V) was below the cascode's drain-source voltage plus its saturation
  voltage, and the outputs ran 13 % high. Long narrow mirror units
  (w = 0.5 um, l = 8 um) raise VGS to 0.32 V there.
- The divider legs were 110 kohm with wcs resistors, above the 100 kohm
  Thevenin limit. They are now 78 kohm (97.5 kohm at wcs).
- The 10 Mohm that the bench places beside the IBIAS sink adds 0.08 uA, so
  the outputs ran 3 % high. The IBIAS diode has 31 units instead of 30.

1.2 Op-amp, CMFB and loop benches
---------------------------------

- The op-amp latched at the rails in its first bench. The second-stage
  devices were gated the wrong way round (inp raised outn). Each now takes
  the X node of its own side.
- The gain was 41 dB with the class-AB node Z 0.19 V above its bias. RLarge
  was made of back-to-back PMOS diodes at VGS = 0, which carry as little as
  1 fA at slow_cold and cannot hold Z against the gate leakage of the output
  PMOS (1.5, 11 and 59 pA at slow_cold, typical and fast_hot). RLarge is now
  a PMOS in weak inversion, about 50 Mohm, biased from a replica at a few nA.
- The operating point of the loop benches failed at slow_cold, and a
  transient operating point with 1e10 H inductors left the DC loops open
  (output common mode 137 mV off). The loop decks now set rshunt and give
  nodesets on the op-amp's inner nodes.
- The loop gain taken from the closed-loop response (injection at the
  virtual ground, T = H/(Hinf - H)) showed 4 degrees at 180 MHz, while a
  kick transient showed a well-damped ring. Feed-through of Ci dominates H
  at high frequency. The differential loop is now cut at the gate of an
  op-amp that drives the same capacitors, with a second op-amp loading the
  virtual ground, and the common-mode loop is cut at cmc of int1_core.
- With second-stage devices of 4u/2u and RCM of 45 kohm the X pole was at
  63 MHz at slow_cold and 6.5 MHz at 256 kS/s. The loads and the second
  stage are now 2u/1u (142 MHz at slow_cold).
- int2_loop with the real comparator as its load did not find an operating
  point (floating tail in reset, bistable SR latch). Each int2 output is
  loaded instead by a copy of the comparator's input transistor.

1.3 Switches, clocks and comparator
-----------------------------------

- The comparator repeated its last decision for a 2 mV input. The NAND SR
  latch loaded the StrongARM outputs with a gate capacitance that depends on
  the stored state. Two inverters per side now sit between the two latches.
- The operating point of clkgen, comparator and dacgate together failed at
  slow_cold. Every bench that holds latches sets rshunt (100 Gohm).
- The reset of the plan (virtual grounds to vcmi, outputs to vcmo, cmc
  preset to vbc) dragged vcmo to 1.26 V at fast_hot and 1.03 V at slow_cold.
  With cmc forced, the output common mode is open loop, and the output PMOS
  pushes several uA into the 78 to 97 kohm vcmo divider. After release int2's
  virtual ground fell to -0.08 V at slow_cold. A local 10 kohm divider in
  place of vcmo still left the outputs at 0.84 V (fast_hot) and 1.05 V
  (slow_cold). The reset now holds the virtual grounds at vcmi and shorts
  outp to outn, and the CMFB keeps running, so the Ci plates start at vcmi
  and at the output common mode that the CMFB sets. cmc is not preset to
  vbc. This departs from the plan and is listed under section 4.
- cmc is held only by capacitors, so its operating point is undefined. An
  operating point that put cmc above the CMFB level left the class-AB output
  stage at mA (2.3 mA of supply at fast_hot), and the RLarge and CBAT node
  (tens of us) kept it there. The benches give cmc an initial condition a
  little below the CMFB level at each corner and speed, and the integrator
  outputs VDD/2.

1.4 Whole circuit
-----------------

- The whole modulator took 856 s for 213 cycles at typical with reltol
  1e-4, against 6 minutes. Device evaluation is 90 % of the time. reltol
  1e-3 in the modulator deck halved it (442 s) with the same ones-density
  to within one bit.
- At reltol 1e-3 the time step collapsed at the input switches in some runs
  ("timestep too small" at inp). A larger chgtol, a larger trtol and the
  trapezoidal method made it worse, and 1 pF at each input pin too. gmin of
  1e-11 stopped it in a 70-cycle run.
- With the cmc initial condition of the 2.048 MS/s runs, the 256 kS/s runs
  started with cmc above the CMFB level and averaged 280 uA of supply. The
  initial condition now follows SPEED (27.8 uA over the first 16 cycles at
  256 kS/s afterwards).

2 Attempts at missed limits
===========================

ATTEMPTS

3 Runs outside CI
=================

CROSSINGS
