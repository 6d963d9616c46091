# ring: period after a wake 27% longer than from the operating point

Seen: the start bench at tt (`signoff sim`, schematic) on the low-threshold ring reads a
settled period of 1.115 ns from the operating point (band 0, code 0), but after en rises
from standby clk_out runs at 1.378 and 1.423 ns a period for the whole 800 ns, so no
start_ns is printed (the first ring: 14.1 ns).

Cause: not found. Both runs end with en high at the same band and code, so one of the
blocks on itail (the ring's reference loop, the DAC or the pump's gm stage, whose output
devices now sit at an itail of 0.55 to 0.72 V against 0.8 to 1.2 V before) has a second
operating point, or the operating point itself is not the one a wake reaches. The reach
figures of the design deck are read from the operating point and share the doubt.

Fix: open. The next step is to read itail's current by block (DAC, pump, ib_ring) after
the wake and at the operating point, as in the note on the pump's gm stage and the bias at
wake.
