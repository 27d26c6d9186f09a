===============================================================================
Design review table
===============================================================================

1 Findings
==========

The plan of the modulator was checked for normal operation, for limits and
mode changes, and for its budgets, and every finding changed the design.
Each finding below keeps the case that fails without its fix, the fix that
was built, and the test or run that shows it. Status is that of the last
sign-off run named in the README (typical corner unless stated).

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by, status
   * - R1
     - The bias current is fixed, so every weak-inversion gm falls as 1/T.
       An op-amp sized to 15 MHz at slow_cold keeps only 4.7 to 7 MHz at
       fast_hot and needs 217 to 404 ns to settle to 0.1 %, against 150 ns.
     - high
     - GBW and settling are sized at 85 C with wcs capacitors. Phase margin
       is sized at slow_cold. RCM is rppd (+-10 %).
     - settling row at every corner: met at every corner
   * - R2
     - A loop at the 55 degree limit rings and needs 11.7 time constants to
       reach 0.1 %, not 6.9, which is 229 ns at the budgeted GBW.
     - high
     - The op-amp is designed for 65 degrees at the settling corner, with a
       loop unity-gain frequency of at least 9.8 MHz at 85 C. The row limit
       stays 55 degrees.
     - settling and phase_margin rows: both met
   * - R3
     - With 2 uA in the first stage, gm1 is 25 uS at 85 C and the sampled
       op-amp noise is 15 to 18 uV, so the 80 dB stretch row fails.
     - medium
     - The first stage takes 6 uA at 2.048 MS/s (3 uA per input device).
     - sndr rows from the model (noise an estimate from .noise): sndr met
       at every corner and both speeds (worst 74.68 dB, fast_hot,
       2.048 MS/s). The 80 dB stretch row is missed (76.64 dB best), and
       the first op-amp's sampled white and flicker noise limit it
       (design notes, section 5.2)
   * - R4
     - Scaling only one bias with SPEED breaks the mirror ratio inside the
       op-amp, and a fixed Rc moves the Miller zero into the right half
       plane at 256 kS/s (phase margin 77 to 41 degrees).
     - high
     - Both bias inputs of the op-amp scale by 1/6 with SPEED, RCM is
       switched up by 6 and Rc is switched with SPEED.
     - opamp_gain and phase_margin rows at speed 0 and 1: met at both speeds
   * - R5
     - vcmi made from IBIAS and a resistor sits 0.33 to 0.375 V at wcs. An
       input common mode 0.1 V below the reference common mode then leaves
       the PMOS tail 0.155 V at slow_cold.
     - high
     - vcmi is VDD/4 from a kit-resistor divider (Thevenin at most 100 kohm,
       at least 2 pF). The input common mode is VDD/2 +- 0.05 V.
     - modulator at slow_cold with the input common mode at VDD/2 - 0.05 V,
       run by hand outside CI: met (design notes, section 3.1)
   * - R6
     - A reset that shorts Ci puts each op-amp input at vcmo, where the PMOS
       tail at slow_cold keeps 0.09 V, and the first p2 after release then
       times a starved stage.
     - high
     - The reset holds the virtual grounds at vcmi and shorts the outputs
       together while the CMFB runs, so the Ci plates sit at vcmi and at
       the output common mode. cmc is not preset to vbc, because that opens
       the common-mode loop in reset. int1_step runs 8 cycles with equal
       references before the timed step.
     - int1_step, startup row, V(vgp) during reset at slow_cold: met
   * - R7
     - Holding the op-amp inputs and cmc through 1 Tohm leaves the DC loops
       open, so microvolts of error put the outputs at a rail.
     - high
     - The AC benches close both DC loops through the bench and fail when
       the operating-point output common mode is more than 20 mV from vcmo.
     - opamp_ac, int1_loop, int2_loop: met
   * - R8
     - Y sits at the VGS of the NMOS output device, 0.12 to 0.21 V at
       fast_hot and lower at speed 0, so a cascoded stage under it leaves
       saturation.
     - medium
     - Y must exceed the two saturation voltages under it by 50 mV at
       fast_hot in both modes, or the cascode is dropped.
     - opamp_gain at fast_hot, speed 0: met without the cascode
   * - R9
     - The switched-capacitor CMFB leaves Vocm - vcmo = cmc_needed - vbc
       with no loop gain on it, so a resistor-made vbc is 0.11 V off.
     - medium
     - vbc is a replica of the common-mode devices at their designed
       current, switched with SPEED.
     - startup row at both speeds: met
   * - R10
     - The rows needed 8 modulator runs and 6 start-up runs, 232 of the
       240 core-minutes of a 30-minute CI.
     - medium
     - transfer_typical shares its +0.25 points with ones_density and
       supply_slow, whole-circuit runs have their step tied to the clock.
     - run times and CI wall time in the README: the 30-minute CI and the
       6-minute budget of one whole-circuit run both missed (a run takes 28
       to 33 minutes in CI, design notes, sections 2.2 and 2.6), listed
   * - R11
     - The model takes one op-amp gain, and opamp_ac measured the gain only
       at vcmo. An output stage whose gain collapses at the swing ends
       (int1 reaches 0.2 and 0.88 V at slow_cold, -6 dBFS) distorts, yet
       every row passes.
     - high
     - opamp_ac also prints the lowest gain over the whole output swing,
       judged by the project's own opamp_gain_swing row. The model must
       take the gain as a function of output voltage.
     - opamp_gain_swing row: met at every corner. The model takes the
       gain over +-0.8 V differential from its own sweep at each corner
       (design notes, section 5.1)
   * - R12
     - Phase margin was checked in p2 only. In p1 Cs1 leaves the virtual
       ground, the feedback factor rises from 0.63 to 0.91 and the loop
       can lose about 6 degrees against its p2 figure.
     - medium
     - int1_loop and int2_loop run both phases with their own capacitors,
       load and CMFB connection and print the lower margin.
     - phase_margin, phase_margin_int2 and cm_margin rows: met at every
       corner

