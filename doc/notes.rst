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
  (tens of us) kept it there. The first benches gave cmc an initial condition
  fitted to the CMFB level at each corner and speed. That start leaned on the
  answer, and it is gone with the class-AB restore of section 1.5: every deck
  now starts cmc discharged, as after power-up, and the reset brings it up.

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

- ngspice names are not case sensitive. The SPEED buffer of dsm drove a
  net called speed, which is the SPEED pin itself, so its second inverter
  drove its own input and the bench source through 50 ohm. The buffered net
  is now speed_buffered. A script that lists every net name of a subcircuit
  that differs from another only in case found no other such pair.
- The time-step collapse ("timestep too small, trouble with node inp") was
  traced with ngspice's debug output and with floating-point traps. inp is
  only the first free node in ngspice's order: moving the bench sources
  after the device moved the report to vrefp and then to speed, and the debug
  output shows every node as NaN. One Newton iterate at a clock edge
  diverges over the whole circuit (node voltages near 1e39 V), the PSP103
  model then returns NaN (it does so above about 1e7 V on a terminal, seen in
  a one-device deck), and ngspice starts every smaller retry from that NaN
  iterate, so the step falls to its minimum. The first invalid operation was
  trapped inside the PSP103 evaluation of a CMFB switch of int2 (xs1pp, whose
  drain is the floating refresh capacitor). The failures sit at the rising
  edge of CLK, where p2 opens and the refresh capacitors, the top plates and
  the bottom plates of both integrators float until p1 closes. Removing int2
  or its switches removed the failure in a reduced deck, removing its
  op-amp did not, and 5 fF on each refresh-capacitor plate only moved it to
  a later edge. The kit's 55 mohm MIM series resistor, the r3_cmc resistors,
  the induced-gate-noise node of PSP103, the matrix solver and the
  integration method were each ruled out by swapping them in the failing
  deck. The iterate that diverges first was not isolated, so the collapse is
  not removed at its cause. At reltol 1e-4 it was seen twice, in the
  start-up bench at 256 kS/s (slow_cold on the schematic core, fast_hot on
  the extracted core), each time at the first step after a CLK edge that
  followed 39 ns steps. The decks keep reltol 1e-4, and the start-up bench
  now takes the 2.048 MS/s step limit (4.9 ns) at both speeds, the regime
  in which no run has aborted.
- The whole-circuit deck no longer sets a node shunt or raises gmin. The
  1 Gohm shunt pulled Z against RLarge and moved the 256 kS/s supply from
  33.1 to 52.9 uA.
- In the CI run of commit 55c5e7d the modulator run at slow_cold, +0.25
  full scale and 2.048 MS/s stopped with 'timestep too small' at 0.739 us,
  on a rising CLK edge inside the reset, after the bench took the stand-in
  for dsm_ctrl (section 1.7). The same circuit had passed that point in
  every earlier CI run. The modulator bench now runs a deck that stops this
  way once more with its step limit 20 % shorter and prints spice_retries,
  so a retry is never silent. A second stop fails the run.

- The stop at a rising CLK edge was traced again on an overload deck (the
  modulator deck at 1.2 full scale for 64 cycles, slow_cold, 256 kS/s,
  reltol 1e-4, extracted core), which stopped at 52.73 us. A preloaded
  library logged every Newton iterate through the OSDI evaluation, and
  floating-point traps were armed outside the device evaluations. The step
  that lands on the CLK-edge breakpoint converges in two iterations with a
  finite solution. Its time point lies a few ULPs before the edge, so
  ngspice's pulse source places it in the previous period and asks for a
  breakpoint at the edge again instead of at the end of the ramp. The next
  step is then 3.906 ns (0.1 times the 39 ns step limit), where every
  earlier edge took 0.1 ns or less, and it spans the CLK ramp and the
  clkgen cascade. Newton walks down the chain one stage per two iterations
  and overshoots at each stage (clkb to -5.1 V, p2 to -9.9 V, db3 to p2d
  between -4 and -10.5 V), because PSP103 has no voltage limiting, and
  reaches 3e52 V after about 33 iterations. PSP103 then takes the square
  root of a negative number, and the next solve spreads NaN over 1366 of
  1696 unknowns. No linear solve raised a floating-point exception, so no
  pivot goes non-finite from finite entries, and the reading that the
  landing step's solve returns NaN does not hold in this deck. ngspice
  raises every iteration limit below 100 to 100, so itl4 has no effect,
  and it starts each shorter retry from the last (NaN) iterate.
- Every deck that runs a clock into clkgen or the comparator now includes
  benches/clock_guard.spice, a pulse source on a node that no device sees,
  whose edges follow each clock edge by 0.5 ns. The step after an edge is
  then bounded whether or not the clock source's breakpoint is lost, and no
  bias point moves. The overload deck passes with it at reltol 1e-4 (ones
  1.0, 21.60 uA over 40 cycles). Two whole-circuit runs at reltol 1e-4 with
  the guard gave the figures of the CI run of commit 2fa7172 (typical,
  +0.25 full scale, 2.048 MS/s: 0.625, 143.555 uA, model 0.625; slow_cold:
  0.625, 135.862 uA, model 0.625). int1_step needs no guard, because its
  0.5 ns step limit bounds the step after an edge. The model's comparator
  deck stopped the same way at reltol 1e-3 and carries the guard too. The
  guard works round the simulator, so it stands in the pending list as a
  tool row.
- At reltol 1e-3 a second divergence remains. About 5 ns after a rising CLK
  edge, where the comparator regenerates, a step of about 0.55 ns lets the
  iterates run through the latch, its SR latch and the DOUT buffer to
  1e94 V and then NaN, and every retry starts from there. With the guard it
  stopped 7 of 9 whole-circuit runs that ran to the end or to a stop, the
  overload deck at both clock phases, and 2 of 4 start-up runs (section
  2.2). trtol 3 did not remove it, and at 256 kS/s the model's comparator
  deck loses its threshold at reltol 1e-3. The decks keep reltol 1e-4.

- Each short deck was compared with the same deck at 1e13 ohm on every
  node, at typical and 2.048 MS/s. int1_step and int1_offset (100 Gohm)
  move Z, Y and the supply current by less than 0.01 %, and opamp_ac and
  core_ac use a ten times weaker shunt. The 10 Gohm that int1_loop and
  int2_loop used to carry moved the loop deck's supply current by 1.5 %, Y
  by 0.6 % and Z by 0.3 %, more than the 1 % that an aid may move.
- Both loop decks now find their operating point with no node shunt and no
  nodeset. Each op-amp's Z is tied to its ibs diode through 1e12 H, and the
  DC loops take their levels from a second bias cell whose vcmi and vcmo no
  switch loads. The search starts with gmin stepping (400 iterations a
  step) on the KLU solver, because a plain Newton solve from zero wandered
  for minutes (PSP103 has no step limiting) and the Sparse solver failed
  the last step, to no gmin, at slow_cold. Without the ties, or with the
  loops taken from the switched vcmi and vcmo, int1_loop failed at
  slow_cold at 256 kS/s and int2_loop at 2.048 MS/s. Against the same decks
  without the ties at 1e13 ohm, Z moves by at most 0.015 %, Y by 0.061 %
  and the supply current by 0.124 % at the locked corners, and the phase
  margins move by at most 0.26 degrees (int1_loop and int2_loop by hand on
  the extracted core, all three corners and both speeds).

1.5 Class-AB store and start-up
-------------------------------

- From a real power-up the supply averaged 580, 446 and 326 uA at cycles 8,
  32 and 58 after the ramp at 2.048 MS/s, and 469, 214 and 70 uA at
  256 kS/s. Z was left far from its bias and returned only through RLarge,
  a few nA on CBAT. Each Z is now tied to the ibs diode by a PMOS switch
  (0.5u/0.5u, gate rstb) in every integrator reset, so CBAT holds the
  quiescent Y to Z drop when the reset ends. The start-up bench gives
  144.0 and 33.07 uA at typical afterwards (327.9 and 71.9 uA before).
- A second switch that shorted Yp to Yn in reset broke the operating point
  of int2_loop at slow_cold at both speeds and was dropped. Without it, an
  input offset of about 1 mV can leave one Z about 30 mV low after the
  reset. By estimate that costs about 24 uA per op-amp at 2.048 MS/s for
  about 8 us. Corner runs carry no mismatch, so no run shows it.
- From cmc = 0 the CMFB takes about ten cycles to bring the output common
  mode to vcmo, so int1_step and int1_offset hold reset for ten cycles.
- With the Z nodesets at VDD - 0.45 V, int2_loop converged at slow_cold and
  2.048 MS/s to a state 144 mV off vcmo, which the deck's check stopped. The
  nodesets are now VDD - 0.5 V.
- int1_offset started from cmc = 0 through an operating point. On the
  extracted core, mismatch sample 10 found no operating point (gmin
  stepping, source stepping and the transient operating point all failed),
  so the offset row lost one of its 40 samples. The bench now starts every
  node at 0 V and ramps the supply and every bench level in 1 us, so it
  needs no operating point. A sample then takes about 45 s on a loaded
  machine, against 30 s before.
- SPEED moves the ibs diode by 92 mV at typical and 76 mV at slow_cold. In
  an own deck that toggles SPEED with the reset held for 2 us, Z ends within
  4 mV of its target. The reset after a SPEED change must therefore last at
  least 4 cycles at 2.048 MS/s or 1 cycle at 256 kS/s.

- At +0.9 full scale the modulator bench averaged 287.7 uA at 2.048 MS/s
  and 99.8 uA at 256 kS/s (typical, extracted core), against 144 and 33 uA
  at +0.25 full scale. A run with the integrator outputs and both Z nodes
  saved showed the cause. The second integrator's output clips at the
  rails for several cycles, its Y goes to about 1.1 V and CBAT carries Z up
  with it. RLarge, with Z then its source, drains CBAT within a few cycles.
  When Y comes back, Z lands up to 0.35 V below its bias, where RLarge
  gives only its few nA, so the output PMOS draws several hundred uA for
  tens of cycles, again at every clipping episode. An NMOS (0.15u/20u, gate
  at VDD) now joins each Z to the ibs diode. It is nearly off at the bias
  point and turns on harder as Z falls, because Z is then its source. The
  same runs give 152.3 and 33.7 uA afterwards (section 3.5). Its length of
  20 um keeps the CBAT corner a decade below the 256 kHz clock at fast_hot.

- With mismatch, the class-AB stores were left off their bias by every
  integrator reset. In reset the op-amp's inputs sit at vcmi and its
  outputs are shorted, so its differential loop is open and nothing holds
  Y. CBAT was charged against the Y that the offset sets there, not the
  operating one, and Z moved by the difference when the loop closed.
  int1_offset on the extracted core at typical, 2.048 MS/s, mismatch
  samples 1 to 4, gave Z 3.2 to 9.9 mV off the ibs diode 8 cycles after the
  release. The restore of the stores now has its own line, store_rst, which
  dsm_ctrl ends one rising CLK edge after int_rst. The first integration
  closes the loop with Z still held, and the store is released at the end
  of that p2, when Y is at its operating level. The same samples then gave
  0.42 to 0.69 mV, and 16 samples gave at most 1.84 mV (section 2.9 has
  the table).
