# Bias start-up pull-up drew 0.73 uA

Cause: the start-up node's weak pull-up (pfet W=0.42 L=15) had its gate on vss, so it ran at
Vsg = 1.8 V: 0.73 uA for as long as the core runs, about 5% of the 15 uA standby budget (its
current at Vsg = 1.0 V, 16 nA, had been taken as its running current).

Fix: its gate goes to n1, the core's NMOS gate: fully on while the core is dead (start-up
unchanged, about 3.9 us from a supply ramp at all three corners), and at Vsg ~ 1.17 V once
the core runs. Bias supply current in standby fell from 4.72 to 4.06 uA at tt (operating
point of the bias bench).
