# Logic in d_cosim: reset not applied until the first clock edge

What failed: in the first scratch run of the logic block (ngspice 45, d_cosim with
Icarus, tt header), rst_n was held low by the d_source from time 0. The logic's
outputs stayed at the event simulator's initial 0 until the first logic clock edge
(11 ns), so div_rst was low, not its reset level, for the first 11 ns of the run.

Cause: the flops reset on a falling edge of rst_n (asynchronous reset). A level
that is low from time 0 is no edge in the event simulation, so the reset branch
ran only when the clock edge woke the process.

Fix: the vector file that bench/cosim.py writes starts rst_n high and drops it
0.5 ns later, a real falling edge before any clock edge. A first attempt at 0.1 ns
failed: ngspice dropped that d_source event and every one after it (reset never
applied, no register writes). Events at 0.2 ns and later were kept with .tran
steps of 5, 10 and 20 ps, so 0.5 ns is used, and the deck's first ref edge must
come after 1 ns. The self-checking benches in tests/cases/logic/ drop rst_n the
same way.
