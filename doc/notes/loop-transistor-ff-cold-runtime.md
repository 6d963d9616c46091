# Transistor run: the ff_cold pre-run far slower than at tt

What failed: the transistor run's 58 ns pre-run at ff_cold takes far longer than at tt. In
an earlier revision a design-time run (band 14, code 1024, hand-made state) had not finished
after 13.5 minutes; in the clean-clone CI run of commit b08bad4 (band 14, code 1114 from the
settling run) it had run 27 minutes, against 4 to 5 minutes at tt and ss_hot, when it was
stopped (by a mistaken kill from outside the run, not by its own limit of 30 minutes). A
`signoff sim ... loop --corner ff_cold` of the same commit in another clean clone, on a
quiet machine, then ran the pre-run past its limit of 30 minutes, and the bench failed.

Cause: the whole transistor deck's operating point does not converge at ff_cold. A copy of
that pre-run deck cut to 0.1 ns printed "Dynamic gmin stepping failed", "True gmin stepping
failed" and "source stepping failed", then fell back to ngspice's transient operating point,
which is what takes the time. With the ring's kick given as .nodeset instead of .ic, and
with `.options rshunt=1e12`, dynamic and true gmin stepping failed as well (those two copies
were stopped during source stepping); with `.options gmin=1e-10` (100 times the default)
true gmin stepping completed and the 0.1 ns run took 71 s in all. The tune fixture at ff_cold,
which has the oscillator, DAC, pump and bias but not the PFD, retiming flop, divider and
logic, converges at once, so the trouble lies in those; at -40 C their nodes that no device
drives with pen low see almost no leakage.

Cause, narrowed: operating points of the same deck with the logic replaced by fixed sources
(band 14, code 1114, en high, pen low) fail the same way at ff_cold; with the divider taken
out (fb held low) the operating point converges, and with the PFD and retiming flop taken
out it still fails. The divider is a TSPC counter: with the ring still at the operating
point its clock stands, and the third stage of every flop (pa, pb, p0, p1b, p2, and the
reset flop's rsb) has both its devices off, held by leakage alone. At tt the operating point
converges with those nodes at 1.2 to 1.35 V, between the rails; at -40 C the leakage is
orders smaller and the matrix too ill-conditioned for gmin and source stepping.

Fix: the pre-run's .ic now also sets those six nodes to the divider's reset state (count
000, prescaler 01, rsb high: p0, p2 and pa at 0, p1b, pb and rsb at vdd; bench/transistor.py
DIV_RESET), beside the ring's kick. The counted run already starts every node from the
pre-run. A 0.1 ns copy of the ff_cold pre-run deck then converged by true gmin stepping in
70 s; with the series nodes of the stacks set to 0 as well, 82 s (not taken). The divider's
circuit is unchanged: in the product its clock never stands while en is high, and in
standby en holds pa, pb and rsb low and the counter in reset.

Runs after the fix (design-time, schematic):
- bench/transistor.py at ff_cold (band 14, code 1114, trtol 1, a loaded machine): pre-run 9
  minutes, 30.7 in all; locked, 12 ring cycles in every counted cycle, 4.99 mW.
- The whole loop bench at ff_cold (`bench/loop.py --loop --corner ff_cold`, with the
  transistor run's decks at trtol 7, doc/notes/loop-xspice-trtol.md): both runs locked,
  settling run 25.0 ps and -46.3 dBc, ring within 0.0002% of the tune fixture, 4.99 mW,
  model error 13.05% (settling run) and 16.2% (transistor run); 41.8 minutes (ring runs
  5.3, block runs 2.0, settling run 19.6, transistor run 14.8, of which the pre-run 4).
