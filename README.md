# dsm: second-order delta-sigma modulator on IHP SG13G2

## 1 Design

dsm is a hard IP block for bridge-sensor readout: a second-order, single-bit,
fully differential switched-capacitor delta-sigma modulator built from
sg13_lv devices only. It runs from one 1.08 to 1.32 V supply at -40 to 85 C,
at 2.048 MS/s or 256 kS/s with an oversampling ratio of 128. Full scale is
the 0.5 V differential reference, and a DC input x (in full-scale units)
gives a ones-density of (1 + x)/2. The datasheet, `doc/datasheet.rst`, gives
its pins, operating conditions, timing and application notes.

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
kit's PCells.

The control logic dsm_ctrl is synthesised from SystemVerilog into the kit's
standard cells. It holds both integrators in reset while RST_N is low and
for 5 rising CLK edges after RST_N rises. A change of SPEED passes a
two-stage synchroniser, reaches the bias and the op-amps on a rising CLK
edge, and holds the integrators in reset for 5 cycles from that edge, the
time that the class-AB restore needs. The class-AB stores stay tied to
their bias for one more cycle, so that each is released with its op-amp's
loop closed and Y at its operating level. DOUT is registered on the falling
CLK edge, half a cycle after the comparator decides. The block diagram
shows the signal path and the cells.

```
             VREFP VREFN                       VREFP VREFN
                 |                                 |
INP ---+-->  [ int1 ]  ---------------------->  [ int2 ]  ------>  [ comparator ] ---+
INN ---+     ota, Cs1/Ci1, cmfb                 ota, Cs2/Ci2, cmfb  StrongARM + SR  | d
                ^ DAC                              ^ DAC                            |
                +------------ [ dacgate ] <--------+--------------------------------+
CLK ---------> [ clkgen ]   p1 p1d p2 p2d and complements to every switch           |
IBIAS -------> [ bias ]     op-amp bias currents, vcmi, vcmo, vbc                   |
RST_N, SPEED -> [ dsm_ctrl ] int_rst, store_rst, speed_sync, DOUT <-----------------+--> DOUT
```

## 2 Results

The figures below come from the sign-off run of CI (`.ci/run` on a clean
clone of commit 0d41f7b, fixed seeds), `signoff run signoff/dsm.toml` and
`signoff run signoff/int1.toml`. int1_core is simulated from its extracted
layout (Magic's netlist with the parallel fingers merged, matched against
the schematic by LVS). Every other analog cell is the schematic, with
junction areas and estimated wire loads. In the modulator bench dsm_ctrl
runs as Yosys's gate netlist with the kit's cell models in Icarus, inside
the ngspice transient (d_cosim), and in the start-up bench at 2.048 MS/s
as the kit's transistors. SNDR comes from the real-number model, whose
block figures are simulated in the same bench at the same corner with
int1_core extracted, and its noise is an estimate from .noise. The logic
rows come from the RTL in Icarus and from the stock OpenROAD flow. The
table gives the worst value over the corners and speeds that each row
names.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| opamp_gain | >= 60 dB | 63.68 dB | fast_hot, 256 kS/s | schematic ota | met |
| opamp_gain_swing (own row) | >= 60 dB | 63.04 dB | fast_hot, 256 kS/s | schematic ota | met |
| core_gain (int1.toml) | >= 60 dB | 63.78 dB | fast_hot, 256 kS/s | extracted | met |
| phase_margin (int1, p1 and p2) | >= 55 deg | 65.91 deg | slow_cold, 2.048 MS/s | extracted | met |
| crossing_phase_margin (own row, int1.toml) | >= 55 deg | 59.16 deg where found; no operating point at two points | ff, -40 C, 1.32 V, 2.048 MS/s; no point at ff, -40 C, 1.32 V, 256 kS/s and ss, bcs, -40 C, 1.08 V, 2.048 MS/s | extracted | unmet, pending |
| crossing_step_overshoot (own row, int1.toml) | <= 13 % | 12.82 % | ff, -40 C, 1.32 V, 256 kS/s | extracted | met |
| crossing_step_ringing (own row, int1.toml) | <= 2 lobes | 4 lobes | ss, bcs, -40 C, 1.08 V, 2.048 MS/s (3 at ff, -40 C, 1.32 V, 256 kS/s) | extracted | unmet, pending |
| cm_margin_int1 | >= 45 deg | 129.8 deg | fast_hot, 256 kS/s | extracted | met |
| phase_margin_int2 | >= 55 deg | 80.23 deg | fast_hot, 2.048 MS/s | schematic | met |
| cm_margin_int2 | >= 45 deg | 122.4 deg | fast_hot, 256 kS/s | schematic | met |
| settling | <= 150 ns | 76.34 ns | slow_cold | extracted | met |
| crossing_settling (own row, int1.toml) | <= 150 ns | 88.44 ns | ss, 85 C, 1.08 V | extracted | met |
| offset, 40 samples at each speed | +-5 mV | 5.09 mV at 2.048 MS/s (mean 0.02 mV, sigma 1.69 mV), 4.63 mV at 256 kS/s (mean 0.01 mV, sigma 1.54 mV) | typical | extracted | unmet at 2.048 MS/s, pending |
| reset_store (own row), 40 samples at each speed | <= 5 mV | 1.91 mV | typical, 2.048 MS/s | extracted | met |
| ones_density at +0.25 | 0.605 to 0.645 | 0.625 to 0.630 | all three corners | extracted core, dsm_ctrl in Icarus | met |
| transfer_typical | <= 0.02 | 0.005 | typical, -0.5 full scale, 2.048 MS/s | extracted core, dsm_ctrl in Icarus | met |
| supply_fast | <= 300 uA | 143.57 uA | typical | extracted core, dsm_ctrl in Icarus | met |
| supply_slow | <= 60 uA | 32.97 uA | typical | extracted core, dsm_ctrl in Icarus | met |
| reset_release (own row) | 5 edges | 5 | all three corners | extracted core, dsm_ctrl in Icarus | met |
| startup | <= 50 mV | 36.78 mV | slow_cold, 2.048 MS/s | extracted core, dsm_ctrl as transistors | met |
| startup_supply_fast, startup_supply_slow (own rows) | <= 300 uA, <= 60 uA | 152.4 uA, 37.43 uA | fast_hot | extracted core, dsm_ctrl as transistors (in Icarus at 256 kS/s) | met |
| startup_dout (own row) | 0 | 0 | every corner and speed | extracted core, dsm_ctrl as transistors (in Icarus at 256 kS/s) | met |
| sndr | >= 72 dB | 74.87 dB (estimate) | fast_hot, 256 kS/s | model | met |
| sndr_stretch | >= 80 dB | 74.87 dB, best 76.80 dB (estimate) | fast_hot, 256 kS/s | model | missed (stretch, gates nothing) |
| model_agreement | <= 0.015 | 0.005 | typical, 2.048 MS/s | model against extracted core | met |
| int1_state_agreement, int2_state_agreement (own rows) | <= 0.02 | 0.00078, 0.0078 | fast_hot, 2.048 MS/s | model against extracted core | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL | Icarus | met |
| logic_route | 0 | 0 | routed dsm_ctrl | OpenROAD flow | met |
| logic_slack_slow, logic_slack_fast | >= 0 ns | 2.105 ns, 0.334 ns | 1.08 V 125 C and 1.32 V -40 C libraries, 5 % derate | OpenROAD flow | met |
| DRC, LVS, own rule check (int1_core) | 0 errors, match, 0 | 0, match, 0 | layout | extracted | met |

