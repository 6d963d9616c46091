# pdsweep bench: list values read as one sum

Run: a first cut of the pdsweep bench at tt, six points, through its own copy of the deck.

Failure: a `compose ... values -10e-9 -9e-9 ...` line in the control block gave one value,
-19e-9, in place of two, because ngspice reads the space-separated list as an expression. A
three-argument `min(a, b, c)` printed nothing and left its target unset, without an error.

Fix: every negative value in a `compose` list is written in parentheses, and `min` is always
nested with two arguments. The point list printed by the bench (one line a point, with its
skew and branch) shows what ran.
