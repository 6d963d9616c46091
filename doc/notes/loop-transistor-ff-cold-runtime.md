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

Fix: open. gmin 1e-10 across every junction is within two orders of the code units' 3.66 nA
and is not taken into the product's benches without a check of the DAC's figures under it.
The next step is to find the floating nodes (an operating point of the deck without the
logic, then block by block) and give them a defined level, or to start the pre-run from a
stored operating point.
