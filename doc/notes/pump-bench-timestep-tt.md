# Pump bench: no figures at tt on the new DAC reference

Seen: with the bias whose DAC reference falls with temperature, the pump bench at tt stops
on ngspice's "Timestep too small" in its flip search (signoff sim of 24f2e41 and of the
merged tree 90bbb28, schematic). Of its twelve transients, the one at skew 0 at the sources
failed at 22.0 ns (ref's second rise), and every one from -106 ps upwards failed at an input
edge (12, 19.5, 21.9 or 32 ns), with the trouble put on the bit sources' branches (vhi, vlo),
the bias's start-up nodes su and sy or XMSL2's drain. The operating point itself is found
only by true gmin stepping ("Dynamic gmin stepping failed"). The same deck on 8f7f17e, the
tree before the bias was merged, runs without a failure and flips between -18.36 and
-17.97 ps at the sources. ss_hot and ff_cold run, and the loop bench's flip run, the same
deck at the preset band and code, runs at tt (model_flip_ps -17.23).

Tried, none of which removed a failure at tt: a 10 ps maximum step, method gear, rshunt
1e12, trtol 1, looser abstol, vntol and chgtol, 50 fF on the start-up nodes sx, sy and su,
and 130 fF on the reference's PMOS gate pc (design runs, schematic).

Cause: not isolated. The failures follow the new reference (its follower XMC2 and the 1:1
PMOS mirror around XMC1, started through XMSL2), whose operating point needs gmin stepping
in this deck, so a loop gain close to one at its operating point is suspected.

Fix: not made. The row pump_charge stays open at tt with no figure (signoff/pending), and
the reference's loop gain is to be measured and the reference re-sized so that its
operating point is found without gmin stepping.
