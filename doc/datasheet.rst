===============================================================================
dsm: second-order delta-sigma modulator, IHP SG13G2
===============================================================================

1 Description
=============

dsm is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the readout of resistive bridge sensors. It is a
hard IP block built from the kit's sg13_lv devices, MIM capacitors and poly
resistors, and runs from one 1.08 to 1.32 V supply at -40 to 85 C. The SPEED
pin selects 2.048 MS/s or 256 kS/s, both at an oversampling ratio of 128, so
the signal band is 8 kHz or 1 kHz. Full scale is the 0.5 V differential
reference, and a DC input x (in full-scale units) gives a ones-density of
(1 + x)/2.

The loop is the Boser-Wooley form: two delaying integrators of gain 1/2,
each fed back from the 1-bit DAC with gain 1/2, and a noise transfer
function of (1 - 1/z)^2. Each integrator uses a class AB-AB Miller op-amp
with a PMOS-input composite stage and resistive local common-mode feedback,
a free class-AB output stage and a switched-capacitor CMFB. The integrators
sample on the bottom plates through CMOS transmission gates, with NMOS
switches at the virtual grounds. The quantizer is a StrongARM latch with an
SR latch, and a cross-coupled NAND generator with a delay chain makes the
two non-overlapping phases. The control logic (dsm_ctrl) synchronises SPEED
and RST_N, holds the integrators in reset while the bias settles,
releases the op-amps' class-AB stores one cycle after the integrators, and
registers DOUT. It is synthesised to the kit's standard cells.

The block diagram shows the signal path and the cells.

::

               VREFP VREFN                       VREFP VREFN
                   |                                 |
  INP ---+-->  [ int1 ]  ---------------------->  [ int2 ]  ---->  [ comparator ] ---+
  INN ---+     ota, Cs1/Ci1, cmfb                 ota, Cs2/Ci2, cmfb  StrongARM + SR  |
                  ^ DAC                              ^ DAC                          | d
                  +------------ [ dacgate ] <--------+--------------------------------+
  CLK ---------> [ clkgen ]  p1 p1d p2 p2d and complements to every switch           |
  IBIAS -------> [ bias ]    op-amp bias currents, vcmi, vcmo, vbc                   |
  SPEED, RST_N -> [ dsm_ctrl ] speed_sync, int_rst, store_rst, DOUT <----------------+--> DOUT

2 Pins
======

The top cell ``dsm`` (cells/dsm.spice) has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one domain
   * - CLK
     - input
     - sampling clock at fs, 50 % duty; p1 while high, p2 while low
   * - SPEED
     - input
     - 1 = 2.048 MS/s, 0 = 256 kS/s with the op-amp bias divided by 6;
       asynchronous
   * - RST_N
     - input
     - low holds both integrators in reset; asynchronous assertion
   * - INP, INN
     - input
     - differential input, common mode VDD/2 +- 0.05 V
   * - VREFP, VREFN
     - input
     - VREFP - VREFN = 0.5 V, common mode VDD/2
   * - IBIAS
     - input
     - 5 uA drawn out of the pin through the block's PMOS diode
   * - DOUT
     - output
     - bitstream, registered on the falling edge of CLK; a DC input x gives
       a ones-density of (1 + x)/2

3 Operating conditions
======================

The block is specified over the conditions below. Every figure of
section 4 holds over them unless its row names fewer corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - Clock, SPEED = 1
     -
     - 2.048
     -
     - MHz
   * - Clock, SPEED = 0
     -
     - 0.256
     -
     - MHz
   * - Bias current out of IBIAS
     -
     - 5
     -
     - uA
   * - Reference VREFP - VREFN
     -
     - 0.5
     -
     - V
   * - Input common mode
     - VDD/2 - 0.05
     - VDD/2
     - VDD/2 + 0.05
     - V
   * - Load on DOUT
     -
     -
     - 50
     - fF

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, wcs
passives, 1.08 V, -40 C) and fast_hot (ff, bcs passives, 1.32 V, 85 C).
The crossings of these ranges were run on the short benches (design notes,
section 3.4), and four of them stand in int1.toml.

