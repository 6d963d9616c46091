# PFD and retiming flop at the crossings of the corners

Run: `signoff sim signoff/crossings.toml pd --corner X --samples 0` and `signoff sim
signoff/crossings.toml pdsweep --corner X` at each crossing, on commit 29659ff (the detector
cells of the CI run of 1f42290), schematic, once each, nominal devices. The pd bench's flip
point and the PFD's up and dn widths at the flip, then the pdsweep bench's sweep of the skew
over a whole reference period in both of the PFD's branches.

| figure | ss_cold | ff_hot_low | ff_res_high | ss_res_low |
|---|---|---|---|---|
| pd offset_ps (flip skew) | 29.2 (-29.2) | 23.2 (-23.2) | 20.8 (-20.8) | 20.0 (-20.0) |
| up and dn widths at the flip, ps | 149, 184 | 110, 142 | 97, 125 | 136, 161 |
| pdsweep disagree_ps | 4,965 | 0 | 0 | 0 |
| points that disagree, of 54 | 1 | 0 | 0 | 0 |
| clock_high_ps | -4,703 (misread) | 1,208 | 1,089 | 1,577 |
| sign_settle_ps | 390 | 240 | 211 | 330 |
| CPU minutes, pd and pdsweep | 0.69, 1.80 | 0.69, 1.60 | 0.67, 1.65 | 0.67, 1.57 |

The flip point stays within 30 ps of zero everywhere, far inside the 100 ps row. At ss_cold
the PFD's reset pulse is 149 to 184 ps wide, over the plan's 80 to 150 ps as at ss_hot
(pending row pfd-reset-ss).

At ss_cold one point of the sweep disagrees: branch 0 (ref first), fb 5 ns late. Its
measures show dn already high before that point's ref edge (dn's fall read 4.9 ns before
its rise, up only 167 ps wide at ref), so the PFD entered the point in the fb-first branch
and the point's fb edge set dn again, which the retiming flop reads as early while the
bench's PFD class reads late. The clock-high figure is read from the same wrong pair. Every
other point of both branches agrees. Whether the stray dn comes from the bench's preparation
cycle at ss_cold or from the PFD itself was not found; the case stays listed on the
crossings row.
