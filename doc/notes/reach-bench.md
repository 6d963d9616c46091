# reach: saves dropped by `delete all`, and a late-settling band 0

The reach deck reads VDS and VDSAT of 44 devices on the transient, and it pauses its
transient with `stop when` and `resume`, as the tune bench does. Before each `stop` it clears
the old breakpoint with `delete all`.

Cause: in ngspice 45, `delete all` removes the `.save` entries along with the breakpoints. A
transient started after it stores every node and branch, so the deck's `.save` lines are
silently ignored. A small deck showed it: with `.save v(b)` followed by `delete all`, `tran`
kept a, b, time and v1#branch. The tune bench's deck uses the same pattern, so its comment
that only what the measures read is kept does not hold (it keeps every vector).

Fix: the reach deck builds its list of saved vectors in the control section and gives
`save $keep` after `delete all`, just before each setting's `tran`. The saves that a running
transient was started with stay in force over a later `delete all` and `resume` (2,012 points
of v(b) alone in the same small deck).

Two further points were met while building the deck.

- ngspice reads `$name[...]` as a range of the variable, so `@m.$path.msky130_fd_pr__nfet_01v8[vds]`
  built from a variable loses its `[vds]`. Device paths built from variables are written
  `@m.{$path}[vds]`.
- At ss, 1.71 V, -40 C, band 0 code 0 reads 0.4588 GHz in its first window of ten clk_out
  periods from 5 ns, and 0.4505 GHz in each of the next two, so it settles only at 71 ns
  (reach bench, signoff sim of b067177, schematic). A dead-ring limit of 80 ns, the bench's
  planned length, would have voided a live ring there by one window, so the deck declares a
  dead ring only after 150 ns with no settled pair of windows.
