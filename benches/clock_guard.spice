* ============================================================================
* clock_guard.spice  breakpoints 0.5 ns after every clock edge
* ============================================================================
* ngspice's pulse source asks for its next breakpoint when a time point lands
* on one of its edges. A time point that lands a few ULPs before the edge
* asks for the edge again instead of the end of the ramp, so that breakpoint
* is lost, and the first step after the edge can then span the ramp and the
* whole clkgen cascade (design notes, section 1.4). Each guard sets
* breakpoints 0.5 ns after every edge of one clock source on a node that no
* device sees. delay and period must be those of the clock source, whose
* ramps take 1 ns and whose high phase ends half a period after its delay.
* pulses limits the count as the source's own does, 0 for none.

.subckt clock_guard vss delay=0 period=1u pulses=0
vguard  guard  vss  pulse(0 1 {delay + 0.5n} 0.5n 0.5n {period/2 - 0.5n} {period} {pulses})
rguard  guard  vss  1k
.ends clock_guard
