# Ring noise kicks gave the model double fb edges

Seen: the first loop model, run at tt with the ring's noise on (4.19 ps rms a reference
cycle, seeded), read a limit cycle of 4,340 ps rms where the same run without noise read
0.74 ps, and no case with noise locked.

Cause: the model found each fb edge as the ring's phase crossing the next whole number above
its present value. An edge sets the phase to that whole number exactly, and a negative noise
kick at the next reference edge could then put the phase just below it again, so the same
edge was found twice: a cycle slip that the proportional and integral paths then chased.

Fix: the model keeps the number of the next fb edge as its own state and advances it only
when an edge is found, so a kick in either direction moves the edge in time and never adds
or removes one. With the fix the tt fit reads 5.7 ps rms with noise and 0.72 ps without
(model, design-time run at tt with the block runs of bench/blocks.py).
