# Retiming flop against the PFD's branch

Run: whole transistor loop at tt, band 9, code 700, from a hand preset (the design review's
runs), and the pdsweep bench on the cell that replaced the first one.

Failure: the first retiming flop sampled fb's level at ref's rising edge, a decision of its
own beside the PFD's. With fb 8 ns after ref it read "late", while the tri-state PFD, entered
with fb's edge first, held the other branch and read the same skew as fb 12 ns early. In the
loop the first fb edge after pen came 1.7 ns before ref, dn was then 11 to 15 ns wide every
cycle and the sign "late" every cycle: the proportional path slowed the ring while the
integral ran the code to 2047. Cause: two detectors, each right within half a period of its
own zero, and only one of them with the PFD's memory of which edge came first.

Fix: the sign is now the PFD's up sampled at dn's rise, so both paths follow the same event
order at every skew. dn lasts only the reset pulse whenever up leads (90 to 165 ps over the
corners), shorter than the kit's dfxtp_1 needs as clock-high (0.38 ns at the ss_100C_1v60
table), so the sampling clock is a one-shot that dn's rise sets and three dlygate4sd3_1 cells clear,
and up reaches the flop through the same maj3 input as dn, held high while the clock is
high. A valid bit is set by every decision and cleared while pen is low. Both are resynced
on ref's fall.
