# Detector bench: transient aborted at a reference edge

Run: the pd bench (PFD, pump and retiming flop, skew bisected within one run) through
`signoff sim ... pd --corner tt --samples 0`, schematic, nominal devices, every step a
41.8 ns transient with a 5 ps maximum step.

Failure: at the step with fb's source 12.5 ps after ref's, ngspice stopped the transient at
22 ns, ref's second rising edge: "Timestep too small; time = 2.2e-08, timestep = 6.25e-24:
trouble with node vlo#branch". The measures of that step then failed, and the search read a
stale level for it. The same deck alone, with only that step, failed the same way with the
default maximum step (5 ps) and ran with a 10 ps maximum step. Cause, as far as was seen:
ngspice's step control at a source breakpoint with a 5 ps maximum step; the node named (the
static low setting's source) is not the cause, only where the error was largest.
Whether it also occurs at other step sizes was tried only for 2, 10, 20 and 50 ps at tt.

Fix: the search runs with a 20 ps maximum step and the run at the flip point with 10 ps.
At tt the flip at the PFD's ports came out at 10.92 ps (20 ps step) and 10.88 ps (50 ps
step), and the port skew at the same source skew at 10.82 ps (10 ps step) and 10.86 ps
(2 ps step); up and dn widths move by 3 ps between the 20 ps and 10 ps steps and by under
1 ps between 10 ps and 2 ps, hence the finer step at the flip point.

Open: no step size is shown free of the abort at every corner and sample; a run that meets
it fails (ngspice error), it is not read as a figure.
