# The kit's p-device at L 0.15 has a gm/ID hump

Seen: sweeping sky130_fd_pr__pfet_01v8 at L 0.15 um (tools/sizing.py, tt), gm/ID falls to
14 /V at |VGS| 0.37 V, rises again to 15.1 /V at 0.57 V, then falls as usual. Above 15 /V it is
reached only below 0.1 uA/um, where leakage sets gm/ID; at ss_hot even 12 /V is reached only
at 0.026 uA/um.

Cause: the kit's short-channel p-device model (its threshold and subthreshold fit at minimum
length), not the sweep: the same sweep of the n-device and of the p-device at L 0.3 and longer
is monotonic.

Fix: tools/sizing.py's lookup refuses points on the rising branch and below 0.1 uA/um, and
tools/README.md tells cells to use L 0.3 or longer for a p-device above gm/ID 14. Its
monotonic check is applied only below 10 /V, where the hump does not reach.
