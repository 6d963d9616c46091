# Held ring runs read the low-threshold ring's start-up

Seen: the drift deck's first run on the low-threshold ring (22 ns held settings read from
12 to 21.9 ns, as before) gave band 8 code 1024 at 625.4 MHz at tt, above codes 768 (571.3
MHz) and 1280 (592.3 MHz), and a drift of -7.3% per 10 C. At ss_hot band 6 gave no clk_out
edge in the window. A held 80 ns run of band 8 code 1024 at tt settles at 566 MHz: its first
clk_out edge comes at 13 ns and its periods grow from 584 to 883 ps by 15 ns. At ss_hot band
14 the first edge comes at 21 ns, and band 20 had not settled by 30 ns (design-time runs,
schematic).

Cause: the ring starts each held run from its balanced operating point, and the
low-threshold stage leaves that point slowly. The window then held start-up periods, which
run fast.

Fix: bench/drift.sp holds o1p at vdd in each operating point (.ic v(xosc.o1p)={vdd}) and lets
it go at the transient's start. ss_hot band 20 then runs steady from 11 ns. The deck reads
16 to 39.9 ns and stops with an error when the two halves of a window part by more than 0.6%.
The loop bench's ring runs read the same 12 to 21.9 ns window from the same balanced point
and have not been changed.
