# Pump bench: the net charge at ff_cold against the time step

Run: the pump bench's charge run alone at ff_cold, schematic, nominal devices, final delay
cells, with fb's source 15.43 ps ahead of ref's (the flip the bench's own search found),
and only the maximum time step changed.

| maximum step | charge over I_p, signed | up width less dn width, second pair |
|--------------|-------------------------|-------------------------------------|
| 50 ps        | -26.1 ps                | -14.6 ps                            |
| 10 ps        | -25.0 ps                | -25.9 ps                            |
| 5 ps         | -22.6 ps                | -25.8 ps                            |

Failure: with the earlier delay cells the bench read +1.8 ps at ff_cold at a flip of
-15.04 ps; with the final cells it read -26.1 ps at -15.43 ps, where 0.4 ps of skew
should move the charge by about 0.4 ps. The charge run's 50 ps step reads the pulse widths up to
11 ps off, and the charge 3.5 ps off the 5 ps run.

Cause: not found. The earlier finding that the pump adds about +37 ps near the flip with dn
first (the note on the pump's charge balance) is of the same size and also not understood.

Fix: none yet. The row is met at every corner (26.1 ps at ff_cold against 100), and the
bench keeps its 50 ps step, which reads within 3.5 ps of the 5 ps run here.