4 Results
=========

Every figure below comes from the sign-off run of CI on commit 0d41f7b
(``.ci/run`` on a clean clone, fixed seeds), unless the row says otherwise.
The view says what was simulated: the extracted layout of int1_core (with
every other cell on the schematic), the schematic, the real-number model,
or the logic's RTL and routed layout. Each value is the worst over the
corners and speeds that its row names, and the margin is its distance to
the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Margin
     - Corner and speed
     - View
   * - op-amp open-loop gain (opamp_gain)
     - >= 60 dB
     - 63.68 dB
     - 3.68 dB
     - fast_hot, 256 kS/s
     - schematic
   * - gain over the 0.2 to 0.88 V swing (own row)
     - >= 60 dB
     - 63.04 dB
     - 3.04 dB
     - fast_hot, 256 kS/s
     - schematic
   * - gain of the drawn core (core_gain)
     - >= 60 dB
     - 63.78 dB
     - 3.78 dB
     - fast_hot, 256 kS/s
     - extracted
   * - int1 phase margin, p1 and p2
     - >= 55 deg
     - 65.91 deg
     - 10.91 deg
     - slow_cold, 2.048 MS/s
     - extracted
   * - int1 phase margin at the cold crossings (own row)
     - >= 55 deg
     - 59.16 deg where found, no operating point at two points
     - 4.16 deg
     - ff, -40 C, 1.32 V, 2.048 MS/s; no point at ff, -40 C, 1.32 V, 256 kS/s and ss, bcs, -40 C, 1.08 V, 2.048 MS/s
     - extracted, unmet
   * - int1 small-step overshoot at the cold crossings (own row)
     - <= 13 %
     - 12.82 %
     - 0.18 %
     - ff, -40 C, 1.32 V, 256 kS/s
     - extracted
   * - int1 small-step lobes beyond 1 % at the cold crossings (own row)
     - <= 2
     - 4
     - -2
     - ss, bcs, -40 C, 1.08 V, 2.048 MS/s
     - extracted, unmet
   * - int1 common-mode loop margin
     - >= 45 deg
     - 129.8 deg
     - 84.8 deg
     - fast_hot, 256 kS/s
     - extracted
   * - int2 phase margin
     - >= 55 deg
     - 80.23 deg
     - 25.23 deg
     - fast_hot, 2.048 MS/s
     - schematic
   * - int2 common-mode loop margin
     - >= 45 deg
     - 122.4 deg
     - 77.4 deg
     - fast_hot, 256 kS/s
     - schematic
   * - int1 settling to 0.1 %
     - <= 150 ns
     - 76.34 ns
     - 73.7 ns
     - slow_cold, 2.048 MS/s
     - extracted
   * - int1 settling at ss, 85 C, 1.08 V (own row)
     - <= 150 ns
     - 88.44 ns
     - 61.6 ns
     - ss, 85 C, 1.08 V, 2.048 MS/s
     - extracted
   * - int1 offset, abs(mean) + 3 sigma, 40 samples at each speed
     - <= 5 mV
     - 5.09 mV, 4.63 mV
     - -0.09 mV
     - typical, 2.048 MS/s and 256 kS/s
     - extracted, unmet at 2.048 MS/s
   * - Z error against the ibs diode 8 cycles after the release, 40 samples at each speed (own row)
     - <= 5 mV
     - 1.91 mV
     - 3.09 mV
     - typical, 2.048 MS/s
     - extracted
   * - ones-density at +0.25 full scale
     - 0.605 to 0.645
     - 0.625 to 0.630
     - 0.015
     - every corner, 2.048 MS/s
     - extracted core, dsm_ctrl in Icarus
   * - ones-density error at -0.5 and +0.25 full scale
     - <= 0.02
     - 0.005
     - 0.015
     - typical, -0.5 full scale, 2.048 MS/s
     - extracted core, dsm_ctrl in Icarus
   * - supply current, 2.048 MS/s
     - <= 300 uA
     - 143.57 uA
     - 156.4 uA
     - typical
     - extracted core, dsm_ctrl in Icarus
   * - supply current, 256 kS/s
     - <= 60 uA
     - 32.97 uA
     - 27.0 uA
     - typical
     - extracted core, dsm_ctrl in Icarus
   * - rising CLK edges from RST_N to the integrators' release (own row)
     - 5
     - 5
     - 0
     - every corner, 2.048 MS/s
     - extracted core, dsm_ctrl in Icarus
   * - output common-mode error after power-up
     - <= 50 mV
     - 36.78 mV
     - 13.2 mV
     - slow_cold, 2.048 MS/s
     - extracted core, dsm_ctrl as transistors
   * - supply after power-up and a SPEED change (own rows)
     - <= 300 uA, <= 60 uA
     - 152.4 uA, 37.43 uA
     - 147.6 uA, 22.6 uA
     - fast_hot
     - extracted core, dsm_ctrl as transistors (in Icarus at 256 kS/s)
   * - DOUT against the registered decision, last 32 cycles (own row)
     - 0
     - 0
     - 0
     - every corner and speed
     - extracted core, dsm_ctrl as transistors (in Icarus at 256 kS/s)
   * - SNDR at -6 dBFS
     - >= 72 dB
     - 74.87 dB (estimate)
     - 2.87 dB
     - fast_hot, 256 kS/s
     - model
   * - SNDR at -6 dBFS, 256 kS/s (stretch)
     - >= 80 dB
     - 74.87 dB (estimate)
     - -5.13 dB
     - fast_hot, 256 kS/s
     - model, unmet, gates nothing
   * - model against transistors, ones-density at +0.25 full scale
     - <= 0.015
     - 0.005
     - 0.010
     - typical, 2.048 MS/s
     - model and extracted core
   * - model against transistors, rms state difference of int1 and int2
       before the bitstreams part (own rows)
     - <= 0.02
     - 0.00078, 0.0078
     - 0.012
     - fast_hot, 2.048 MS/s
     - model and extracted core
   * - logic testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - 0
     - RTL
     - Icarus
   * - routing and DRC violations of dsm_ctrl
     - 0
     - 0
     - 0
     - routed layout
     - OpenROAD flow
   * - worst slack, slow and fast libraries, 5 % derate
     - >= 0 ns
     - 2.105 ns, 0.334 ns
     - 2.105 ns, 0.334 ns
     - 1.08 V 125 C, 1.32 V -40 C
     - OpenROAD flow
   * - DRC, LVS and the own rule check of int1_core
     - 0, match, 0
     - 0, match, 0
     -
     - layout
     - extracted