Some figures above need a caveat.

- Every deck that runs a clock into clkgen or the comparator carries a
  clock guard, breakpoints 0.5 ns after each clock edge on a node that no
  device sees, because ngspice's pulse source can lose the breakpoint at
  the end of a clock ramp, and the long step that follows makes Newton
  diverge in clkgen (design notes, section 1.4). It moves no figure at
  reltol 1e-4 and stands in `signoff/pending` as a tool row. The decks
  stay at reltol 1e-4, because at 1e-3 a second divergence at the
  comparator decision stopped 7 of 9 whole-circuit runs.
- The modulator bench reruns a deck once with a 20 % shorter step limit
  when ngspice stops with 'timestep too small', and prints spice_retries.
  No run of the CI run needed it.
- The state-agreement rows compare the model without noise, started from
  the transistors' integrator states at the first p2 end after the
  release, with the transistors cycle by cycle until the bitstreams part
  (at most 32 cycles). With the planted CMFB fault's block figures the int2
  figure is 0.0515 at typical (design notes, section 5.4).
- int1_loop and int2_loop find their operating point without a node
  shunt. int1_loop refuses a point whose DC-loop ties carry more than
  1 nV, which is how ngspice's transient fallback shows, and stops when its
  search fails. On the extracted core it finds no point at ff, -40 C,
  1.32 V, 256 kS/s and at ss with bcs passives, -40 C, 1.08 V, 2.048 MS/s
  (design notes, section 2.10). The small-step rows hold the loop at every
  cold crossing from a real power-up, without an operating point. Both
  misses are in `signoff/pending`, and so is the model's SNDR at the
  crossings where it has no value for the same reason.
- The offset at 2.048 MS/s misses the 5 mV row by 0.09 mV. Releasing the
  class-AB stores one cycle after the integrators removed a store error
  that had hidden about 4 % of the offset there, and no attempt on the
  second-stage NMOS share was kept (design notes, section 2.9). The row
  and the 4.0 mV design aim at both speeds are in `signoff/pending`.
- The start-up error at slow_cold, 2.048 MS/s rose from 20.72 to 36.78 mV
  with the later store release and Cc 0.80 pF. It meets the 50 mV row,
  and its cause was not traced.