2 Findings on the first landed circuit
======================================

The landed schematic was run again from a real power-up, over the
crossings of the specification's ranges and in CI, and the next steps
were worked through by arithmetic. The table keeps each finding with its
failing case, the fix and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by, status
   * - R13
     - After a real power-up the supply averaged 580 uA at 2.048 MS/s and
       469 uA at 256 kS/s over the first cycles, because Z returned only
       through a few nA of RLarge. The supply rows passed only from a cmc
       start fitted per corner, which missed at ss, 85 C, 1.08 V (849 uA).
     - high
     - Each Z is tied to the ibs diode in every integrator reset. Every
       deck starts cmc discharged and reaches the counted window through
       the reset.
     - own rows startup_supply_fast and startup_supply_slow at every
       corner: met. Supply against input level by hand (design notes,
       section 3.5): at +0.9 full scale 287.7 and 99.8 uA before the
       low-side restore of Z (missed at 256 kS/s), 152.3 and 33.7 uA with
       it (met). ss, 85 C, 1.08 V: 137.9 and 32.3 uA before the low-side
       restore (met), not rerun with it
   * - R14
     - int1 settled in 175 ns at ss, 85 C, 1.08 V.
     - high
     - The 175 ns came with the fitted cmc start. From a discharged start
       with the restore, the same crossing settles in 72 ns (own deck,
       schematic).
     - own row crossing_settling in int1.toml on the extracted core:
       74.99 ns at ss, 85 C, 1.08 V (met)
   * - R15
     - The whole-circuit deck kept 1 Gohm on every node, which moved the
       256 kS/s supply from 33.1 to 52.9 uA, and the time step collapsed
       at a node named inp.
     - high
     - The shunt and the raised gmin are gone from the whole-circuit deck.
       inp is only the first node in ngspice's order. The collapse is a
       Newton iterate that diverges at a clock edge, after which PSP103
       returns NaN. Its first cause is not isolated. The decks keep
       reltol 1e-4, where it was seen once in the start-up bench.
     - modulator and startup rows in CI: converged without a shunt. The
       step and offset decks' shunts move the bias by under 0.01 % (met).
       The loop decks now find their operating point without a shunt,
       and their Z ties move Z, Y and the supply by at most 0.124 % (met).
       The modulator bench reruns a deck once with a 20 % shorter step
       limit when ngspice stops with 'timestep too small' (design notes,
       section 1.4)
   * - R16
     - int1_loop took the differential margin from a copy of the op-amp
       with loose capacitors, which the layout would never reach.
     - high
     - int1_core has separate op-amp gate ports, joined in int1. The loop
       is cut between the gate and plate ports of int1_core itself.
     - int1_loop on the extracted core in CI: 62.32 to 65.85 degrees at
       the three corners and both speeds, met
   * - R17
     - Z's target moves with SPEED, and without a restore the output stage
       stays off its bias for about 250 cycles after a SPEED change.
     - high
     - The restore acts in every integrator reset. An own deck that
       toggles SPEED shows that a reset of 2 us leaves Z within 4 mV.
     - startup rows, whose bench changes SPEED once after power-up and
       runs dsm_ctrl as transistors: met at every corner and both speeds
       (6.12 to 20.72 mV, 136.6 to 152.3 uA and 30.45 to 37.76 uA). Z is
       within 2 mV after 4 cycles of the 5-cycle hold at slow_cold
       (design notes, section 3.6)
   * - R18
     - Standard-cell flip-flops are some 30 transistors each, clocked every
       cycle, and about 11 of them would double the devices of a
       whole-circuit run, past the 30-minute bench limit.
     - high
     - dsm_ctrl keeps 8 flip-flops (294 transistors beside 312 MOS devices
       of the analog part). One whole-circuit run was timed with the
       synthesised netlist before it entered every deck.
     - the timing runs of design notes, section 2.2: 2561 to 2802 s with
       the logic as transistors against 1195 s without it, and the
       slow_cold run stopped by its 60-minute time-out. The modulator bench
       now runs dsm_ctrl's gate netlist in Icarus through d_cosim (R25),
       and the start-up bench runs the transistors at 2.048 MS/s. The
       30-minute CI is missed (listed)
   * - R19
     - Once the sequencer holds the integrators after RST_N, a window
       counted from RST_N includes reset cycles, and at +0.25 full scale
       ten stuck bits give 0.594 against the 0.605 minimum.
     - medium
     - The modulator bench and the model count from 8 cycles after the
       internal reset falls.
     - tests of benches/bitstream.py, with a case in which RST_N and
       int_rst differ, and model_agreement: met (ones_delta 0 to 0.005)
   * - R20
     - The worst phase margin was 58.7 degrees before layout, and Y slews
       on a fixed 2 uA pull-up.
     - medium
     - The slew of both edges is printed by an own deck. The class-A
       pull-up stays, because the slow edge costs only a common-mode
       excursion that the CMFB removes, and the differential output still
       settles in 61 to 72 ns.
     - int1_loop on the extracted core in CI: 62.32 degrees or more at the
       locked corners (60 degree aim met). At the crossings in int1.toml
       54.82 degrees at ff, -40 C, 1.32 V, 2.048 MS/s (row missed, listed)
       and no operating point at the three cold crossings at 256 kS/s. Slew at slow_cold and at
       ss, 85 C, 1.08 V: printed in the design notes

