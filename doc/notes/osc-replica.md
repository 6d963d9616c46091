# osc: replica-biased tail was bistable

Cause: the first txpll_ring put a replica of the input device (gate at a replica load's
common-mode level) in series above the itail mirror reference, with the replica load's sink
mirrored from itail. That loop has positive feedback: more V(itail) sinks more replica-load
current, lowers the replica's gate and starves the series device. The operating point found
had V(itail) at 42 V (ideal source) and the tails at their maximum; with a real PMOS source
it would sit at vdd with the ring stuck.

Fix: the reference XMD keeps its gate on itail, and its drain is held at the replica's
pair-tail voltage by a follower (XMC) whose gate is the replica stage's output. The replica
is a whole stage at its balance point, biased from the tail gate line like the four ring
stages, so its current does not depend on the follower. A higher replica current only lowers
XMD's drain a little, which changes XMD's current through its output conductance alone, so
there is one operating point. At wake the replica is off, its output sits near vdd and XMC
is fully on, so itail is a diode from the first instant.
