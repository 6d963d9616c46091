# osc: replica-biased tail was bistable

Cause: the first txpll_ring put a replica of the input device (gate at a replica load's
common-mode level) in series above the itail mirror reference, with the replica load's sink
mirrored from itail. That loop has positive feedback: more V(itail) sinks more replica-load
current, lowers the replica's gate and starves the series device. The operating point found
had V(itail) at 42 V (ideal source) and the tails at their maximum; with a real PMOS source
it would sit at vdd with the ring stuck.

Fix in this cut: a plain diode reference (XMD) and mirrored tails. The replica-biased tail of
the specification is still owed: a replica that holds the reference's drain at the tails'
drain voltage needs a sink that does not depend on itail (or an amplifier), and a start-up
check at every corner.
