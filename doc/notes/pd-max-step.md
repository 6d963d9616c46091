# Detector bench: the flip skew against the maximum time step

Run: the pd bench's bisection (PFD and retiming flop loaded by the pump's switch drives and
the logic's flops, each step to 33.5 ns) at tt, nominal devices, schematic, the same deck
with only the maximum time step of the search changed, and the retiming flop still on its
dlygate4sd3_1 delay cells. The port figure comes from the flip-point run, at 10 ps in every row.

| maximum step | flip, source skew    | flip, at the ports   |
|--------------|----------------------|----------------------|
| 10 ps        | -17.19 to -16.80 ps  | -20.7 ps             |
| 20 ps        | -16.02 to -15.62 ps  | -19.5 ps             |
| 50 ps        | -3.13 to -2.73 ps    | -6.7 ps              |
| 100 ps       | -17.58 to -17.19 ps  | -21.1 ps             |

Failure: with a 50 ps maximum step the search read "early" at -12.5 ps where every other
step read "late", and ended 13 ps away from the others. The 10 ps and 20 ps runs differ by
about 1 ps, not the 0.1 ps found for the earlier deck with the pump.

Cause: near the flip, the decision rests on a few picoseconds between dn's rise and up's
fall at the sampling flop, and a coarse step misplaces that race.

Fix: the search keeps its 20 ps maximum step, and the flip-point run its 10 ps step. A
step of 50 ps or more must not be used for a decision in this bench, and the 1 ps between
10 ps and 20 ps is the search's own uncertainty.

The two decks also differ by a few picoseconds. With the final delay cells at tt the pd
bench bisected the flip to a source skew of -18.36 to -18.75 ps and the pump bench, on the
whole deck with the pump, to -15.63 to -16.02 ps. With the earlier cells both decks read
-15.62 to -16.02 ps at tt, and -9.18 ps at ss_hot. A few picoseconds is therefore the
search's own resolution, not a property of the circuit.
