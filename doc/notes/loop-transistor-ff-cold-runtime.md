# Transistor run: the ff_cold pre-run far slower than at tt

What failed: the design-time transistor run at ff_cold (bench/transistor.py, band 14,
code 1024, hand-made state) had not finished its 58 ns pre-run after 13.5 minutes and was
stopped, with seven other ngspice runs sharing the machine. At tt the same pre-run took
about 3.5 minutes and the whole transistor run 15.8 minutes under the same load.

Cause: open. Band 14 was a guess, since three tune fixture points at ff_cold gave only
0.76, 0.85 and 0.95 GHz at bands 0, 3 and 6 (code 1024), so the ring may have run far from
600 MHz. Neither the time step count nor the ring's frequency of that run was read.

Fix: open. The run must be repeated from a fixture preset at ff_cold with rusage in the
control block, before the loop bench's 30 minutes a corner can be judged there.
