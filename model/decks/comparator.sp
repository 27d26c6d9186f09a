comparator  comparator offset and hysteresis from a slow input ramp
* ============================================================================
* comparator.sp  comparator threshold on a rising and a falling ramp
* ============================================================================

.include @HEADER@
.include @NETLIST@

.param tclk    = {speed > 0.5 ? 488.28125n : 3.90625u}
.param cycles  = 100
.param vspan   = 1m
.param vcentre = 0
.param tedge   = {tclk/4}
.param tturn   = {tedge + (cycles + 0.25)*tclk}
.param tstop   = {tedge + 2*cycles*tclk}

* ---------------------------------------------------------------- supply
vdd    vdd   0     {vdd}

* ---------------------------------------------------------------- clock
* p1 rises a quarter period in. The ramp sweeps vspan either side of
* vcentre, up over the first half of the decisions and back over the second.
* It turns between clock edges, because a breakpoint on an edge stalled the
* time step.
vclk   clks  0     pulse(0 {vdd} {tedge} 1n 1n {tclk/2 - 1n} {tclk})
rclk   clks  clk   50
xwclk  clk   0     cparasitic c=20f

* breakpoints 0.5 ns after every clock edge, as in the whole-circuit decks
.include @ROOT@/benches/clock_guard.spice
xclockguard 0 clock_guard delay={tedge} period={tclk}

* ---------------------------------------------------------------- input
* The second integrator's output drives the comparator, so the input comes
* through 1 kohm a side at mid-rail.
vramp  ramp  0     pwl(0 {vcentre-vspan} {tedge} {vcentre-vspan} {tturn} {vcentre+vspan} {tstop} {vcentre-vspan})
einp   inps  0     vol='v(vdd)/2 + v(ramp)/2'
einn   inns  0     vol='v(vdd)/2 - v(ramp)/2'
rinp   inps  inp   1k
rinn   inns  inn   1k

* ---------------------------------------------------------------- comparator
* q drives DOUT and the DAC gate select, about 0.1 pF each side.
xcmp   inp   inn   clk   q     qb    vdd   0     comparator
cq     q     0     100f
cqb    qb    0     100f

.tran {tclk/400} {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(q) v(ramp) v(clk)
run
wrdata comparator.dat v(q) v(ramp) v(clk)
.endc

.end
