# DAC bench control: vectors lost between analyses and bracketed substitutions

Seen: in the first drafts of the dac bench with several transients, a vector made after one
analysis was missing after the next, and lines such as `alter @vbd$&k[pwl] = ...` and
`@m.xdac.xmb$&k.msky130_fd_pr__pfet_01v8[vds]` were not carried out. `vecmax([ a b ])`
printed nothing either.

Cause: a `let` after an analysis puts its vector in that analysis's plot, and ngspice looks
a name up only in the current plot and in const. `$&k[...]` is read as an element of k,
not as k's value followed by a bracket.

Fix: every level, counter and figure that crosses an analysis is made in const before the
first one (a later `let` of the same name then changes it in place, which a test deck
confirmed), the band bits' PWL sources and the band units are written out one line each,
and the worst of several figures is taken with `vecmax` over a const vector.