The model's SNDR over the input level was run by hand with
``model/sndr_levels.py --from-run``, on the block figures that the model
bench of the CI run of commit 3a87ef6 simulated (model, int1_core
extracted, 66 points, none failed), before Cc was raised from 0.73 to
0.80 pF. The sweep was not run again on the present design. The table is kept in
``doc/sndr_levels.csv``. SNDR peaks at -3 dBFS (76.77 to 78.78 dB) and
falls to 49 dB at 0 dBFS, where the loop overloads. The figures at -6 dBFS
in that sweep (74.96 to 77.08 dB) use a slightly different amplitude and
noise draw from the sign-off run. The spectra are the sign-off run's own
-6 dBFS bitstreams at typical.

The model bench was also run once outside CI at the four crossings of the
int1_core configuration and on four mismatch samples at typical (design
notes, section 5.5). Where int1_loop finds an operating point the SNDR is
74.53 to 76.92 dB at the crossings and 75.59 to 75.73 dB on the samples.
At ss, -40 C, 1.32 V (both speeds), ff, -40 C, 1.32 V (256 kS/s), ss with
bcs passives, -40 C, 1.08 V (2.048 MS/s) and on one sample it finds none,
so the model gives no figure there.

.. image:: model_sndr_levels.png

.. image:: model_spectrum.png

