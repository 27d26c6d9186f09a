# dsm: second-order delta-sigma modulator on IHP SG13G2

## 1 Design

dsm is a hard IP block for bridge-sensor readout: a second-order, single-bit,
fully differential switched-capacitor delta-sigma modulator built from
sg13_lv devices only. It runs from one 1.08 to 1.32 V supply at -40 to 85 C,
at 2.048 MS/s or 256 kS/s with an oversampling ratio of 128. Full scale is
the 0.5 V differential reference, and a DC input x (in full-scale units)
gives a ones-density of (1 + x)/2.

The loop is the Boser-Wooley form with two delaying integrators of gain 1/2,
each fed back from the 1-bit DAC with gain 1/2. Both integrators use a class
AB-AB Miller op-amp: a PMOS-input stage with resistive local common-mode
feedback (RCM), a cascoded second stage, a free class-AB output and Miller
compensation with a series resistor. The SPEED pin divides every op-amp
current by 6 and switches RCM and the compensation resistor with it. Output
common mode is held by a switched-capacitor CMFB whose reference vbc is a
replica of the op-amp's common-mode devices. The block diagram shows the
signal path and the cells.

```
             VREFP VREFN                       VREFP VREFN
                 |                                 |
INP ---+-->  [ int1 ]  ---------------------->  [ int2 ]  ------>  [ comparator ] ---+--> DOUT
INN ---+     ota, Cs1/Ci1, cmfb                 ota, Cs2/Ci2, cmfb  StrongARM + SR  |
                ^ DAC                              ^ DAC                            |
                +------------ [ dacgate ] <--------+-------------- d, db -----------+
CLK ---------> [ clkgen ]  p1 p1d p2 p2d and complements to every switch
IBIAS, SPEED -> [ bias ]   op-amp bias currents, vcmi, vcmo, vbc
RST_N -------> buffer -> integrator reset
```

## 2 Pins

The top cell `dsm` (`cells/dsm.spice`) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | sampling clock at fs, 50 % duty, p1 while high |
| SPEED | input | 1 = 2.048 MS/s, 0 = 256 kS/s with the bias divided by 6 |
| RST_N | input | low holds both integrators reset |
| INP, INN | input | differential input, common mode VDD/2 +- 0.05 V |
| VREFP, VREFN | input | VREFP - VREFN = 0.5 V, common mode VDD/2 |
| IBIAS | input | 5 uA drawn out of the pin through the block's PMOS diode |
| DOUT | output | bitstream, changes on the rising edge of CLK |

## 3 Results

Every figure below comes from the schematic, with junction areas and
estimated wire loads, in the sign-off run of CI (`.ci/run` on a clean clone,
`signoff run signoff/dsm.toml`, fixed seeds). No layout is drawn yet and the
real-number model is not built, so no figure comes from an extracted layout
or from the model. The table gives the worst value over the corners and
speeds that each row names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| opamp_gain | >= 60 dB | 64.98 dB | fast_hot, 256 kS/s | met |
| opamp_gain_swing (own row) | >= 60 dB | 64.29 dB | fast_hot, 2.048 MS/s | met |
| phase_margin (int1, p1 and p2) | >= 55 deg | 58.71 deg | slow_cold, 256 kS/s | met |
| cm_margin_int1 | >= 45 deg | 116.5 deg | slow_cold, 256 kS/s | met |
| phase_margin_int2 | >= 55 deg | 72.82 deg | fast_hot, 2.048 MS/s | met |
| cm_margin_int2 | >= 45 deg | 125.0 deg | slow_cold, 256 kS/s | met |
| settling | <= 150 ns | 69.1 ns | slow_cold | met |
| offset, 40 samples | +-5 mV | -3.76 mV | typical | met |
| ones_density at +0.25 | 0.605 to 0.645 | 0.625 | all three corners | met |
| transfer_typical | <= 0.02 | 0 | typical, -0.5 and +0.25, both speeds | met |
| supply_fast | <= 300 uA | 151.6 uA | typical | met |
| supply_slow | <= 60 uA | 52.9 uA | typical | met |
| startup | <= 50 mV | 29.7 mV | slow_cold, 2.048 MS/s | met |
| sndr, sndr_stretch | >= 72 dB, >= 80 dB | none | model not built | unmet, pending |
| model_agreement | <= 0.015 | none | model not built | unmet, pending |
| logic_bench, logic_reset | 0 | none | dsm_ctrl not built | unmet, pending |
| logic_route, logic_slack_slow, logic_slack_fast | 0, >= 0 ns | none | flow not built | unmet, pending |

The whole-circuit deck puts 1 Gohm from every node to ground so that its
runs converge, and that shunt pulls the class-AB output node against
RLarge, so the supply figures read high. With 100 Gohm the same deck gave
33.1 uA at 256 kS/s (design notes, section 1.4).

The planted fault `tests/faults/ota_rcm_midpoint.patch` (the first-stage
loads taking their gates from their own drains) is caught by the
opamp_gain row in the same run. The run ends SIGNOFF OPEN: every failing
item is one of the unbuilt parts in `signoff/pending`.

## 4 Running

The project needs the sign-off command `signoff`, installed on the design
machines with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. It is the
project's sign-off, and only a run whose last line is SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has every failing item on the list in
`signoff/pending`.

The main job simulates the whole modulator at the typical corner, at every
input and speed that the rows ask for there, and prints the ones-density,
its error, the supply current and the run time:

    make modulator

The tests of the measurement scripts run with:

    make test

CI runs `.ci/run`, which installs pytest and numpy, runs `make test`, and
then runs `signoff run` on every configuration in `signoff/`.

The times below were measured in that CI run on 8 cores, each simulation
on one core with the others busy.

| Job | Time |
|---|---|
| one whole-circuit run, 213 cycles | 820 to 936 s |
| one start-up run | 260 to 309 s |
| one offset sample | 18 to 21 s |
| `.ci/run`, wall time | 17 min 57 s and 19 min 11 s (two runs) |

A whole-circuit run misses the 6-minute target of the plan by a factor of
about 2.5. Relaxed tolerances halved the time but made some runs abort
(design notes, section 2.2). `make modulator` runs the four typical-corner
points on as many cores as the machine has, so it takes about as long as
one run.

## 5 Files

The folders follow the cells and their views.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per cell |
| benches/ | ngspice decks and their Python measurement scripts |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, planted faults in faults/ |
| doc/ | design review table and design notes |
