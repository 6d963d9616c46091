# The whole transistor lock at tt did not finish in a session

What failed: `make loop` (bench/loop.py --loop --whole, design-time corner header,
schematic: every analog block on transistors and the logic's RTL under d_cosim) chose band
12 code 753 from its ring runs and took 1.85 us from the model. An earlier revision's run was
stopped after 52 minutes unfinished; in this revision a run at the deck's first settings
reached only about 7.5 ns of simulated time a minute, so 1.85 us would have taken about four
hours.

Cause: with the logic's XSPICE devices in the deck ngspice cuts trtol from 7 to 1 for the
whole circuit (doc/notes/loop-xspice-trtol.md), which more than doubles the time points.

Fix: the whole deck sets `xtrtol=7`, 2.4 times faster, with its ring about 0.15% slow
against a 5 ps step. The run then locked at tt in 78.4 minutes of one ngspice thread (mean
phase error 9.3 ps, peak 23.4 ps over the last 20 cycles, no slip, code span 2 LSB, spur
-58.6 dBc, 4.55 mW analog; README, section 4; doc/plots/lock_tt.png).
