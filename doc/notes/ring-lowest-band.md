# ring: lowest setting above 1.0 GHz once the mirror ratio held

Cause: the plain diode mirror ran the ring's tails at about 0.3 V of drain voltage against
the diode's 0.8 V, and they carried 8 to 10% less than their ratio (ring current over tail
units, schematic, tune fixture). The replica-biased tail restores the ratio, and with the
reference at four units band 0 code 0 ran at 1.15 GHz at ss_hot (schematic, tune fixture,
en high from t = 0, mean of the last 10 clk_out periods of 25 ns). The specification's lowest
output must be reachable at 1.0 GHz.

Fix: the reference XMD is five units of 2 um, so every tail carries 0.8 of its former share
of I(itail). Band 0 code 0 then runs at 0.91 GHz at ss_hot in the same run. The follower XMC
was widened to 16 um to stay at the pair's current density. The DAC's dump diode copies XMD
and must follow it.
