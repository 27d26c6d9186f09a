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
replica of the op-amp's common-mode devices. Every integrator reset ties the
class-AB store (Z) to its bias, so the output stage starts at its quiescent
current after power-up and after a SPEED change. The first integrator's
op-amp and its cap_cmim array (int1_core) are drawn in KLayout from the
kit's PCells. The block diagram shows the signal path and the cells.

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

The figures below come from the sign-off run of CI (`.ci/run` on a clean
clone, fixed seeds), `signoff run signoff/dsm.toml` and `signoff run
signoff/int1.toml`. int1_core is simulated from its extracted layout (Magic's
netlist with the parallel fingers merged, matched against the schematic by
LVS). Every other cell is the schematic, with junction areas and estimated
wire loads. The real-number model is not built, so no figure comes from the
model. The table gives the worst value over the corners and speeds that each
row names.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| opamp_gain | >= 60 dB | 63.68 dB | fast_hot, 256 kS/s | schematic ota | met |
| opamp_gain_swing (own row) | >= 60 dB | 63.04 dB | fast_hot, 256 kS/s | schematic ota | met |
| core_gain (int1.toml) | >= 60 dB | 63.78 dB | fast_hot, 256 kS/s | extracted | met |
| phase_margin (int1, p1 and p2) | >= 55 deg | 62.58 deg | slow_cold, 256 kS/s | extracted | met |
| crossing_phase_margin (own row, int1.toml) | >= 55 deg | 54.89 deg, and no operating point at 256 kS/s | ff, -40 C, 1.32 V, 2.048 MS/s | extracted | unmet, pending |
| cm_margin_int1 | >= 45 deg | 130.3 deg | fast_hot, 256 kS/s | extracted | met |
| phase_margin_int2 | >= 55 deg | 78.14 deg | fast_hot, 2.048 MS/s | schematic | met |
| cm_margin_int2 | >= 45 deg | 122.8 deg | fast_hot, 256 kS/s | schematic | met |
| settling | <= 150 ns | 68.27 ns | slow_cold | extracted | met |
| crossing_settling (own row, int1.toml) | <= 150 ns | 74.99 ns | ss, 85 C, 1.08 V | extracted | met |
| offset, 40 samples | +-5 mV | 4.77 mV (mean 0.23 mV, sigma 1.51 mV) | typical | extracted | met |
| ones_density at +0.25 | 0.605 to 0.645 | 0.625 | all three corners | extracted core | met |
| transfer_typical | <= 0.02 | 0 | typical, -0.5 and +0.25, both speeds | extracted core | met |
| supply_fast | <= 300 uA | 143.5 uA | typical | extracted core | met |
| supply_slow | <= 60 uA | 32.97 uA | typical | extracted core | met |
| startup | <= 50 mV | 20.35 mV | slow_cold, 2.048 MS/s | extracted core | met |
| startup_supply_fast, startup_supply_slow (own rows) | <= 300 uA, <= 60 uA | 151.4 uA, 37.43 uA | fast_hot | extracted core | met |
| DRC, LVS, own rule check (int1_core) | 0 errors, match, 0 | 0, match, 0 | layout | extracted | met |
| sndr, sndr_stretch | >= 72 dB, >= 80 dB | none | model not built | model | unmet, pending |
| model_agreement | <= 0.015 | none | model not built | model | unmet, pending |
| logic_bench, logic_reset | 0 | none | dsm_ctrl not built | logic | unmet, pending |
| logic_route, logic_slack_slow, logic_slack_fast | 0, >= 0 ns | none | flow not built | logic | unmet, pending |

Some figures above need a caveat. int1_loop and int2_loop keep 10 Gohm on
every node to find their operating point, which moved the loop deck's
supply by 1.5 % with the previous compensation (design notes, section 1.4).
The own rows of int1.toml run int1_loop and int1_step on the extracted core
at the four crossings of the specification's ranges that came closest in a
run over every crossing (design notes, sections 2.5 and 3.4). The phase
margin misses the row by 0.11 degrees at ff, -40 C, 1.32 V, where the
schematic core keeps 62.14 degrees, and int1_loop finds no operating point
there at 256 kS/s. Both cases are in `signoff/pending`. Each Z node now
also has an NMOS restore that acts when Z falls below its bias, which
keeps the supply at +0.9 full scale to 152.3 and 33.7 uA (runs by hand,
design notes, section 3.5).

Two planted faults are caught in the same run. In
`tests/faults/ota_rcm_midpoint.patch` the first-stage loads take their gates
from their own drains, and opamp_gain fails. In
`tests/faults/int1_core_dummy_joint.patch` the loop that joins the dummy
capacitors of the array starts one pair late, so a dummy plate floats, and
LVS of int1.toml fails. The run of dsm.toml ends SIGNOFF OPEN with every
failing item in `signoff/pending`, and so does int1.toml.

![int1_core layout](doc/int1_core_layout.png)

## 4 Running

The project needs the sign-off command `signoff`, installed on the design
machines with ngspice 45, KLayout's Python module and the IHP SG13G2 kit
under `$PDK_ROOT`. It is the project's sign-off, and only a run whose last
line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every
failing item on the list in `signoff/pending`.

The main job draws int1_core, extracts it, and simulates the whole modulator
at the typical corner, at every input and speed that the rows ask for
there. It prints the ones-density, its error, the supply current and the run
time:

    make modulator

The tests of the measurement and layout scripts run with:

    make test

`make gds` writes the layout to `build/gds/int1_core.gds`, `make rules`
measures the two kit rules of our own on it (LU.b and the wide-metal
spacing), and `make extracted` writes Magic's netlist of the core with its
parallel fingers merged, which `signoff/dsm.toml` simulates. CI runs
`.ci/run`, which installs pytest, numpy and klayout, runs `make test`, `make
rules` and `make extracted`, and then runs `signoff run` on every
configuration in `signoff/` side by side.

The times below were measured in the CI sign-off run on 8 cores, with
both configurations side by side and each simulation on one core.

| Job | Time |
|---|---|
| one whole-circuit run, 213 cycles, extracted core | 1843 to 2159 s |
| one start-up run | 360 to 554 s at 2.048 MS/s, 578 to 783 s at 256 kS/s |
| one offset sample | 106 to 153 s |
| `signoff run signoff/int1.toml` (DRC, LVS, extraction, core_gain, crossing rows, fault) | about 20 minutes beside dsm.toml |
| `.ci/run`, wall time | 50 min 4 s |

These times come from a CI run made while three other simulation jobs
were loading the same machine, and they are not the machine's quiet
figures. The previous CI run, without the crossing rows of int1.toml and on
a quiet machine, took 28 min 52 s, with a whole-circuit run at 1360 to
1440 s. The 30-minute target for CI is missed in this run.
A whole-circuit run misses the 6-minute budget of the plan by a factor of
about 4, and an offset sample misses its 30 s. The configuration doubles signoff's time-outs,
because one whole-circuit run takes close to the 30 minutes that a bench
may have. Relaxed
tolerances halved the time on the first-cut cells but made some runs abort
(design notes, section 2.2). `make modulator` runs the four typical-corner
points on as many cores as the machine has, so it takes about as long as
one run.

## 5 Files

The folders follow the cells and their views.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per cell |
| benches/ | ngspice decks and their Python measurement scripts |
| layout/ | the KLayout script of int1_core, the own rule check, the finger merge and the picture script |
| signoff/ | the two sign-off configurations, the copied limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, planted faults in faults/ |
| doc/ | design review table, design notes and the layout picture |
