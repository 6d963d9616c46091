# The proportional step by a resistor ratio (attempt, not in this tree)

The proportional step is 0.336, 0.219 and 0.460 of f_ring at tt, ss_hot and ff_cold
(f_c 2.68, 1.74 and 3.66 MHz; the model bench's fits in the `.ci/run` of e0b5726,
schematic). The fits split it as alpha = S k g_prop R, with S the ring's relative gain
(0.81, 0.69 and 0.95), k = I_p / itail (0.067, 0.051 and 0.076) and g_prop R (6.21, 6.21 and
6.27). The gm stage is already close to a resistor ratio over the corners. The spread comes
from k, for two reasons. The ip_ref copies of W 0.42 L 8 give 0.80 to 1.13 of their nominal
share over the corners, and the base is copied as 16 units against its 10, so I_p follows
the band, not the DAC's current.

## Attempt

- ip_ref copies of W 1 L 9.7 of every unit, the base copied as its 10 units, so I_p is a
  fixed share of the DAC's current (1/10.7 of a band unit each, within 3% over the corners).
  W 1.5 L 12.5 tracked within 0.3% but doubled the copies' gate area on gp, and W 0.6 L 5.6
  left k 0.095, 0.091 and 0.094, so alpha moved 1.48 times (pump block runs, design-time,
  schematic).
- R_S as eleven strings of three units of R (xhigh poly w 0.35 l 3), so R/R_S = 11/3.
  g_prop R read 3.66 at R/3 and 4.50 at R/4 at tt.
- The larger copies' gates (427 um2 on gp, 165 before) broke the DAC's wake kick: the tail
  stood 7022 LSB high 20 ns after en at ss_hot, and the model relocked in 3.02 us there,
  because the fast ring drove the code 190 LSB the wrong way before the first reversal
  halved the gear. XKW at W 6 L 14 for the band units and 11.75 units of the copies' own size
  for the copies brought the tail to 179, -41 and -78 LSB 20 ns after en and 36, 4 and -3 LSB
  at 0.2 us at ss_hot, tt and ff_cold (model wake runs at the preset band, design-time,
  schematic).

On that tree (signoff sims of 392bdf9, schematic) the model bench read alpha 0.247, 0.226 and
0.275, f_c 1.966, 1.798 and 2.186 MHz and relock 2.12, 2.26 and 2.12 us at tt, ss_hot and
ff_cold; pump_charge read 36.6, 45.0 and 25.6 ps (signoff sim of 020cafe); dac_wake 4.64,
23.49 and 6.14 LSB; ring_start 17.03, 29.92 and 58.65 ns.

## Failure

In the `.ci/run` of 3f820bd the loop bench stopped at ss_hot on a ring run's operating point
("-3.6446e+154, 2 out of range for ^ in line b.xpump.xrs6b.x0.brbody"), and duty samples 4
and 7 at ss_hot printed the same error. The kit's xhigh poly cell makes its body a
resistor whose value is an expression in the voltage across it (a linear and a square term).
The likely cause, not yet shown in a run of its own, is that the strings' inner nodes, tied
only through resistors, wander far enough during the operating point's iterations at 125 C
for that expression to overflow. The run was stopped and the pump and DAC went back to the earlier tree.

## Next

R_S without inner nodes: eleven resistors of three times R's length in parallel (l 9, so
only the two end contacts differ from three units in series), with the same ip_ref copies
and wake kick, then the operating points at ss_hot in the loop and duty benches before the
band table is made again.
