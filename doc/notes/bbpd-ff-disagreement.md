# Retiming flop against the PFD at ff_cold, fb 500 ps first

Run: `signoff sim signoff/txpll.toml pdsweep --corner ff_cold`, schematic, one delay cell in
the one-shot's loop, 54 points.

Failure: at one point, branch F with fb's source 500 ps before ref's (dn 500 ps first), sign
read "late" while the PFD's dn pulse was the wider (disagree_ps 240, counted from a flip
estimate that this point itself moved to -260 ps). Every other point agreed, and tt and
ss_hot agreed everywhere. valid was set by the decision, so a clock edge came.

Cause: not found yet. The waveforms of that point (ck, dh, sd, up, dn) were not read.

Fix: none yet. The point is to be rerun alone at ff_cold with the cell's inner nets saved.