- Y could also be defined in reset by a switch inside the op-amp, which
  would change the op-amp netlist and the drawn core, and a switch from
  Yp to Yn has already broken the operating point of int2_loop. A later
  release of the restore needs only one flip-flop, one inverter in dsm and
  a port on int1 and int2, so it was chosen.
- With the store held, the first cycle after the release runs the output
  stage as class A. A first offset sample taken in that cycle moved vos_mv
  by 0.09 mV with no mismatch (typical, 2.048 MS/s), so int1_offset now
  takes its first sample at the end of the second p2 and its last eight
  integrations later.
- The start-up error at slow_cold, 2.048 MS/s was 20.72 mV with the late
  store release and Cc 0.73 pF (start-up bench, outside CI) and 36.78 mV
  with Cc 0.80 pF in the CI run of commit 0d41f7b. It meets the 50 mV row,
  and the cause of the rise was not traced.

1.6 Drawn core
--------------

- PCells placed with integer offsets landed in the wrong place, because
  DTrans(int, int) selects the rotation constructor. Every placement now
  passes a DVector.
- DRC M1.d on the strips of narrow devices, where the via landing was the
  only Metal1, and M4.d on short Metal4 spines and via-stack landings. Pads
  of at least the minimum area are drawn there.
- DRC TM1.b where the top-plate stub of a capacitor began 0.02 um above the
  plate. The stub now starts 1 um inside the plate.
- LVS reported the split resistors at twice their length, because each
  common-centroid block divided the length by its own segment count. Each
  block now takes its share of the device.
- LVS refuses the ideal capacitors of the estimated wire loads, so they left
  int1_core.spice and now sit in int1 and in the switch ring of int1_loop.
- An LVS short of tail, vbpc, vrl and ibs came from a Metal4 link that
  extended a track after the tracks were packed. Links are now planned from
  a dry run of every row before any channel is packed.
- The first floorplan cost 18 to 22 degrees of phase margin (section 2.4).

1.7 Control logic
-----------------

dsm_ctrl holds 9 flip-flops. Two form the SPEED synchroniser, six form the
hold chain and one is the DOUT register. A one walks through the hold
chain after RST_N rises. int_rst is the inverse of the fifth stage and
store_rst of the sixth, so each comes from a flip-flop through one
inverter and cannot glitch into a release, and store_rst falls exactly one
rising CLK edge after int_rst. The first two stages of the chain also
synchronise the release of RST_N. A SPEED change clears the whole chain on
the edge at which speed_sync moves, so both resets rise together. The
synchroniser stages have no reset, so that the bias follows the SPEED pin
while RST_N is low, and the clock must therefore run for 2 cycles in
reset. Yosys maps the design to 9 dfrbpq_1, 5 and2_1, 3 inv_1 and one
xnor2_1 of the kit (334 transistors, 294 before store_rst). The d_cosim
image gives both resets inverted, and the wrapper turns them back from
VDD, so the integrators and the stores are in reset at the operating point.

The outputs of dsm_ctrl are listed in the table below.

- Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so
  the testbench tests each output against 0 and 1 on its own.
- The first whole-circuit run with the logic stopped its measurement at
  207 of 208 cycles, because the window now starts 8 cycles after int_rst
  falls, 4.5 cycles later than after RST_N. The start-up deck runs long
  enough for its own window.
- The reset buffer of dsm now takes int_rst, which is high in reset, so its
  first inverter drives rstb and its second rst.
- With the logic as transistors a whole-circuit run took 2.1 to 2.2 times
  as long (section 2.2), and the modulator run at slow_cold was stopped by
  the 60-minute time-out. The modulator bench gave dsm a stand-in of kit
  inverters for a while. It now runs dsm_ctrl as Yosys's gate netlist with
  the kit's cell models in Icarus through d_cosim (cells/dsm_ctrl_cosim.spice),
  behind dsm's own transistor buffers, and the comparator output keeps the
  1.42 fF of the register's D pin. The start-up bench keeps the kit's
  transistors at 2.048 MS/s and takes the d_cosim netlist at 256 kS/s.
- d_cosim holds every output at 0 until the logic runs, and that includes
  the operating point. With int_rst at 0 the modulator deck found no
  operating point (dynamic gmin, true gmin and source stepping failed, and
  ngspice went on from a transient one). The Icarus image now gives int_rst
  inverted and a controlled source turns it back from VDD, so the
  integrators sit in reset at the operating point, and dynamic gmin
  stepping converges in 4.5 s.
- ngspice's .if keeps the .subckt definitions of both branches, included or
  not, and the first one wins, so it cannot choose between two files that
  both define dsm_ctrl. The transistor netlist is written as
  dsm_ctrl_cells, and the start-up deck chooses the instance inside its own
  dsm_ctrl.