- opamp_ac and core_ac still give nodeset starting guesses, listed in
  `signoff/pending`.

Four planted faults are caught in the same run. In
`tests/faults/ota_rcm_midpoint.patch` the first-stage loads take their gates
from their own drains, and opamp_gain fails. In
`tests/faults/cmfb_sense_cap_size.patch` the CMFB sense capacitors are drawn
ten times too large, the op-amps lose bandwidth and slew rate in the model's
block decks, and sndr fails. In `tests/faults/dsm_ctrl_hold_short.patch`
int_rst is taken one stage early from the hold chain, and logic_bench
fails. In `tests/faults/int1_core_dummy_joint.patch` the loop that joins
the dummy capacitors of the array starts one pair late, so a dummy plate
floats, and LVS of int1.toml fails. Both configurations end SIGNOFF OPEN,
with every failing item in `signoff/pending`.

![int1_core layout](doc/int1_core_layout.png)

## 3 Running

The project needs the sign-off command `signoff`, installed on the design
machines with ngspice 45, KLayout's Python module, Yosys, Icarus Verilog,
OpenROAD with its flow under `$FLOW_HOME`, and the IHP SG13G2 kit under
`$PDK_ROOT`. It is the project's sign-off, and only a run whose last line
is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every
failing item on the list in `signoff/pending`.

The main job draws int1_core, extracts it, synthesises dsm_ctrl, and
simulates the whole modulator at the typical corner, at every input and
speed that the rows ask for there, beside the model. It prints the
ones-density, its error, the supply current, the model's ones-density and
the run time:

    make modulator

The tests of the measurement, layout and flow scripts run with:

    make test

`make gds` writes the layout to `build/gds/int1_core.gds`, `make rules`
measures the two kit rules of our own on it (LU.b and the wide-metal
spacing), and `make extracted` writes Magic's netlist of the core with its
parallel fingers merged, which `signoff/dsm.toml` simulates. `make ctrl`
synthesises dsm_ctrl with Yosys to the kit's standard cells. It writes
`build/ctrl/dsm_ctrl.spice` with a copy of the kit's standard-cell SPICE,
which the start-up bench includes at 2.048 MS/s, and the gate netlist
compiled with the kit's cell models into `build/ctrl/dsm_ctrl.vvp`, which
the whole-circuit decks run through d_cosim. `make sndr-levels` runs the
model from -80 to 0 dBFS at both speeds at typical, slow_cold and fast_hot,
keeps the table in `doc/sndr_levels.csv` and draws the curves into `doc/`
(section 4 of the datasheet). `make plots` draws every datasheet plot from
the outputs of a sign-off run of both configurations into `build/plots`
(`PLOTS=doc` refreshes the committed ones). CI runs `.ci/run`, which
installs pytest, numpy, klayout and matplotlib, checks for the other
tools, runs `make test`, `make rules`, `make extracted` and `make ctrl`,
runs `signoff run` on every configuration in `signoff/` side by side, and
then draws the plots from that run with `make plots`.

The times below were measured in the CI sign-off run on 8 cores, with
both configurations side by side and each simulation on one core.

| Job | Time |
|---|---|
| one whole-circuit run, 222.5 cycles, extracted core, dsm_ctrl through d_cosim, with the model | 1655 to 1886 s |
| one start-up run, dsm_ctrl as transistors at 2.048 MS/s, through d_cosim at 256 kS/s | 433 to 1054 s in all |
| one model bench run (block decks and 65536 model cycles) | 131 to 177 s |
| one offset sample | 58 to 155 s |
| one small-step run (int1_ring) | 558 to 613 s |
| `signoff run signoff/int1.toml` (DRC, LVS, extraction, core_gain, crossing rows, fault) | about 13 minutes of rows beside dsm.toml |
| `.ci/run`, wall time on 8 cores | 68 min 23 s |
| `.ci/run`, CPU time (user of `time .ci/run`) | 415 core-minutes |

The 30-minute and 200 core-minute targets for CI are missed, and they
stand in `signoff/pending` with the 6-minute budget of one whole-circuit
run and what takes the time (design notes, section 2.6). dsm_ctrl holds 9
flip-flops (334 transistors) beside 312 MOS devices of the analog part.
As transistors it made a whole-circuit run 2.1 to 2.2 times as long
(design notes, section 2.2), so the modulator bench runs its gate netlist
in Icarus.

## 4 Files

The folders follow the cells and their views.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per cell |
| benches/ | ngspice decks, the command-bench runner and the Python measurement scripts |
| model/ | the real-number model, its testbench, the model bench with its decks, the SNDR measurement and the level sweep |
| rtl/ | dsm_ctrl, its Icarus testbench and run script, and the netlist writer |
| flow/ | the stock OpenROAD flow settings, constraints and script for dsm_ctrl |
| layout/ | the KLayout script of int1_core, the own rule check, the finger merge and the picture script |
| signoff/ | the two sign-off configurations, the copied limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review table, design notes, the plot script and the plots |
