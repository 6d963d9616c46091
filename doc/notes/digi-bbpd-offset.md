# Retiming flop flip point off zero

Run: schematic bench of txpll_bbpd with txpll_pfd, ref and fb from kit buf_2 cells, the
ref-fb skew stepped by 5 ps, one step per reference cycle.

Failure: the first cut of the decision flop (a TSPC flop, data NMOS a3 0.5 um, stage-2
pair a5/a6 1 um) flipped to "late" only when fb rose 28 ps after ref at the cell's ports,
above the 25 ps offset target. Cause: after ref rises, ay must discharge through a5/a6
before ax, pulled down by a late fb through a3, turns a5 off; a slow ay against a fast ax
needs fb well late to give "late".

Fix: a5/a6 to 2 um and a3 to 0.42 um. Flip point now between +11 and +16 ps at tt, +16 and
+21 ps at ss_hot, +11 and +16 ps at ff_cold (fb after ref at the ports), within a few ps of
the skew at which the PFD's up and dn widths are equal at each corner.

Not yet run: the flip point under mismatch (the locked detector-offset row).

Superseded: the TSPC decision flop was replaced by a sampler of the PFD's up at dn's rise
(note "Retiming flop against the PFD's branch"). The flip figures above belong to the old
cell only.
