# PFD reset pulse too long

Run: schematic bench of txpll_pfd with txpll_bbpd, inputs from kit buf_2 cells, up and dn
into 10 fF each; reset pulse read as the overlap of up and dn at the skew where their widths
are equal.

1. First cut: OAI21 reset gate, then an inverter pair as the reset path's delay. Pulse 240 ps
   at tt. Cause: the loop OAI -> p -> z -> output inverter alone is already longer than
   80 ps, and the pair added about 55 ps. Fix: pair removed; the loop is the delay.
2. Without the pair: 180 ps at tt. Cause: p emptied by a 0.5 um NMOS and z recharged by a
   1.1 um PMOS, both loaded by their next stage. Fix: u3/d3 to 1 um, u6/d6 to 2.2 um,
   u4/u5 to 1.5 um, OAI PMOS to 3 um: 125 ps tt, 178 ps ss_hot, 93 ps ff_cold.
3. u3/d3 to 1.5 um, OAI PMOS to 4 um: 121 ps tt, 164 ps ss_hot, 90 ps ff_cold.

Open: ss_hot (1.71 V, 125 C) stays above the 150 ps of the plan's budget for the reset
pulse; tt and ff_cold are inside 80 to 150 ps. The corner spread (0.75x to 1.36x of tt) leaves
a band of a few ps at tt that would hold all three corners.
