# osc: standby paths

Cause 1: the ring's minimum PMOS beside each diode load was meant as a standby pull-up but
had its gate on the inverted enable, so it was on while running and off in standby; the
tuning curve and the duty sizing were measured with it on. Gating it the intended way made
the ring run at 1.6 GHz at 112 uA (tt).
Fix: the gate is tied to vss. The device is an always-on part of the load (it keeps the low
level up) and holds the outputs at vdd in standby.

Cause 2: txpll_dutybuf pulled MB's drain low in standby while its inputs (the ring outputs)
sit at vdd: current ran from vdd through MA or MB and the input pair into the pull-down,
about 150 uA a buffer.
Fix: MA's and MB's drains are pulled to vdd in standby (out high); the osc then draws 40 uA
in standby with the bench's 20 uA still forced into ib_buf, which the bias cuts in standby.