- XSPICE parts default to 1 ns each, which would put 3 ns between a CLK
  edge and an output. The input bridge takes 10 ps, the logic 0.2 ns (the
  clock-to-Q of dfrbpq_1 in the kit's typical library is 0.16 to 0.22 ns)
  and the output edges 0.1 ns.
- In a 52-cycle modulator run (typical, 2.048 MS/s) RST_N rises at
  3.9068 us, the next five rising CLK edges fall at 4.1509, 4.6392,
  5.1275, 5.6157 and 6.1040 us, and int_rst falls at 6.1043 us, 0.27 ns
  after the fifth. Over the 38 cycles after the release DOUT never differs
  from the decision it registers.
- ``signoff sim ... --at dc_fs=0.25,speed=1`` sweeps dc_fs over 0.25 and
  the text "speed=1", and started four runs. Two parameters take two --at
  options.

2 Attempts at missed limits
===========================

Each attempt names its bench, corner and speed, and whether it ran on
the schematic or on the extracted core.

2.1 Offset
----------

The offset row asks for abs(mean) + 3 sigma of at most 5 mV over 40 mismatch
samples of int1_offset at typical.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Figure
   * - 1
     - First cut: loads 2u/1u, common-mode devices 1u/1u, input pair
       20u/1u with 4 fingers.
     - 8.67 mV (mean 0.05 mV, sigma 2.87 mV)
   * - 2
     - Loads as a stack of two 4u/1u (4 times the area), common-mode
       devices and their replica in bias 4u/4u.
     - 5.31 mV (sigma 1.68 mV), and settling 239 ns at slow_cold because
       the 4u/4u devices moved cmc 50 mV down, below its start level
   * - 3
     - Loads as four stacked rows of four 2u/1u fingers (16 times the
       area), common-mode devices and replica as four stacked rows of 1u/1u
       units, second-stage devices 2u to 1.8u for the body effect in the
       stack (kept).
     - 3.76 mV (mean -0.05 mV, sigma 1.24 mV), met

A single long device of the same W/L does not replace the stack, because
in this kit the gate voltage falls with length at the same current density
(31 mV less for 4u/2u than for 2u/1u at 2 uA). The mirror from the loads to
the second stage then breaks and Y goes to the rail (attempt 1 of this
search, no operating point near vcmo).

Attempt 3 costs 5.6 degrees of phase margin at slow_cold and 256 kS/s
(58.7 degrees, 64.3 before) from the larger drain capacitance at X. The
input-referred sigma of each pair, found by shifting one gate by 1 mV, is
0.70 mV for the input pair, 0.51 mV for the loads, 0.46 mV for the
common-mode devices, 0.94 mV for the second-stage devices and 0.37 mV for
the second-stage PMOS, 1.40 mV in all.

The switch network adds tens of uV, because the top-plate charge cancels
between the sides.

The input-referred sigma of each matched group was measured again on the
extracted core, with int1_offset at typical and 20 mismatch samples for
each group. In each run only that group of the core kept its mismatch (the
kit's mm_ok switch set to 0 on every other device of the deck), and the
last run kept the mismatch of everything outside the core. The runs were
made by hand on the extracted core of the layout before the low-side
restore and the compensation changes, which leave the first stage and its
loads as they were. The table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Group
     - Mean (mV)
     - Sigma (mV)
   * - Input pair
     - -0.14
     - 0.58
   * - Loads
     - +0.04
     - 0.24
   * - Common-mode devices
     - -0.16
     - 0.35
   * - Second-stage NMOS (M3)
     - +0.23
     - 0.83
   * - Second-stage PMOS and cascodes (M4)
     - +0.02
     - 0.30
   * - Output devices
     - +0.01
     - 0.02
   * - Capacitors and resistors of the core
     - +0.01
     - 0.001
   * - Everything outside the core
     - 0.00
     - 0.02

The groups add up to 1.14 mV, against 1.34 mV for all of them together in
the 40 samples of the offset row in CI. The second-stage NMOS now leads,
ahead of the input pair, while the first cut's estimate from a 1 mV gate
shift on the schematic gave 0.94 and 0.70 mV. With 20 samples each figure
is known to about 16 %.

With the present compensation the offset row gave 3.98 mV (mean -0.20 mV,
sigma 1.26 mV) in a run by hand without the low-side restore of section
1.5, and 4.77 mV (mean 0.23 mV, sigma 1.51 mV) in CI with it. The
restore's own share was not measured by group.

2.2 Run time of the whole circuit
---------------------------------

A whole-circuit run of 208 cycles after reset should take at most 6
minutes on one core. The times below are for 213 cycles at typical and
2.048 MS/s (256 kS/s where noted), with three other simulations running.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Setting
     - Time (s)
     - Result
   * - reltol 1e-4 (the configuration's, kept)
     - 856
     - ones 0.625
   * - reltol 1e-3
     - 442
     - ones 0.630
   * - reltol 1e-3, step limit tclk/50
     - 440
     - ones 0.625
   * - reltol 1e-3, chgtol 1e-13
     - aborted
     - timestep too small at inp
   * - reltol 1e-3, trapezoidal method
     - aborted
     - timestep too small at inp
   * - reltol 1e-3, gmin 1e-11, vntol 1e-7, 256 kS/s
     - aborted
     - timestep too small at inp after 162 cycles
   * - reltol 5e-4, gmin 1e-11, 256 kS/s
     - 549
     - ones 0.630, 33.1 uA
   * - reltol 5e-4, gmin 1e-11, the six rows' runs in one sign-off run
     - aborted
     - timestep too small at inp in 4 of 6 runs

Device evaluation takes 90 % of the time, and the iterations sit at the
clock edges, so the step limit hardly matters. A deck of the clock
generator and dacgate alone needs 1560 Newton iterations a cycle at reltol
1e-3, about as many as the whole circuit (1600), so the edge cascades of
clkgen set the number of time points while every iteration pays for all
304 devices.

The attempts below were made on the cells of this step, 213 cycles unless
noted, with four to eight other simulations running. Short sweeps ran
20 or 40 cycles at four inputs (-0.5, 0.1, 0.25 and 0.6 full scale) and
both speeds, and count the runs that aborted with the collapse of section
1.4.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Setting
     - Time (s)
     - Result
   * - reltol 1e-3, no shunt, default gmin, typical
     - 386
     - 0 of 8 short runs aborted, 1600 iterations a cycle
   * - reltol 1e-3 with the 1 Gohm shunt and gmin 1e-11
     - not timed
     - 1 of 8 short runs aborted
   * - reltol 1e-3, step limit tclk/50
     - not timed
     - 5 % fewer iterations, 1 of 4 short runs aborted
   * - reltol 1e-3, trapezoidal method
     - not timed
     - 3 of 8 short runs aborted
   * - clkgen with two delay stages (a long-channel inverter on a MIM
       load) in place of six, reltol 1e-3
     - not timed
     - 16 % fewer iterations in the clock-only deck, 7 of 8 short runs
       aborted
   * - reltol 1e-3 on the merged cells, with the extracted int1_core, the
       six CI points
     - 777 to 921
     - 3 of 6 aborted
   * - reltol 1e-4, no shunt, int1_core extracted with its fingers
       merged, the six CI points (kept)
     - 1360 to 1440 at typical, with seven other runs
     - no abort in the six points
   * - the same at typical, 2.048 MS/s, +0.25 full scale, with dsm_ctrl
       as 294 standard-cell transistors (218 cycles)
     - 2561 and 2696
     - ones 0.625, 143.9 uA
   * - the same with dsm_ctrl at 256 kS/s
     - 2802
     - ones 0.625, 33.02 uA
   * - the same with dsm_ctrl at slow_cold, 2.048 MS/s
     - stopped by the 60-minute time-out at 80 of 106 us
     - none
   * - the same without dsm_ctrl, beside the runs above (213 cycles)
     - 1195
     - ones 0.625, 143.5 uA
   * - dsm_ctrl through d_cosim, RST_N low for 8 cycles, 222.5 cycles,
       with the model, typical, 2.048 MS/s, +0.25 full scale
     - 1813 (ngspice 1608)
     - ones 0.625, 143.59 uA
   * - 52 cycles, d_cosim against the inverter stand-in, side by side, two
       pairs
     - 369 against 346, 391 against 360
     - the same time points within 0.6 %, 143.59 against 143.57 uA
   * - start-up at 256 kS/s, typical, dsm_ctrl through d_cosim against the
       kit's transistors
     - 476 against 974
     - 6.151 against 6.121 mV, 32.98 against 33.02 uA

Magic's netlist of int1_core holds 109 MOS instances in place of 45,
because every finger of the common-centroid groups is its own PCell, and
it doubled the time of one Newton iteration. layout/merge_fingers.py joins
the parallel fingers into one device each (widths, junction areas and
perimeters added), drops the shorted dummy capacitors and keeps every
wiring capacitor, 60 rppd segments and every net. The configuration
simulates that netlist as the project's own extraction, and signoff's LVS
matches it against the schematic.

The analog part holds 312 MOS devices (with the three two-inverter
buffers of dsm), 68 rppd segments, 61 cap_cmim and 4 rhigh, and dsm_ctrl
adds 294 MOS devices. A cycle took 5.6 s without the logic and 11.7 to
12.4 s with it, 2.1 to 2.2 times as long, close to the ratio of the MOS
counts (1.94). These runs were made by hand with four to six other
simulations on the machine.

Three groups of attempts (tolerances, step limit and integration method,
and a clock generator with fewer stages) left the 6-minute budget missed,
so it stands in the pending list with its best figure. reltol 1e-3 would
meet it on the first-cut cells, but it aborts in some runs, and signoff
voids a run whose log shows an abort, so a rerun inside the deck cannot
rescue it.

With the clock guard of section 1.4, every whole-circuit point of the
configuration was run again at reltol 1e-3, at two clock phases (the
second delays CLK and the guard by a further 0.0731 of a period), with the
overload deck beside them. These runs are on the extracted core with the
logic stand-in, with five to eight other simulations on the machine, and
a retry counts as an abort. The table gives the transistor part of each
run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 18 30

   * - Point, setting
     - Phase
     - Time (s)
     - Result
   * - slow_cold, +0.25, 2.048 MS/s, 1e-3 and guard
     - a, b
     - 1079 with retry, 834
     - abort at 2.69 us, then the retry passed; b passes (0.625,
       135.81 uA, model 0.625)
   * - typical, -0.5, 256 kS/s, 1e-3 and guard
     - a
     - not timed
     - abort at 400.4 us (b stopped by hand before its end)
   * - fast_hot, +0.25, 2.048 MS/s, 1e-3 and guard
     - a, b
     - 513, 287
     - abort at 69.10 us, abort at 37.39 us
   * - typical, +0.25, 2.048 MS/s, 1e-3 and guard
     - a
     - 679
     - abort at 96.44 us (b not run)
   * - typical, -0.5, 2.048 MS/s, 1e-3 and guard
     - a, b
     - 481, 379
     - abort at 69.10 us, abort at 54.00 us
   * - typical, +0.25, 256 kS/s, 1e-3 and guard
     - a
     - 758
     - transistors pass (0.625, 32.977 uA), the model's comparator deck
       loses its threshold (b not run)
   * - slow_cold, +0.25, 2.048 MS/s and typical, -0.5, 256 kS/s, 1e-3,
       guard and trtol 3
     - a
     - 1028, not timed
     - pass (0.625, 135.861 uA), abort at 95.71 us
   * - overload, 1e-4, no guard
     - a
     - 105
     - abort at 52.73 us
   * - overload, 1e-4 and guard
     - a
     - 499
     - pass (ones 1.0, 21.598 uA over 40 cycles)
   * - overload, 1e-3 and guard
     - a, b
     - 23, 91
     - abort at 17.58 us, abort at 92.09 us
   * - overload, 1e-3, guard and trtol 1, 3, 3
     - a, a, b
     - 414, 294, 312
     - all pass (21.598, 21.596, 21.596 uA)
   * - slow_cold, +0.25, 2.048 MS/s, 1e-4 and guard (reference)
     - a
     - 1690
     - 0.625, 135.862 uA, model 0.625
   * - typical, +0.25, 2.048 MS/s, 1e-4 and guard (reference)
     - a
     - 1476
     - 0.625, 143.555 uA, model 0.625

Start-up runs at reltol 1e-3 with the guard passed at slow_cold and
fast_hot at 2.048 MS/s (453 and 442 s, 20.75 and 14.18 mV, 136.6 and
152.5 uA) and aborted at both at 256 kS/s (at 11.71 us, 5 ns after a CLK
edge, and at 6.58 us, inside the supply ramp, which was not traced). Eight
offset samples at reltol 1e-3 (slow_cold and fast_hot, both speeds) did
not abort and moved the offset by at most 8 uV against 1e-4, in about half
the time, which is too few samples to rest a row on. reltol 1e-3 is kept
for no deck.

2.3 Op-amp bandwidth and phase margin
-------------------------------------

These attempts were made at fast_hot, 2.048 MS/s, unless noted, against
the op-amp GBW target (16 MHz with 1.6 pF at ss and 85 C, about 20 MHz at
fast_hot) and the 65 degree design target.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Figure
   * - Loads and second stage 4u/2u, RCM 45 kohm, Cc 0.8 pF
     - unity gain 13.3 MHz with 1.6 pF, gain 61.9 dB
   * - Cc 0.54 pF, RCM 60 kohm
     - loop 15.8 MHz, but 51 degrees at 256 kS/s (X pole 6.5 MHz)
   * - Loads and second stage 2u/1u, Cc 0.54 pF
     - at least 58.9 degrees, gain 62.1 dB
   * - Cc 0.66 pF
     - at least 66.5 degrees, unity gain 19.9 MHz, gain 62.2 dB
   * - Output and bias mirror L 0.5u to 0.8u, RCM 70 kohm (kept)
     - gain 64.6 dB, swing gain 63.5 dB, unity gain 21.6 MHz
   * - Rc x5 at 256 kS/s (20 kohm), all corners
     - 57.9 to 58.7 degrees
   * - Rc x3 (12 kohm)
     - 47.6 degrees at slow_cold
   * - Rc x7 (28 kohm)
     - 64.3 to 65.7 degrees
   * - Rc x9 (36 kohm, kept)
     - 64.3 to 70.7 degrees

An NMOS cascode under Y was not built. Y sits at 0.12 V at fast_hot and
256 kS/s, and lifting it to 0.25 V needs the output NMOS at about 30 uA per
square at 2.048 MS/s, which puts its gate near 0.8 V at slow_cold and loses
the 0.2 V end of the swing. The plan allows the cascode to be dropped.

2.4 Phase margin on the extracted core
--------------------------------------

int1_loop was run by hand with int1_core taken from its extracted layout
(the layout key set in a copy of the configuration), against the 55 degree
row and the 60 degree aim.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Layout
     - pm_deg, speed 1 / speed 0
   * - First floorplan: one Metal3 track per net in shared channels and
       long Metal4 spines
     - typical 36.5 at speed 0 (missed), speed 1 not run
   * - The same floorplan with the tracks grouped by side and stage and
       vss shields between the groups
     - typical 40.96 / 44.89, slow_cold 48.48 / 49.00 (missed). X carried
       53 to 60 fF, Y 69 to 91 fF and each output 203 to 233 fF.
   * - New floorplan: first stage in the middle, each side's second stage
       on its own side, local tracks for X, Y and the outputs (kept)
     - typical 56.88 / 58.93, slow_cold 63.41 / 59.21, fast_hot 57.61 /
       60.02 (met). X now carries 11 fF, Y 19 to 24 fF and each output
       101 fF, of which about 60 fF are the Ci1 bottom plates.

Removing all wiring from the first cut gave 67.7 / 65.8 degrees at
typical, and removing the wiring of X alone gave 58.9 / 55.4, so X is the
lever that remains. int1_step settles in 74.1, 75.0 and 65.7 ns at
typical, slow_cold and fast_hot on the kept layout, and core_gain is
68.6 to 77.7 dB.

2.5 Phase margin at the cold crossings
--------------------------------------

The crossing rows of int1.toml run int1_loop on the extracted core at ff,
-40 C, 1.32 V, at ss, -40 C, 1.32 V and at ss with bcs passives, -40 C,
1.08 V, against the 55 degree row and the 60 degree aim. The compensation
search was made on the schematic core at those crossings and at the locked
corners, and the kept design was then drawn, extracted and run in CI. The
table gives the attempts that were carried to the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Design
     - pm_deg on the extracted core, speed 1 / speed 0
   * - Cc 0.66 pF, Rc 4 and 36 kohm, RCM 70 and 420 kohm (the previous
       sign-off run)
     - ff, -40 C, 1.32 V: 48.25 / 50.84. ss, -40 C, 1.32 V: 52.9 / 59.08.
       ss, bcs, -40 C, 1.08 V: 62.82 / 57.08. Locked corners 56.6 to 64.0
   * - Cc 0.73 pF, Rc 5 and 30 kohm, RCM 70 and 350 kohm (kept), with the
       low-side restore of section 1.5
     - ff, -40 C, 1.32 V: 54.89 / no operating point. ss, -40 C, 1.32 V:
       59.23 / 59.81. ss, bcs, -40 C, 1.08 V: 67.43 / 59.2. Locked corners
       62.58 to 66.04 (met, above the 60 degree aim)

The search itself ran int1_loop on the schematic core at its four worst
points (ff, -40 C, 1.32 V at both speeds, and ss, -40 C at 1.08 and 1.32 V
at 256 kS/s) and int1_step at ss, 85 C, 1.08 V. The table gives the main
attempts, with "no OP" where the deck found no operating point.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Change
     - ff s0
     - ff s1
     - ss 1.08 V s0
     - ss 1.32 V s0
     - settle_ns
   * - None (Cc 0.66 pF, Rc 4 and 36 kohm)
     - 54.69
     - 54.03
     - 59.09
     - 57.06
     - 72.8
   * - Cc 0.79 pF
     - 62.02
     - 62.27
     - 65.13
     - 61.36
     - not run
   * - Cc 0.86 pF
     - 65.34
     - 65.95
     - 67.76
     - 62.92
     - 110.7
   * - Rc 5 kohm at 2.048 MS/s
     - 54.7
     - 57.64
     - 59.1
     - no OP
     - 82.5
   * - Output stage x1.5
     - 59.06
     - 58.90
     - 62.44
     - no OP
     - 86.7
   * - Rc 44 kohm at 256 kS/s
     - 51.79
     - 54.05
     - 52.37
     - no OP
     - not run
   * - Tail 8 uA, loads x1.5, RCM 52.5 kohm
     - 53.06
     - 61.21
     - 56.95
     - no OP
     - 80.1, output common mode 16 mV off
   * - Output x1.5, Rc 6 and 30 kohm, Cc 0.73 pF
     - 60.84
     - 67.03
     - 66.87
     - 65.79
     - 110.9
   * - RCM x5 at 256 kS/s, Rc 5 and 30 kohm, Cc 0.73 pF (kept)
     - 63.48
     - 62.14
     - 69.18
     - 67.23
     - 94.6

Every degree that the compensation adds costs about 3 ns of settling at
ss, 85 C, 1.08 V, where the loop becomes overdamped. A larger first-stage
current was cheaper in settling, but it moved the output common mode by
16 mV or more, or kept the common-mode loop gain above 1 at high
frequency. Removing all wiring of X from the extracted netlist gave only
1.4 degrees at slow_cold, 2.048 MS/s. The int1_loop deck on the schematic
finds no operating point at some ss, -40 C points at 256 kS/s, and which
ones changes with edits of 0.01 um. The two ss figures of the kept row come
from the same deck split into its differential and common-mode halves,
which gave the full deck's figure to 0.01 degrees where both converge.
The schematic keeps 62.14 degrees at ff, -40 C, 1.32 V, the extracted core
54.89, so the layout costs about 7 degrees there.

RCM now steps by 5 and not by 6 at 256 kS/s, because the X pole at
speed 0 must stay clear of the loop crossing at ff and -40 C. That costs
about 1.4 dB of gain at 256 kS/s, and the gain rows keep 63.0 dB or more.
Settling at ss, 85 C, 1.08 V is 75.0 ns on the extracted core.

2.6 CI time
-----------

CI should take under 30 minutes on 8 cores and at most 200 core-minutes,
so that it still ends within 120 minutes on 2 cores. A clean-clone run of
commit 3a87ef6 with an empty HOME took 67 min 15 s and 410 core-minutes
(user of ``time .ci/run``), with both configurations side by side, and one
of commit c31865d 67 min 49 s and 420 core-minutes. The table gives the
wall minutes summed over each bench's runs in the run of 3a87ef6,
with up to 16 simulations on the 8 cores, so they add up to more than the
CPU time.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Bench
     - Runs
     - Minutes
   * - modulator (whole circuit, dsm_ctrl through d_cosim, with the model)
     - 6
     - 178
   * - int1_offset, both speeds
     - 80
     - 103
   * - startup (dsm_ctrl as transistors at 2.048 MS/s)
     - 6
     - 68
   * - int1_loop at the crossings of int1.toml
     - 6
     - 57, of which 33 in the three searches that fail at 256 kS/s
   * - model, and its run again for the CMFB fault
     - 12
     - 38
   * - int1_step in both configurations
     - 4
     - 19
   * - opamp_ac, int1_loop and int2_loop of dsm.toml, core_ac, logic
     - 35
     - 10

Three levers were taken against the run of commit 2fa7172 (392
core-minutes for 40 offset samples). The offset deck's step follows the
clock, which cut a 256 kS/s sample from 90 to 54 s and kept the 40 samples
that the row now adds at 256 kS/s to the cost of those at 2.048 MS/s. The
start-up bench runs dsm_ctrl through d_cosim at 256 kS/s (476 s against
974 s as transistors at typical). The modulator bench runs d_cosim in
place of the stand-in, which cost 7 to 9 % more than the stand-in in side
by side runs, while its reset grew from 4 to 8 cycles. reltol 1e-3, which
halves a whole-circuit run, still aborts at a comparator decision
(section 1.4). The remaining levers are a deck that converges at the cold
crossings, which would remove 33 minutes of failing searches, reltol 1e-3
once that divergence is removed, and cheaper offset samples.

A clean-clone run of commit 0d41f7b with an empty HOME took 68 min 23 s and
415 core-minutes. int1_loop now stops when its search fails, so its six
crossing runs took 14 wall minutes in all (98 to 165 s each), and the new
small-step bench took 59 (558 to 613 s each, step limit tclk/1000). The
modulator runs summed to 177 minutes, the 80 offset samples to 129, the
start-up runs to 70 and the model runs to 15.

2.7 Wiring capacitance of the drawn core by net
-----------------------------------------------

int1_loop was run on the extracted core of the present layout at ff,
-40 C, 1.32 V and 2.048 MS/s with the Magic wiring capacitance (the Cw
elements of the extracted netlist) of one group of nets taken out at a
time. A capacitor is counted in a group when either of its nets belongs to
the group, so a coupling capacitor between two groups leaves with each.
The capacitors were scaled by 1e-9 rather than deleted, because a deleted
element changes the matrix and the operating point search then lands
elsewhere (outputs: common mode 328 mV off vcmo) or fails (Z). The deck is
the one that signoff writes for that point, run by ngspice in a folder of
its own with the edited netlist. The table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Wiring taken out
     - Removed (fF)
     - pm p1 (deg)
     - UGF p1 (MHz)
     - pm p2 (deg)
     - UGF p2 (MHz)
   * - None
     - 0
     - 54.82
     - 41.87
     - 60.38
     - 27.00
   * - Outputs (outp, outn)
     - 198.6
     - 57.06
     - 42.33
     - 61.65
     - 27.26
   * - Y (xota_yp, xota_yn)
     - 48.1
     - 55.94
     - 42.05
     - 61.30
     - 27.09
   * - Z (xota_zp, xota_zn)
     - 64.9
     - 55.86
     - 41.98
     - 61.17
     - 27.09
   * - X (xota_xp, xota_xn)
     - 21.4
     - 59.19
     - 47.27
     - 65.97
     - 28.58
   * - Gate ports (gp, gn)
     - 22.7
     - 55.14
     - 42.12
     - 60.72
     - 27.08
   * - Miller nodes (xota_qp, qn, mp, mn)
     - 37.5
     - 55.07
     - 41.59
     - 60.36
     - 26.95
   * - All wiring
     - 1177
     - 64.69
     - 49.18
     - 69.15
     - 30.07

X is the cause. Its 21 fF cost 4.4 of the 9.9 degrees that all wiring
costs, against 2.2 degrees for the 199 fF of the outputs, and only X moves
the crossing (from 41.9 to 47.3 MHz in p1). Each X carries 11.8 fF, of
which 3.9 fF go to vss, 2.6 fF to the tail, 2.0 fF to the other X and
0.7 fF to the gate port of its own input device, which the first stage
multiplies. p1, the phase in which the second integrator samples, is the
worst in every row.

The Z ties of the int1_loop deck name the schematic nodes (xc1.xota.zp).
In the deck that signoff writes for the extracted core these read
xc1.xota_zp, so they reach the extracted Z and are not left open.

2.8 Compensation of the drawn core
----------------------------------

The compensation was tried first by editing Rc and Cc in the extracted
netlist of the present layout, with the deck of ff, -40 C, 1.32 V at
2.048 MS/s. A larger Rc moves the zero down but lifts the crossing in p1
further than it gains, so Cc was raised instead and drawn. The table gives
the attempts.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - pm_deg at ff, -40 C, 1.32 V, 2.048 MS/s, extracted
   * - None (Cc 0.73 pF, Rc 5 kohm)
     - 54.82 (p1, 41.9 MHz)
   * - Rc 7 kohm at 2.048 MS/s, 30 kohm kept at 256 kS/s
     - 49.86 (p1, 55.0 MHz), p2 63.98
   * - Rc 6 kohm
     - no operating point by gmin or source stepping, stopped in the
       transient operating point
   * - Cc 0.80 pF
     - 59.29 (p1, 40.0 MHz)
   * - Cc 0.80 pF drawn (23u side) and extracted (kept)
     - 59.16 (p1, 40.0 MHz)
   * - Cc 0.83 pF in the extracted netlist of the 0.80 pF layout
     - 61.23 (p1, 39.1 MHz)
   * - Cc 0.83 pF drawn (23.5u side) and extracted, not kept (below)
     - 61.21 (p1, 39.1 MHz)

The kept change slows the crossing at every point, so that it falls
further below the X pole. It costs settling at about the 3 ns per degree
seen on the schematic (section 2.5).

Both drawn steps were run at the crossings of int1.toml. The table gives
pm_deg on the extracted core, with p1 or p2 where the worst phase lies.
Cc 0.80 pF is the kept design.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Crossing and speed
     - Cc 0.80 pF (kept)
     - Cc 0.83 pF
   * - ff, -40 C, 1.32 V, 2.048 MS/s
     - 59.16 (p1)
     - 61.21 (p1)
   * - ff, -40 C, 1.32 V, 256 kS/s
     - no figure (operating point 58.3 mV off vcmo)
     - 62.59 (p1)
   * - ss, -40 C, 1.32 V, 2.048 MS/s
     - 63.21 (p1)
     - 65.17 (p1)
   * - ss, -40 C, 1.32 V, 256 kS/s
     - 62.73 (p2)
     - 64.50 (p2)
   * - ss, bcs, -40 C, 1.08 V, 2.048 MS/s
     - no figure (operating point 47.7 mV off vcmo)
     - 73.17 (p1)
   * - ss, bcs, -40 C, 1.08 V, 256 kS/s
     - 62.40 (p2)
     - 64.14 (p2)

With Cc 0.80 pF two points ended on an operating point that the bench
rejects, where the transient operating point took over from gmin and
source stepping. The margins read there were 62.3 and 84.7 degrees, given
only to show that no instability is hidden. With Cc 0.83 pF every point
converged, with the output common mode within 2.4 to 8.4 mV of vcmo. The
search of this deck changes its outcome with small edits (section 2.5),
so the convergence at 0.83 pF is no proof that the deck is sound.

The rows that the change can move are given next, each as the worst value
over its corners and speeds, beside the last CI run.

.. list-table::
   :header-rows: 1
   :widths: 28 11 11 14 14 22

   * - Row
     - Limit
     - CI
     - Cc 0.80 pF
     - Cc 0.83 pF
     - Worst point
   * - phase_margin (int1_loop)
     - 55 deg
     - 62.32
     - 65.91
     - see below
     - slow_cold, 2.048 MS/s
   * - settling (int1_step)
     - 150 ns
     - 68.27
     - 76.35
     - 80.37
     - slow_cold
   * - crossing_settling (int1_step)
     - 150 ns
     - 74.99
     - 88.52
     - 94.69
     - ss, 85 C, 1.08 V
   * - core_gain (core_ac)
     - 60 dB
     - 63.78
     - 63.78
     - 63.78
     - fast_hot, 256 kS/s
   * - opamp_gain (opamp_ac)
     - 60 dB
     - 63.68
     - 63.68
     - 63.68
     - fast_hot, 256 kS/s
   * - opamp_gain_swing (opamp_ac)
     - 60 dB
     - 63.04
     - 63.04
     - 63.04
     - fast_hot, 256 kS/s
   * - phase_margin_int2 (int2_loop)
     - 55 deg
     - 78.12
     - 80.23
     - 81.19
     - fast_hot, 2.048 MS/s
   * - cm_margin_int1 (int1_loop)
     - 45 deg
     - 130.2
     - 129.8
     - see below
     - fast_hot, 256 kS/s

With Cc 0.80 pF int1_loop gives 68.06 to 69.18 degrees at typical, 65.91
to 70.67 at slow_cold and 68.32 to 69.12 at fast_hot, and int1_step
settles in 65.14, 76.35 and 64.62 ns there. With Cc 0.83 pF int1_loop
gave 69.76 and 70.98 degrees at typical and 69.83 at fast_hot, 2.048
MS/s, but found no operating point at slow_cold, 256 kS/s, and the runs
at slow_cold, 2.048 MS/s and fast_hot, 256 kS/s were still in the
transient operating point after 4 and 7 minutes and were stopped. The
0.83 pF step was therefore not kept, although it holds every crossing
above the 60 degree aim, and it should be taken again once the deck's
operating point search is sound. The second integrator uses the same
op-amp schematic, so its margins moved as well. DRC, LVS and extraction
of int1.toml pass on both layouts, and the LVS fault of int1.toml still
fails LVS as it must (run on the 0.80 pF layout).

2.9 Offset with margin
----------------------

The offset row gave 4.77 mV at 2.048 MS/s (mean 0.23 mV, sigma 1.51 mV)
and 4.68 mV at 256 kS/s (mean 0.22 mV, sigma 1.48 mV) in CI on the
extracted core, against the 5 mV row and a 4.0 mV design aim at each
speed. The second-stage NMOS (M3) leads the per-group budget of section
2.1 at 0.83 mV, because the first stage gains only about 6 (gm1 times
RCM). Both ways of shrinking that share load X, which the wiring table
above names as the node that sets the phase margin. Each attempt was
judged first by int1_loop at typical and 2.048 MS/s on the extracted core,
where the present core gives 65.32 degrees (p1, 27.2 MHz). The offset
figures in the table are predictions from the CI sigma with the M3 share
scaled, not runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Attempt
     - Change
     - int1_loop, typical, 2.048 MS/s, extracted
     - Predicted offset
   * - 1
     - M3 as two stacked rows of 3.6u/1u (two fingers each), four times
       the area at the same W/L, placed in the load row beside the one
       device it replaces, drawn and extracted
     - 52.99 degrees, output common mode 5.8 mV below vcmo (1.9 mV above
       before). At ff, -40 C, 1.32 V the deck found no operating point by
       gmin or source stepping, and the transient operating point had not
       finished after 8 minutes.
     - M3 0.42 mV, 4.2 mV in all
   * - 2
     - M3 as one 2.4u/1.33u device, 1.8 times the area. The channel router
       found no level for xn, so the device was resized in the extracted
       netlist only.
     - 61.56 degrees, but the output common mode 23.5 mV from vcmo, past
       the bench's 20 mV check. The longer device sits lower in VGS, as
       section 2.1 reports for the loads.
     - M3 0.62 mV, 4.45 mV in all
   * - 3
     - RCM 1.2 times (84 kohm at 2.048 MS/s, upper segment shortened to
       keep 350 kohm at 256 kS/s), edited in the extracted netlist
     - 57.74 degrees
     - M3 0.69 mV, 4.5 mV in all
   * - 4
     - Attempt 1 with Cc 1.0 pF (25.8u side), both edited in the
       extracted netlist of attempt 1
     - 66.33 degrees (p1, 19.6 MHz). int1_step at ss, 85 C, 1.08 V settles
       in 101.5 ns (88.5 ns with the kept Cc 0.80 pF alone). ff, -40 C,
       1.32 V was not run, because the deck found no operating point
       there for attempt 1.
     - as attempt 1

No attempt was kept. Every degree lost at X must be bought back with Cc,
at about 3 ns of settling per degree at ss, 85 C, 1.08 V. Note that even
attempt 1 misses 4.0 mV on paper, because the groups of section 2.1 add
up to 1.14 mV in quadrature while the row's 40 samples give 1.51 mV. That
remainder, about 1 mV, has not been traced to a group. Part of it may be
M3 itself, which gave 1.10 mV when it was measured again (below), and
with that figure attempt 1 predicts 4.0 mV (M3 0.55 mV).

Attempt 4 is the one left open. It holds the margin at typical and
settles within the limit, but it must still be drawn, pass the crossings
once the deck converges there, and be measured with 40 samples at each
speed.

The offset row was run again on the extracted core with Cc 0.80 pF
(int1_offset, typical, 40 samples at each speed). The table gives the
result beside the last CI run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Speed
     - Cc 0.73 pF (CI)
     - Cc 0.80 pF
     - Cc 0.80 pF, mean and sigma
   * - 2.048 MS/s
     - 4.77 mV
     - 4.93 mV
     - 0.02 mV, 1.64 mV
   * - 256 kS/s
     - 4.68 mV
     - 4.61 mV
     - 0.01 mV, 1.53 mV

Both runs of each speed meet the 5 mV row and miss the 4.0 mV aim. The
first stage is unchanged, but Magic numbers the devices of the new layout
in another order, which with the same seeds is expected to give each
device another draw, so the two runs are taken as independent sets of 40
samples. This was not checked device by device. The differences lie
within the 11 % to which 40 samples know sigma, and they show that the
0.07 mV of margin at 2.048 MS/s is not dependable.

The shares of M3 and of the core's remaining devices were measured with
the method of section 2.1 (the kit's mm_ok switch set to 0 on every other
device of the deck, resistors included), at typical and 2.048 MS/s on
the same extracted core. The groups were classified from the extracted
netlist by their nets. The table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Group
     - Samples
     - Mean (mV)
     - Sigma (mV)
   * - Second-stage NMOS (M3)
     - 10
     - +0.02
     - 1.10
   * - Core devices in no group of section 2.1 (bias, RLarge and its
       gate, low-side restore, CBAT restore, speed switches) and the
       core's resistors
     - 5
     - +0.007
     - 0.002
   * - Everything (the offset row)
     - 40
     - +0.02
     - 1.64

With 10 samples the M3 figure is known to about 23 %, so it agrees with
the 0.83 mV of section 2.1 only at the edge. The devices that section 2.1
did not name add nothing, so the gap between the sum of the groups and
the row is not in them. The input pair, loads, common-mode devices and
M4 were not run again for lack of time.

   * - Output
     - Buffer in dsm
     - Use
   * - int_rst
     - rstb, rst
     - integrator reset: virtual grounds to vcmi, outputs shorted
   * - store_rst
     - store_rstb
     - restore of both op-amps' class-AB stores to the ibs diode
   * - speed_sync
     - speed_buffered
     - bias, RCM and Rc switches of both op-amps
   * - dout
     - DOUT
     - decision registered on the falling CLK edge

The logic testbench checks after every rising CLK edge that store_rst
equals int_rst of that edge or of the one before, that both are high right
after RST_N falls, that store_rst moves only on a rising edge while RST_N
is high, and that six integrator releases and six store releases are seen.
Mutants of dsm_ctrl in the testbench gave the failures below (Icarus, the
testbench's own sequence).

With the store released one cycle after the reset (section 1.5) and
Cc 0.80 pF, the offset row was run on the extracted core at typical with
40 samples at each speed (signoff sim of dsm.toml, int1_offset, merged
commit 0f1783c). It gave 5.09 mV at 2.048 MS/s (mean 0.02 mV, sigma
1.69 mV), which misses the 5 mV row, and 4.63 mV at 256 kS/s (mean
0.01 mV, sigma 1.54 mV). z_err_mv was at most 1.91 mV over the 80
samples.

Two more attempts were run on the extracted core after that, both on a
drawn core with the second stage widened. The table gives them, with the
16 offset samples of each compared sample by sample against the same
seeds on the kept core (5.53 mV, mean -0.57 mV, sigma 1.65 mV).

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Attempt
     - Change
     - Figure
   * - 5
     - M3 3.6u/1u in two fingers and every M4 device 6.4u/0.8u in two
       fingers, so the second stage runs 4 uA a side, drawn (DRC and LVS
       pass)
     - offset 4.56 mV over 16 samples (mean -0.52 mV, sigma 1.35 mV, 18 %
       less sigma on the same seeds). int1_loop: 27.71 degrees at ff,
       -40 C, 1.32 V, 46.51 at fast_hot and 50.78 at typical, 256 kS/s,
       and no operating point at typical and slow_cold, 2.048 MS/s
   * - 6
     - Attempt 5 with Cc 1.6 pF, edited in the extracted netlist
     - int1_loop 49.76 degrees at ff, -40 C, 1.32 V, 2.048 MS/s (p1 crossing
       67 MHz), 58.13 at slow_cold, 256 kS/s, no operating point at typical
       and slow_cold, 2.048 MS/s. int1_step 114.27 ns at ss, 85 C, 1.08 V
       and 104.7 ns at slow_cold

Cc spans the output stage only, so the loop crossing is A1 gm3 / Cc, and
every lever on M3's share raises the crossing or lowers the X pole: its
area loads X (attempt 1), the first stage's gain raises A1 (attempt 3),
and a second stage of twice the current cut the offset sigma by 18 % but
doubled gm3 and the crossing with it (attempt 5). Cc then has to grow in
proportion, and attempt 6 shows that it cannot buy the margin back within
the settling row. The 4.0 mV aim and, at 2.048 MS/s, the 5 mV row stay
open in the pending list. The lever not yet tried is the first stage's tail
current, which raises gm1 and divides the shares of M3 and M4 while those
of the pair, loads and common-mode devices stay, at the cost of wider
loads at X and a Cc raised in proportion.

2.10 Loop operating point at the cold crossings
-----------------------------------------------

int1_loop on the extracted core found no operating point at 256 kS/s at
ff, -40 C, 1.32 V, at ss, -40 C, 1.32 V and at ss with bcs passives,
-40 C, 1.08 V. The point exists at each of them, and only the search fails
to reach it. The kit's PSP103 and r3_cmc models have no Newton limiting
(neither Verilog-A source calls ``$limit``), and at -40 C and speed 0 the
iterates of gmin stepping diverge. The evaluations that fail first are
those with the smallest conductances: the induced-gate-noise node of
PSP103, whose DC self-conductance scales with the channel conductance of a
device that an iterate has turned hard off, and the internal nodes of the
rppd segments of the RCM chain, which the extracted core splits into 24
r3_cmc instances a side and which carries the current only at speed 0.
ngspice reports singular pivots at exactly those nodes
(``n.xd2.x87.nsg13_lv_nmos#NOI``, ``n.xd2.x163.nr1#i2``,
``xd1.net_227_27_39_36``), and the last node voltages of a failed search
are NaN on every node. Whether a search gets through depends on its Newton
path, which the solver's pivot order and the gmin schedule set, so small
edits move the failures from one crossing to another.

The Z ties were suspected first, because the deck names Z by the
schematic's hierarchy (``xc1.xota.zp``). signoff writes them as
``xc1.xota_zp`` in the deck that it runs on the extracted core, which is
the flat node inside int1_core, and each tie carries 60.1 pA at ff, -40 C,
1.32 V, 2.048 MS/s. The ties are connected, so they are not the cause.

The attempts below were made by hand on the deck that signoff wrote for
int1.toml at 256 kS/s, with the operating point search alone (one ``op``),
on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - ff, -40 C, 1.32 V
     - ss, -40 C, 1.32 V
   * - None (KLU, as in CI)
     - no point: dynamic gmin, true gmin, source stepping and the
       transient fallback fail (997 s of CPU for the whole bench)
     - no point (first search of the bench, about 6 minutes)
   * - Induced gate noise off (a copy of the kit's lv MOS parameters with
       swign = 0)
     - found by dynamic gmin in 17 s, 90.050 uA of supply
     - dynamic gmin fails (stopped)
   * - gmin 1e-15 S
     - dynamic gmin, true gmin and source stepping fail (stopped)
     - not run
   * - gmin 1e-15 S and 1e15 ohm on every node
     - dynamic and true gmin fail, source stepping finds the point in
       74 s, 90.050 uA
     - every search fails, and the transient fallback returns a point at
       158.7 uA that is not a DC solution
   * - Sparse solver in place of KLU
     - found only by source stepping, after about 22 minutes
     - found by dynamic gmin in 60 s, 85.67 uA
   * - Search at speed 1 first (SPEED source at VDD), then a sweep of it
       to 0
     - the first search already fails
     - not run

The induced-gate-noise switch only enters a noise analysis, and the two
ff points found with it off and with the shunt agree to 0.1 nA of supply
and to 0.1 uV on X and Z. The kit's models were not changed in any bench.

ngspice starts every analysis with a new search, from zero, so a point
found by ``op`` does not carry over to the AC analyses, and a bench that
searches once and measures twice pays for three searches. A continuation
(the SPEED sweep above, or a temperature sweep) cannot hand its end point
to an AC analysis for the same reason.

ngspice's transient fallback returns the last point of a short transient
as the operating point. The deck's 1e12 H ties are open in that transient,
so such a point holds its DC loops open and is not a solution. Before
this change only the output common-mode check of the loop script stood
against such a point. It caught the one that the deck before the check
reached on the schematic core at ff, -40 C, 1.32 V, 2.048 MS/s (-259.9 mV
from vcmo), but it tests only the output common mode.

int1_loop now checks its point. A point counts as found only when the sum
of the voltages across the 16 DC-loop ties is below 1 nV (5.6e-16 V and
3.9e-12 V at the points found below), which refuses the transient
fallback. When the search fails the bench stops before the AC analyses
instead of failing three times, which saves two thirds of the failing
time. The search itself is the one that CI ran before, so every point
that converged keeps its path and its figures.

A retry inside the deck was tried and dropped. The deck searched up to
four times (KLU, Sparse, then each with gmin stepping down to 1e-15 S and
1e15 ohm on every node) and stopped at the first DC solution. The 1e15 ohm
shunt moved the supply current at ff, -40 C, 1.32 V, 256 kS/s by 0.1 nA
in 90.05 uA (0.0001 %), and X and Z by less than 0.1 uV, against the same
point found without it. The results are given in the table below
(int1.toml, signoff sim, extracted core, 256 kS/s).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Crossing
     - Result of the four-search deck
   * - ff, -40 C, 1.32 V
     - KLU failed, Sparse found the point by source stepping after about
       22 minutes, and signoff stopped the run at its 30 minute limit in
       the first AC analysis, which repeats that search (1757 s of CPU)
   * - ss, -40 C, 1.32 V
     - KLU failed, Sparse found the point by dynamic gmin (3.9e-12 V
       across the ties) and the bench gave pm_deg 58.96 (p1 60.09, p2
       58.96, crossings 10.9 and 7.3 MHz, common-mode margin 134.8
       degrees), 636 s of CPU. signoff refused the run, because the log
       of the failed first search holds ngspice's "Error:" lines
   * - ss, bcs passives, -40 C, 1.08 V
     - not run

No single setting found the point at both ff and ss, -40 C, 1.32 V: KLU
with the shunt found ff by source stepping in 74 s and returned only the
refused transient point at ss, and Sparse with the shunt failed dynamic
gmin at ss. Because signoff fails a run whose log holds an ngspice error,
a retry in the deck helps only when the first search finds the point, so
the deck keeps one search. The operating point at 256 kS/s at the three
cold crossings is still open.

With the deck as kept, ss with bcs passives, -40 C, 1.08 V at 256 kS/s
fails its search, and ngspice's transient fallback reports that it
"finished successfully" with 4.45 V across the ties. The bench refused the
point and stopped after 251 s of CPU (int1.toml, signoff sim, extracted
core). Before the check, that point would have gone on to the AC
analyses. ff, -40 C, 1.32 V at 2.048 MS/s still gives 54.82 degrees with
1.6e-14 V across the ties. On the schematic core the deck gives 71.02
degrees at typical, 2.048 MS/s, and at ff, -40 C, 1.32 V, 2.048 MS/s it
refuses a transient fallback point with 5.64 V across the ties, where the
deck before the check ran all three analyses and the script then stopped
on the output common mode.

2.11 Small-step response at the cold crossings
----------------------------------------------

int1_ring checks the loop without an operating point. Two copies of the
first integrator start from 0 V on every node with the supply ramped in
1 us, run ten cycles of reset and four cycles after it, and then stop
their clocks, one in p1 and one in p2. Each holds its phase with its own
switches and the CMFB charge of its last cycle. Two cycles later a source
between each virtual ground and its op-amp gate steps the op-amp input by
3 mV differential. A step at the gate enters the loop only at the op-amp
input, so the output follows the closed-loop response of the loop gain
that int1_loop measures, scaled by 1/beta, with no path through Ci or Cs
around the op-amp. A static phase was chosen over a running clock because
only p2 sees a signal while the clock runs, and the lowest phase margin is
in p1.

The first version failed in two ways. With the references at
VDD/2 +- 0.25 V and the input at VDD/2, each p2 integrated the reference,
and the outputs stood at -1.0 and -1.25 V when the step came. The input
now equals the reference. A charge of 7.5 fC injected through 10 fF at
each virtual ground reached the output straight through Ci, which jumped
15 mV the wrong way before the loop pulled it back, and the script read
115 % overshoot. The step now enters at the gates.

ringing.py takes the start level from the last quarter cycle before the
step and the final level from the last fifth of the cycle after it. It
prints the overshoot beyond the final level, the number of lobes of the
error beyond 1 % of the step (``ring_peaks``), and the ratio of the second
lobe to the first. For a two-pole loop 55 degrees of phase margin gives
13 % overshoot and lobes of 13, 1.7 and 0.2 %, so the rows take at most
13 % and two lobes. The feedback factor of each phase only scales the
output step (1/beta of 1.0 in p1 and 1.55 in p2 at ff, -40 C, 1.32 V).

The time step sets the figure to about a point of percent. At ff, -40 C,
1.32 V, 2.048 MS/s the p1 overshoot read 16.09 % with a step limit of
tclk/1000, 17.86 % with tclk/500, and 15.05 % with tclk/120 and
breakpoints every tclk/1000 after the step, where ngspice drops to first
order after every breakpoint and damps the ring. The bench keeps
tclk/1000, which took 155 to 470 s of CPU a run on a shared machine, 36
core-minutes for the six rows. A run at tclk/2000 was not
made, so the figures below carry about a point of numerical doubt.

The figures below are from int1_ring on the extracted core (int1.toml,
signoff sim, one run each, step limit tclk/1000).

.. list-table::
   :header-rows: 1
   :widths: 28 10 20 16 14 12

   * - Crossing
     - Speed
     - Overshoot p1 / p2 (%)
     - Lobes p1 / p2
     - Decay p1 / p2
     - Result
   * - ff, -40 C, 1.32 V
     - 1
     - 16.09 / 6.83
     - 3 / 1
     - 0.25 / 0.09
     - missed
   * - ff, -40 C, 1.32 V
     - 0
     - 16.05 / 12.11
     - 3 / 1
     - 0.08 / 0.00
     - missed
   * - ss, -40 C, 1.32 V
     - 1
     - 12.00 / 3.92
     - 2 / 1
     - 0.26 / 0.07
     - met
   * - ss, -40 C, 1.32 V
     - 0
     - 12.14 / 9.56
     - 1 / 1
     - 0.00 / 0.01
     - met
   * - ss, bcs, -40 C, 1.08 V
     - 1
     - 12.85 / 0.00
     - 4 / 0
     - 0.70 / 0.00
     - ringing missed
   * - ss, bcs, -40 C, 1.08 V
     - 0
     - 8.77 / 9.35
     - 1 / 1
     - 0.02 / 0.05
     - met

The two ff points miss the overshoot row, as their phase margin of 54.82
degrees at 2.048 MS/s misses its row. At ss with bcs passives and
2.048 MS/s the p1 response holds a second ring at about 80 MHz, twice the
loop crossing of 41.9 MHz, whose lobes read 12.9, 9.0, 2.0 and 1.0 % of
the step. The phase margin there is 67.33 degrees, so the loop gain near
its crossing does not show that mode. Its source was not traced. At 256 kS/s the responses overshoot
once and then settle from one side, the shape of a slow pole-zero doublet
rather than of a ring.

The bench was run again with Cc 0.80 pF on the extracted core (signoff sim
of int1.toml, int1_ring, commit 0f1783c, one run each, step limit
tclk/1000). The table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 28 10 20 16 14 12

   * - Crossing
     - Speed
     - Overshoot p1 / p2 (%)
     - Lobes p1 / p2
     - Decay p2
     - Result
   * - ff, -40 C, 1.32 V
     - 1
     - 11.33 / 2.80
     - 2 / 1
     - 0.14
     - met
   * - ff, -40 C, 1.32 V
     - 0
     - 12.82 / 8.11
     - 3 / 1
     - 0.01
     - ringing missed
   * - ss, -40 C, 1.32 V
     - 1
     - 7.45 / 0.37
     - 2 / 0
     - 0.00
     - met
   * - ss, -40 C, 1.32 V
     - 0
     - 8.69 / 5.59
     - 2 / 1
     - 0.00
     - met
   * - ss, bcs, -40 C, 1.08 V
     - 1
     - 8.74 / 0.00
     - 4 / 0
     - 0.00
     - ringing missed
   * - ss, bcs, -40 C, 1.08 V
     - 0
     - 5.12 / 5.85
     - 1 / 1
     - 0.02
     - met

At ss with bcs passives and 2.048 MS/s the p1 response of the 2.78 mV
output step peaks 8 % beyond its final level at 9.7 ns, swings 10 % the
other way at 15.6 ns, then 1.3 % at 21 ns, and stays within 0.1 % after
30 ns. The second lobe is larger than the first, which no two-pole loop
gives, and the loop gain (67.33 degrees there with Cc 0.73 pF) shows no
second crossing. The output also moved by 0.24 mV, 9 % of the step, in the
120 ns before the step, so lobes near 1 % carry that much doubt.

3 Runs outside CI
=================

These runs were made by hand with the decks of the project and are not
part of CI.

3.1 Input common mode at VDD/2 - 0.05 V
---------------------------------------

The modulator deck was run at slow_cold, +0.25 full scale and 2.048 MS/s
with the input common mode moved to VDD/2 - 0.05 V (deck parameter
cm_shift = -0.05), on the cells of section 2.1 with reltol 1e-4 and
100 Gohm on every node. The ones-density was 0.620 (0.625 expected, so an
error of 0.005 against the 0.02 of the ones_density row) and the supply
current 128.7 uA. The virtual ground of int1 averaged 0.319 V, 0.05 V above
vcmi (0.27 V) as charge balance predicts, with edge spikes from 0.08 to
0.41 V at the switching instants. The run took 15.6 minutes.

3.2 Virtual grounds during reset
--------------------------------

The int1_step deck was run at slow_cold with V(vgp) and V(vgn) saved, on
the cells before the offset change of section 2.1. During reset both
virtual grounds stayed between 0.260 and 0.347 V while the bias settled and
ended at 0.273 V, equal to vcmi. The int1 outputs were 0.56 V at release.
At fast_hot the virtual grounds stayed between 0.314 and 0.367 V and ended
at vcmi (0.331 V). The PMOS input pair keeps its tail in both cases.

3.3 Bias cell at the crossings
------------------------------

The bias cell alone was checked with an operating-point deck at ss and
85 C, ff and -40 C, and ff and 85 C. Its four output currents stayed within
-1 % and +2.5 % of 2.0 uA and 0.333 uA. A power-up from 0 V at slow_cold
brings vcmo to 99 % by 10.5 us.

3.4 Short benches at the crossings
----------------------------------

opamp_ac, int1_loop, int2_loop and int1_step were run once with signoff
sim over every crossing of ss and ff with -40 and 85 C and 1.08 and 1.32 V,
and with the passives against the transistors (ss with bcs resistors and
capacitors at -40 C, 1.08 V and at 85 C, 1.08 V, and ff with wcs at 85 C,
1.32 V). All runs are on the schematic core with its estimated wire loads,
with seed 1. The table gives the lower
of the two speeds for each figure (phase margin as the lower of p1 and p2).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Crossing
     - gain_db
     - gain_swing_db
     - int1 pm_deg
     - int2 pm_deg
     - settle_ns
     - Result
   * - ss, -40 C, 1.08 V
     - 72.5
     - 70.8
     - 58.7
     - 75.2
     - 61.4
     - met
   * - ss, -40 C, 1.32 V
     - 73.8
     - 72.7
     - 60.7 (speed 1 only)
     - 73.2
     - 44.6
     - int1_loop at speed 0 finds no operating point
   * - ss, 85 C, 1.08 V
     - 65.7
     - 63.2
     - 68.9
     - 79.1
     - 71.9
     - met
   * - ss, 85 C, 1.32 V
     - 66.9
     - 65.8
     - 67.3
     - 76.3
     - 59.1
     - met
   * - ff, -40 C, 1.08 V
     - 70.8
     - 69.0
     - 55.1
     - 69.5
     - 43.4
     - met, below the 60 degree aim
   * - ff, -40 C, 1.32 V
     - 72.2
     - 71.2
     - 53.4
     - 67.3
     - 42.3
     - phase margin missed
   * - ff, 85 C, 1.08 V
     - 64.0
     - 61.5
     - 64.2
     - 73.8
     - 50.7
     - met
   * - ff, 85 C, 1.32 V
     - 65.0
     - 64.3
     - 62.9
     - 72.8
     - 60.7
     - met
   * - ss, bcs passives, -40 C, 1.08 V
     - 71.0
     - 69.2
     - 59.1 (speed 0 only)
     - 72.4 (speed 0 only)
     - 51.5
     - both loops find no operating point at speed 1
   * - ss, bcs passives, 85 C, 1.08 V
     - 64.1
     - 61.6
     - 66.1
     - 74.2
     - 63.9
     - met
   * - ff, wcs passives, 85 C, 1.32 V
     - 66.5
     - 65.8
     - 65.0
     - 74.8
     - 52.3
     - met

The common-mode margins stay at 116 degrees or more everywhere. The bias
cell's four currents stay within -1.1 % and +4.1 % of 2.0 and 0.333 uA,
and vcmi and vcmo sit at VDD/4 and VDD/2 at every crossing. The phase
margin of int1 at ff, -40 C, 1.32 V (53.4 degrees at 2.048 MS/s, 54.3 at
256 kS/s) is a miss that neither locked corner shows, and the three
operating points that were not found are listed in the pending list with
it. One swing point of opamp_ac at slow_cold found its operating point only
through ngspice's transient fallback.

The table above is on the schematic core with the compensation of the
previous sign-off run. The four crossings that came closest now stand in
int1.toml with own rows on the extracted core (section 2.5). In CI the
phase margin is 54.89 degrees at ff, -40 C, 1.32 V and 2.048 MS/s (missed
by 0.11 degrees), 59.23 to 67.43 degrees at the two ss crossings, and
int1_step settles in 74.99 ns at ss, 85 C, 1.08 V. int1_loop finds no
operating point at ff, -40 C, 1.32 V and 256 kS/s on the extracted core.
core_gain is 64.97 dB or more at the four crossings.

With the shunt-free loop deck of section 1.4, int1_loop on the extracted
core gives 54.82, 59.08 and 67.33 degrees at 2.048 MS/s at the three cold
crossings (ff and ss at -40 C, 1.32 V, and ss with bcs passives at -40 C,
1.08 V), and finds no operating point at any of them at 256 kS/s. There
the last step of gmin stepping meets singular pivots in the speed-0 RCM
network: the noise node of the off RCM switch and of the second-stage
NMOS, whose only DC path in PSP103 scales with the channel conductance,
and the internal nodes of the rppd segments. The point exists, because a
Newton solve started near it converges without a shunt (90.05 uA of
supply at ff, -40 C, 1.32 V). With 1e14 ohm on every node, ff, -40 C,
1.32 V is found (57.25 degrees at 256 kS/s), but both ss crossings are
then lost at both speeds, so that shunt was not kept (int1.toml's
int1_loop by hand, all four crossings and both speeds).

3.5 Start-up supply, slew and SPEED changes
-------------------------------------------

The start-up bench now prints the supply current of its last 8 cycles.
With the class-AB restore it gives the figures below at the locked
corners, on the schematic core, against 327.9 and 71.9 uA at typical
before the restore.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - idd_ua, 2.048 MS/s
     - idd_ua, 256 kS/s
     - cm_error_mv, worst speed
   * - typical
     - 144.0
     - 33.07
     - 17.33
   * - slow_cold
     - 137.1
     - 30.55
     - 29.83
   * - fast_hot
     - 151.6
     - 37.50
     - 12.94

The modulator bench was run by hand at several input levels on the
extracted core, before the low-side restore of section 1.5 (layout and
cells of the previous sign-off run) and after it (the same cells with the
restore NMOS added). The table gives the supply current averaged over the
counted 200 cycles. The 2.048 MS/s figures at 0 and +0.5 full scale come
from the earlier schematic runs and were not repeated.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner and input
     - 2.048 MS/s (uA)
     - 256 kS/s (uA)
     - Restore NMOS
   * - typical, 0
     - 154.1
     - 33.08
     - without
   * - typical, +0.5
     - 153.8
     - 33.00
     - without
   * - typical, +0.9
     - 287.7
     - 99.79 (missed)
     - without
   * - ss, 85 C, 1.08 V, +0.25
     - 137.9
     - 32.32
     - without
   * - typical, +0.25
     - not rerun
     - 32.98
     - with
   * - typical, +0.9
     - 152.3
     - 33.69
     - with

At +0.9 full scale the ones-density was 0.955 at both speeds (0.95
expected). The ss, 85 C, 1.08 V point and the 0 and +0.5 full-scale points
were not rerun with the restore NMOS, which is nearly off there.

An own deck timed the slew of both outputs of int1 in a full-scale
reference step, 20 to 80 % of each output's step. The falling output is
the one whose Y must rise on the 2 uA of M4 alone.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - 2.048 MS/s, falling / rising (V/us)
     - 256 kS/s, falling / rising (V/us)
   * - slow_cold
     - -1.01 / +7.18
     - -0.26 / +5.28
   * - ss, 85 C, 1.08 V
     - -0.83 / +4.27
     - -0.17 / +2.62

The differential output still settles in 61.4 and 71.9 ns at 2.048 MS/s,
because the loop overdrives the rising side, and the slow edge leaves a
common-mode excursion that the CMFB removes over the next cycles. Y's
class-A pull-up therefore stays. A class-AB pull-up mirrored from the
opposite X would cancel the cmc path into Y, and the common-mode loop would
need another entry point.

An own deck with int1, int2, the comparator, clkgen and bias toggles SPEED
with the reset held for a number of cycles. With a 2 us reset, Z ends
within 4 mV of its new target at typical and within 3 mV at slow_cold, so
the reset that follows a SPEED change must last at least 4 cycles at
2.048 MS/s or 1 cycle at 256 kS/s.

3.6 Hold count after a SPEED change
-----------------------------------

The start-up bench powers up at the other speed and changes SPEED and the
clock together 16 cycles after the ramp. The hold count was sized from the
second op-amp's Z nodes and ibs2 in that run (saved by hand, not by the
committed deck). At 2.048 MS/s the ibs diode moves by 92.3 mV at typical
and by 76.7 mV at slow_cold. The table gives Z - ibs in mV at the end of
each cycle of the hold.

.. list-table::
   :header-rows: 1

   * - Run
     - 1 cycle
     - 2 cycles
     - 3 cycles
     - 4 cycles
   * - typical, to 2.048 MS/s
     - 6.9
     - 0.8
     - 0.1
     - 0.1
   * - slow_cold, to 2.048 MS/s
     - 23.5
     - 8.0
     - 3.9
     - 1.7
   * - typical, to 256 kS/s
     - 0.04
     - 0.01
     - 0.00
     - 0.00
   * - slow_cold, to 256 kS/s
     - 0.12
     - 0.04
     - 0.00
     - 0.01

After 4 cycles Z is within 2 mV of its target at slow_cold, inside the
normal cycle-to-cycle movement of Z after the release. The hold is 5
cycles, one more for margin. The supply current over the first whole
cycle after the hold is 143.1 uA at typical and 135.4 uA at slow_cold,
against 144.0 and 136.6 uA over the last 8 cycles of the run, and 32.9
and 30.3 uA against 33.0 and 30.5 uA after the change to 256 kS/s.

4 Departures from the plan
==========================

- The reset does not preset cmc to vbc. With cmc forced, the output common
  mode of the op-amp is open loop, and its outputs push tens of uA into any
  level they are tied to (section 1.3). The reset holds the virtual grounds
  at vcmi, shorts the outputs together and leaves the CMFB running.
- cmc is held only by capacitors and starts discharged in every bench. The
  modulator deck holds RST_N low for 8 cycles, dsm_ctrl holds the
  integrators for 5 more, and 8 uncounted cycles follow. int1_step and
  int1_offset hold their reset for 10 cycles, which the CMFB needs to bring
  cmc up from 0 V.
- ota has one more port, rstb, for the class-AB restore, and int1_core has
  separate op-amp gate ports (gp, gn) beside its plate ports.
- int2 uses the same op-amp as int1 at the same bias, so its share of the
  supply is about 65 uA at 2.048 MS/s against the 50 uA of the budget.
- The second stage has no NMOS cascode (section 2.3), and Rc steps by 9 at
  256 kS/s, not by 6.
- int2_loop loads int2 with a copy of the comparator's input transistor on
  each output, because the operating point with the whole comparator did
  not converge.
- The whole-circuit benches simulate int1_core from Magic's extraction with
  its parallel fingers merged (section 2.2), not from Magic's netlist as it
  is.
- The start-up bench powers up at the other speed and changes SPEED and
  the clock once, 16 cycles after the ramp, so its rows are read after the
  hold that follows a SPEED change. The error is still read 64 cycles after
  the ramp.
- The modulator bench counts its window from 8 cycles after int_rst falls,
  and runs dsm_ctrl as its gate netlist in Icarus through d_cosim, not as
  the kit's transistors (section 1.7). The start-up bench runs the
  transistors at 2.048 MS/s and the gate netlist at 256 kS/s.
- DOUT changes after the falling edge of CLK, not after the rising edge.
- A whole-circuit run takes 28 to 33 minutes in CI, against the 6 minutes
  of the plan (sections 2.2 and 2.6), so the configuration doubles
  signoff's time-outs.
- Every clocked deck carries a clock guard, a pulse source on a node that
  no device sees, which only adds breakpoints after the clock edges
  (section 1.4).

5 Real-number model
===================

The model is the Boser-Wooley loop with real-valued integrator outputs.
Cs1 and Cs2 take their samples when p1 ends, both integrators move their
charge when p2 ends, and the comparator decides on the new int2 output as
CLK rises. Each update solves the charge balance at the virtual ground with
the op-amp gain at the output that the update reaches. The gain follows the
swing sweep as measured, linear in dB between its points and held at its
ends. The step then slews
at the edge's rate until the error is small enough for the linear loop, and
follows a two-pole loop with the p2 crossover and phase margin for the rest
of p2. Op-amp noise on the virtual ground at the end of p2 enters through
Ci, Cs and the parasitic capacitance, so offset and slow noise reach the
input with unit gain. The white part is drawn with the variance
Sv (pi/2) fc, and the flicker part by 14 one-pole sections, two per decade.
kT/C of Cs1 and Cs2 is drawn in both phases. Every noise-based figure is an
estimate from .noise, because ngspice has no periodic noise analysis.

5.1 Block figures
-----------------

The model bench simulates the blocks at the row's corner and speed with
int1_core extracted. The table lists the figure that each deck gives the
model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
   * - Gain at 17 points over +-0.8 V differential output, interpolated
       linearly in dB
     - model/decks/opamp1.sp (extracted core), opamp2.sp (ota with Ci2)
   * - Input capacitance at 1 MHz, plus the extracted plate wiring
     - opamp1.sp, opamp2.sp
   * - Input-referred white level and 1/f corner
     - .noise in opamp1.sp, opamp2.sp
   * - p2 crossover and phase margin
     - benches/int1_loop.sp, int2_loop.sp
   * - 20 to 80 % slope of a 0.6 V output step, each edge
     - slew1.sp, slew2.sp
   * - Offset and hysteresis from a coarse pair of +-60 mV ramps (40
       decisions each), then a fine pair of +-2 mV ramps (100 each) around
       the coarse threshold, 40 uV resolution
     - comparator.sp, run twice
   * - Wiring beside Cs1 and Ci1 (each side's own less the coupling
       across), 4.50 and 12.46 fF at typical
     - extracted int1_core netlist

The following parts are estimates or left ideal, and the model names each
one beside its parameter: the p2 non-overlap loss (4 ns), the output clip
(+-1.1 V differential), the gain beyond the sweep (held at its end value),
the reference switch resistance (400 ohm) and the bottom-plate wire load
(15 fF), int2's sampling of int1 (no Cs2 kick), the reference as seen by
int2, the op-amp offset (systematic part only, no mismatch), and the noise
of the reference, bias and switches beyond kT/C. The kit's rppd and rhigh
resistors were checked to make noise in .noise (24.6 nV/rtHz against
24 nV/rtHz expected).

5.2 What limits the SNDR
------------------------

The model was run by hand with single noise sources removed (model bench,
int1_core extracted, seed 1). The table gives SNDR at -6 dBFS in dB.

.. list-table::
   :header-rows: 1

   * - Case
     - typical, 2.048 MS/s
     - typical, 256 kS/s
     - slow_cold, 2.048 MS/s
     - fast_hot, 2.048 MS/s
   * - all noise
     - 75.45
     - 76.01
     - 76.48
     - 74.54
   * - no noise, every other non-ideality kept
     - 84.25
     - 84.75
     - 85.57
     - 85.61
   * - kT/C only
     - 82.43
     - 83.74
     - not run
     - 82.65
   * - kT/C and op-amp white noise
     - 78.68
     - 78.02
     - 78.42
     - 77.87
   * - int1 flicker noise removed
     - 78.47
     - 77.52
     - 78.67
     - 77.55

With noise removed the model gives the ideal loop's 84.2 dB or more, so
gain, settling and slew cost nothing. The first op-amp's white noise (27 to
84 nV/rtHz differential, sampled over the loop bandwidth) costs 4 to 6 dB
and its flicker noise (corner 16 to 84 kHz) 1.5 to 3 dB, so the 80 dB
stretch row is out of reach with the present op-amp. At fast_hot and
2.048 MS/s seeds 1 to 5 gave 74.54, 74.28, 74.46, 75.60 and 75.14 dB, so
the estimate moves by about 0.7 dB with the seed.

5.3 Model failures and fixes
----------------------------

- At slow_cold and 2.048 MS/s int2's margin came out at 94 degrees, the
  two-pole settling formula returned NaN, and the bitstream was all zeros.
  Margins of 89 degrees or more now settle as a one-pole loop.
- Ringing in int2's slew step fooled the first 20 to 80 % measurement
  (163.6 V/us). Each level is now counted from the last time the output
  was below it.
- At slow_cold and 256 kS/s one swing point found no operating point and
  another landed on a wrong solution (-0.83 V for a -0.6 V split). Such
  points are dropped and counted, up to 3 of 17.
- The comparator dithered near its threshold at fast_hot, and the
  threshold measurement now counts the dither with it. A 'timestep too
  small' in the comparator deck went away with 1 ns edges and 20 fF on the
  clock line.
- A first planted fault (the drain of a bias switch moved to the other
  op-amp's bias) left the loop deck without an operating point after 7.5
  minutes, so the row would have failed as not measured rather than by a
  moved figure. It was replaced by the CMFB sense-capacitor fault, which
  takes int1's crossover from 17.76 to 10.31 MHz, its margin to 31.0
  degrees and the SNDR to 55.72 dB at typical and 2.048 MS/s.
- At ss, 85 C, 1.08 V and 2.048 MS/s the quartic fitted to the swing sweep
  missed a point by 0.94 dB and the bench stopped. The model now
  interpolates the measured points, so no fit can fail. The sweep's lowest
  gain there is 56.6 dB at +-0.8 V, and the SNDR 74.53 dB.
- With mismatch the comparator's offset (up to 8.4 mV on four seeds) lay
  outside the +-1 mV ramps, and the bench stopped with "comparator
  decisions do not turn on a ramp". A coarse +-60 mV ramp pair now finds
  it first, at 1.4 times the deck's former cycles.
- At slow_cold the int2 start state was negative, and the command-line
  parser took -1.2e-01 for an option, which stopped the bench after its
  transistor run. Start states are passed in fixed point.
- A model run that stopped at time zero left an empty bits.txt in the
  project's root. vvp now runs in the model's own folder.

5.4 State agreement
-------------------

The modulator bench reads both integrators' differential outputs 1 ns
before every rising CLK edge, where p2 ends, with the bit of each cycle.
The model runs without noise from the transistors' states and decision at
the first p2 end after int_rst falls (cycle 0), at the same input, speed
and corner. state_cycles is the first later cycle whose bits differ, and
int1_state_rms and int2_state_rms are the rms state differences over the
cycles up to and including it (at most 32), as a fraction of the 0.5 V
reference. The cycle where the bits part is counted, because its states
still follow the same decisions, and a part at cycle 1 would otherwise
leave nothing to average. The bench also prints int1_cm_move_mv, how far
int1's output common mode moves from cycle 0 to cycle 32, because the
model has no common mode.

The attempts below ran at +0.25 full scale and 2.048 MS/s with int1_core
extracted and the inverter stand-in for dsm_ctrl, whose RST_N reset lasted
4 cycles.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Figure (state_cycles, int1, int2)
   * - 1
     - first cut, 60-cycle deck at typical
     - 31, 0.0012, 0.0118. Every int1 step of the model was 0.1 % longer
       than the transistors'.
   * - 2
     - the model's Cs1/Ci1 ratio takes the extracted wiring beside each
       capacitor (4.5 fF beside Cs1, 12.5 fF beside Ci1)
     - typical 47, 0.00078, 0.0081. fast_hot 15, 0.00046, 0.0032.
       slow_cold 44, 0.0033, 0.0265 (missed)
   * - 3
     - slow_cold only, the same deck with a 16-cycle reset (a study of
       the cause, not a change of the bench)
     - 59 (no differing bit in 58 cycles), 0.00032, 0.0020

At slow_cold int1 gathers 1.9 mV over its first 15 cycles, and int2
integrates it at 0.95 mV a cycle. Over those cycles int1's output common
mode fell from 784 to 548 mV, because the 4-cycle reset released the
integrators before the CMFB had settled, and the model has no common mode.
The modulator bench now holds RST_N low for 8 cycles and dsm_ctrl adds its
5-cycle hold, 13 cycles in all. The CI figures are in the design review
table.

With the planted CMFB fault's block figures against the transistors
without it (typical), state_cycles is 15, int1_state_rms 0.0173 and
int2_state_rms 0.0515, while ones_delta stays 0. The int2 row catches the
fault, and the int1 row alone would not. The fault's SNDR is 55.68 dB.

5.5 SNDR at the crossings and with mismatch
-------------------------------------------

The model bench was run once outside CI at the four crossings of the
int1_core configuration and on four mismatch seeds at typical, with
int1_core extracted. Every figure is an estimate from .noise. Where
int1_loop finds no operating point the model has no crossover and gives
no SNDR. The table gives SNDR in dB at -6 dBFS.

.. list-table::
   :header-rows: 1

   * - Point
     - 2.048 MS/s
     - 256 kS/s
   * - typical
     - 75.44
     - not run
   * - ff, -40 C, 1.32 V
     - 76.92
     - none, int1_loop has no operating point
   * - ss, -40 C, 1.32 V
     - none, int1_loop has no operating point
     - none, int1_loop has no operating point
   * - ss with bcs passives, -40 C, 1.08 V
     - none, int1_loop has no operating point
     - 76.62
   * - ss, 85 C, 1.08 V
     - 74.53
     - 74.66

Mismatch samples at typical, 2.048 MS/s, gave the comparator offsets and
SNDR below. The fourth sample's int1_loop found no operating point
(dynamic gmin stepping failed).

.. list-table::
   :header-rows: 1

   * - Sample
     - Comparator offset
     - Hysteresis
     - SNDR (dB)
   * - 1
     - -8.42 mV
     - 34.7 uV
     - 75.73
   * - 2
     - +7.46 mV
     - 30.3 uV
     - 75.70
   * - 3
     - -5.24 mV
     - 73.8 uV
     - 75.59
   * - 4
     - not found
     - not found
     - none
