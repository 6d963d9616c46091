# Transistor run: ring count missed from a stale hand preset

What failed: a design-time transistor run at tt (bench/transistor.py, band 9, code 1057,
v_p at vref, hand-made TRACK state at the floor gear) gave 11.41, 11.58 and 11.76 ring
cycles in its first three reference cycles, so the count check failed
(locked_transistor = 0). The proportional path then pulled the ring to 12.00 cycles by the
sixth cycle, with up pulses 2.6 ns wide and fb 2.5 ns late.

Cause: the code came from a tune fixture point taken an hour earlier (band 9: 1.193 GHz at
code 1024 and 1.232 GHz at code 1200). The DAC and pump cells changed in between, and the
run's own fixture point gave 1.139 GHz at code 1057, 5% below 1.2 GHz. The pre-run agreed
with that fixture point within 0.09%, so the ring in the whole deck was not at fault.

Fix: a hand-made state takes its band and code from fixture points of the same cells, made
just before (build-folder preset script: three bands at code 1024, then the nearest band at
codes 1024 and 1536). Band 10, code 1281 then gave 12.04 to 12.00 cycles and
locked_transistor = 1 at tt. In the loop bench the state comes from the settling run's
dump, which is made from the same cells in the same run.
