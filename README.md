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

RESULTS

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

RUNTIMES

## 5 Files

The folders follow the cells and their views.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per cell |
| benches/ | ngspice decks and their Python measurement scripts |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, planted faults in faults/ |
| doc/ | design review table and design notes |
