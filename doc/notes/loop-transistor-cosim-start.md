# Transistor run: the logic's outputs start at zero at the operating point

What failed: in a scratch deck for the transistor run (ngspice 45, tt header), the logic
was deposited in TRACK at time 0 by bench/txpll_logic_bench.sv, so en, band and code
should have been at their tracking levels from the start. At the operating point every
output of the logic was low (en, band and code all 0 V), and the deposited levels reached
the buffers only at 0.35 ns, with a rising en edge there. The DAC and bias would have
started from their standby point, which is the wake transient of the design review's D3,
not a loop in lock.

Cause: d_cosim sets every output to zero when it is set up and sends the co-simulator's
values with its delay parameter (0.35 ns) once Icarus has run time 0. No Verilog
statement can reach the operating point.

Fix: with a deposit, bench/cosim.py ORs each output with a d_source vector that holds the
deposited level from time 0 to 0.5 ns and is zero after it, when the logic drives the same
level itself. The scratch deck then showed en, band and code at their levels from the
operating point on and no edge at 0.35 ns. The counted run's first reference edge must
therefore come after 0.5 ns; it comes at 3.3 ns.

A second finding of the same deck: an `op` before the `tran` in one control block fails
the transient's logic ("This VVP simulation has already run and can not be reused"), so
each of the run's decks holds a single transient.
