# The benches' kit buffers from their extracted layouts

Run: signoff sims of the pump and wake benches at tt, ss_hot and ff_cold with every kit cell
of the detectors and their drives extracted (`parasitics = "c"`), buf_2 among them; the
pump bench's charge run repeated alone at tt and ff_cold at several maximum steps.

Failure: the pump bench read pump_charge 7,280 ps at ff_cold. In its 140 ns charge run at a
50 ps maximum step the PFD fired a second up pulse 0.5 ns after the first pair's reset and
held it for 19.5 ns. At 10, 20, 30 and 40 ps no second pulse came. At tt the net charge read
16.6, 18.5, 10.7 and 32.1 ps at 5, 10, 20 and 50 ps, so the 50 ps step was not converged
either. The wake bench stopped at ss_hot with one delay cell on en: "Timestep too small" at
11.95 ns, ref's falling edge, under signoff's start-up settings (ngbehavior hsa, KLU, trtol
7). The same deck with a plain buf_2 ran to its end.

Cause: the charge run's step was set at tt with plain buffers, where 50 ps read within 1 ps
of 10 ps. The extracted buf_2 on the reference's edge left the wake deck's time-step control
with no step that converged.

Fix: the charge run at a 10 ps maximum step. buf_2, which stands for the logic's outputs and
the benches' sources and is not part of the IP, stays the kit's netlist; the detectors' own
kit cells and their loads keep their extracted layouts.