The op-amp's open-loop gain and phase are those of the drawn core with its
capacitor array (core_ac of int1.toml), and the step response is int1's
output in the settling bench (int1_step), both from the same CI run and
drawn by ``doc/plots.py``. CI draws every plot of this section again from
its own run with ``make plots``.

.. image:: opamp_bode.png

.. image:: int1_step.png

The layout of int1_core is drawn by ``layout/int1_core.py`` from the kit's
PCells and pictured by ``layout/view.py``.

.. image:: int1_core_layout.png

Supply current against the input level was run by hand at typical on the
transistors (design notes, section 3.5): at 0.9 full scale it is 152.3 uA
at 2.048 MS/s and 33.7 uA at 256 kS/s.

The model takes the gain over the output swing, the input and parasitic
capacitance, the loop crossover and phase margin, the slew rate of both
edges, the offset, the white and flicker noise of both op-amps, and the
comparator's offset and hysteresis from block simulations at the row's
corner (design notes, section 5.1). The following parts are estimates or
left ideal, and are named so in the model: the p2 non-overlap loss (4 ns),
the output clip (+-1.1 V differential), the gain beyond its sweep, the
reference switch resistance (400 ohm) and the bottom-plate wire load
(15 fF), int2's sampling of int1 (no Cs2 kick), the reference as seen by
int2, the op-amp offset (systematic part only), and the noise of the
reference, bias and switches beyond kT/C.

5 Timing
========

CLK sets every phase. p1 is high while CLK is high: int1 samples the
input, int2 samples int1's output, and the comparator decides on the
rising edge of CLK. p2 is high while CLK is low, and both integrators
integrate. The non-overlap generator keeps at least 3 ns between the
phases, and the bottom-plate phases p1d and p2d fall at least 2 ns after
p1 and p2.

dsm_ctrl runs on CLK. The table gives the timing of its pins, counted in
rising edges of CLK.

.. list-table::
   :header-rows: 1

   * - Event
     - Response
   * - RST_N falls
     - int_rst rises at once, without a clock, and DOUT is cleared
   * - RST_N rises
     - the integrators are released on the 5th rising edge of CLK after it,
       and the class-AB stores of both op-amps on the 6th
   * - SPEED changes
     - the bias, RCM and Rc switch on the 2nd rising edge of CLK after it,
       and the integrators and stores are held in reset on that edge, the
       integrators released 5 edges later and the stores 6
   * - comparator decision, rising edge of CLK
     - DOUT takes it on the next falling edge of CLK

The synchroniser of SPEED has no reset, so the clock must run for at
least two cycles while RST_N is low for speed_sync to be defined. The
block expects the clock to follow SPEED (2.048 MHz with SPEED high, 256 kHz
with it low). The bits of the first 8 cycles after the release still carry
the integrators' start and are not counted in any figure of section 4.

6 Application notes
===================

6.1 Input
---------

INP and INN see Cs1 (1.5 pF per side) switched at fs. The figures of
section 4 were taken with each input driven through 1 kohm. A source of
higher resistance must be buffered or decoupled at the pins, so that the
charge of Cs1 settles within p1 (244 ns at 2.048 MS/s). Signals within the
signal band of a multiple of fs alias into the band, so an RC filter in
front of the pins must attenuate them wherever the sensor's spectrum
reaches that far.

6.2 Reference
-------------

VREFP and VREFN are switched onto the bottom plates of Cs1 and Cs2 in
every p2. The figures of section 4 were taken with 100 ohm in each
reference line, and the model carries the same source. A reference of
higher output impedance must be decoupled next to the block.

6.3 Power-up and speed changes
------------------------------

RST_N must be held low while VDD ramps and for at least 8 cycles of CLK
after VDD is within its range. The reset ties every class-AB store of
both op-amps to its bias and the outputs together, so the supply current
reaches its quiescent value within the reset. The stores stay tied for
one cycle after the integrators are released, so that each is released
with its op-amp's loop closed and its output stage at the operating
point, whatever the op-amp's offset. A change of SPEED resets
the integrators by itself for 5 cycles, and the first bits after it are
discarded by the decimator like those after RST_N.