3 Findings on the second landing
================================

The drawn core, the model, the logic and the datasheet were read as
netlists and scripts, CI was run on a clean clone, and runs outside CI
checked what the rows do not. The table keeps each finding with its
failing case, the fix and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by, status
   * - R21
     - In reset nothing holds Y, so CBAT is charged at a Y that is not the
       operating one. With mismatch Z was up to 18.5 mV off the ibs diode
       8 cycles after the release.
     - medium
     - dsm_ctrl ends the restore of both class-AB stores (store_rst) one
       rising CLK edge after int_rst, so the first integration closes the
       loop with Z still held and the store is released with Y at its
       operating level. The offset deck prints Z's larger error against
       the ibs diode 8 cycles after the release.
     - own row reset_store, 40 samples at each speed: at most 1.91 mV
       (typical, 2.048 MS/s), against 9.87 mV on four of the same samples
       before the change
   * - R22
     - The offset row ran at 2.048 MS/s only, with 4.77 mV against 5 mV.
     - medium
     - The row runs at both speeds, and the offset deck's step limit
       follows the clock (tclk/120). Six attempts on the second-stage
       NMOS share (area, first-stage gain, second-stage current, each with
       Cc) cost more phase margin or settling than they gained, and none
       was kept (design notes, section 2.9).
     - offset row at both speeds on the extracted core: 5.09 mV at
       2.048 MS/s (unmet, listed) and 4.63 mV at 256 kS/s, after the store
       release of R21 removed an error that hid about 4 % of the offset.
       The 4.0 mV aim is open
   * - R23
     - A step into the swing end was expected to slew on Y's 2 uA pull-up
       for 165 ns or more at ss, 85 C, 1.08 V.
     - none
     - none: refuted by the runs of the review (73.8 and 82.8 ns)
     - refuted
   * - R24
     - The model met the transistors only on the DC ones-density, which any
       stable loop meets. The planted CMFB fault takes the model's int1
       crossover from 17.8 to 10.3 MHz and its SNDR to 55.7 dB, while the
       ones-density cannot tell.
     - high
     - The modulator bench reads both integrators' states at the end of
       every p2 and runs the model without noise from the transistors'
       states at the first p2 end after the release. The model's Cs1/Ci1
       ratio now takes the extracted wiring beside both capacitors.
     - own rows int1_state_agreement and int2_state_agreement in CI: met at every corner, at most 0.00028 and 0.00182 (fast_hot).
       The model with the fault's block figures against the transistors
       without it gives 0.0173 and 0.0515 at typical (design notes,
       section 5.4)
   * - R25
     - The modulator bench ran a stand-in of inverters for dsm_ctrl, so no
       run that counts the bitstream had the logic in it.
     - high
     - dsm_ctrl runs as its gate netlist in Icarus through d_cosim in the
       modulator bench, behind dsm's own buffers, with xtrtol=7. The
       start-up bench keeps the kit's transistors at 2.048 MS/s.
     - own rows reset_release (5 rising CLK edges from RST_N to the
       release) and startup_dout in CI: met, 5 edges at every corner and no DOUT error at any corner or speed
   * - R26
     - The extracted core gives 54.82 degrees at ff, -40 C, 1.32 V and no
       operating point at three cold crossings at 256 kS/s.
     - medium
     - Removing each net group's wiring in turn named X: its 21 fF cost
       4.4 of the 9.9 degrees that all wiring costs (design notes, section
       2.7). X carries only local wiring already, so the compensation was
       changed (Cc 0.73 to 0.80 pF). int1_loop refuses ngspice's transient
       fallback point. A small-step bench holds each phase after a real
       power-up and needs no operating point.
     - crossing_phase_margin: 59.16 degrees worst where a point is found,
       none at ff, -40 C, 1.32 V, 256 kS/s and ss, bcs, -40 C, 1.08 V,
       2.048 MS/s (listed). Small-step overshoot at most 12.82 %, ringing
       3 and 4 lobes at two points (listed)
   * - R27
     - A Newton iterate diverges at CLK edges, which keeps every deck at
       reltol 1e-4 and CI at about an hour.
     - high
     - The stop was traced to a breakpoint that ngspice's pulse source
       loses when a time point lands a few ULPs before a clock edge, after
       which one step spans the clkgen cascade and Newton diverges in
       PSP103. No linear-solve pivot goes non-finite from finite entries.
       Every clocked deck carries a clock guard of breakpoints 0.5 ns after
       each edge (a tool row in the pending list). A second divergence at
       the comparator decision remains at reltol 1e-3.
     - the run-time table of the design notes (section 2.2): at reltol 1e-3
       with the guard 7 of 9 whole-circuit runs still stopped, so the
       configuration stays at 1e-4 (listed). The overload deck passes at
       1e-4 with the guard
   * - R28
     - The plan named chopping as the way to the 80 dB stretch row, but
       kT/C and the first op-amp's white noise alone give 78 dB at
       256 kS/s.
     - plan
     - The levers are the capacitance and the op-amp's noise excess.
       Chopping serves offset and flicker noise.
     - plan correction, no run
   * - R29
     - At ss, 85 C, 1.08 V the model's quartic gain fit missed a swing
       point by 0.94 dB and the bench stopped, and with mismatch the
       comparator deck's +-1 mV ramps did not reach the offset.
     - medium
     - The model interpolates the measured swing sweep, linear in dB and
       held at its ends. The comparator deck finds the threshold with a
       +-60 mV ramp pair first, then a +-2 mV pair around it.
     - the model bench at the crossings and on four mismatch seeds,
       outside CI (design notes, section 5.5): 74.53 to 76.92 dB where
       int1_loop finds an operating point
   * - R30
     - The plot scripts import matplotlib, which nothing installed.
     - medium
     - CI and the plot targets install it, and CI draws every datasheet
       plot from its own sign-off run into build/plots.
     - CI log: make plots draws all five plots from the CI run into
       build/plots
