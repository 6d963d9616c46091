# tune: a band's first edge interpolated just before its window

Seen: at ss_hot the code 0 pass gave no figure for band 28, so no range or overlap figure
was printed. Its first clk_out crossing was read at 347.958 ns for a window opening at
348 ns, and the check that the first edge lies inside the window rejected it.

Cause: ngspice interpolates a crossing within the time step that straddles td, so the edge
it returns can lie a few tens of picoseconds before td.

Fix: the first edge is accepted from 0.1 ns before the window's start. The band's period is
still taken over whole clk_out periods that end inside its step.
