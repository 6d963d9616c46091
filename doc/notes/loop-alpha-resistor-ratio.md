# The proportional step by a resistor ratio

The proportional step was 0.336, 0.219 and 0.460 of f_ring at tt, ss_hot and ff_cold
(f_c 2.68, 1.74 and 3.66 MHz; the model bench's fits in the `.ci/run` of e0b5726,
schematic). The fits split it as alpha = S k g_prop R, with S the ring's relative gain
(0.81, 0.69 and 0.95), k = I_p / itail (0.067, 0.051 and 0.076) and g_prop R (6.21, 6.21 and
6.27). The gm stage was already close to a resistor ratio over the corners. The spread came
from k, for two reasons. The ip_ref copies of W 0.42 L 8 gave 0.80 to 1.13 of their nominal
share over the corners, and the base was copied as 16 units against its 10, so I_p followed
the band, not the DAC's current.

## Fix

- The ip_ref copies are W 1 L 9.7, and the base is copied as its 10 units. I_p is then a
  fixed share of the DAC's current, 1/10.7 of a band unit each, within 3% over the corners.
  W 1.5 L 12.5 tracked within 0.3% but doubled the copies' gate area on gp, and W 0.6 L 5.6
  left k 0.095, 0.091 and 0.094, so alpha moved 1.48 times (pump block runs, schematic).
- R_S is eleven strings of three units of R (xhigh poly w 0.35 l 3), so R/R_S = 11/3. g_prop R
  read 3.66 at R/3 and 4.50 at R/4 at tt. At 11/3 the block runs read alpha 0.249, 0.226 and
  0.277 and f_c 1.98, 1.80 and 2.21 MHz with the fits' ring gain (`signoff sim` of the model
  bench on 020cafe, schematic). The rest of the spread is the ring's own S.
- The larger copies' gates (427 um2 on gp, 165 before) broke the DAC's wake kick. The tail
  stood 7022 LSB high 20 ns after en at ss_hot, and the model relocked in 3.02 us there,
  because the fast ring drove the code 190 LSB the wrong way before the first reversal halved
  the gear. XKW now balances the band units alone (W 6 L 14). XKWK and XKWH, 11.75 units of the
  ip copies' own size, balance the copies in their own bin over the corners. The tail then
  reads 179, -41 and -78 LSB 20 ns after en and 36, 4 and -3 LSB at 0.2 us at ss_hot, tt and
  ff_cold (model wake runs at the preset band, design-time, schematic). On that wake the model
  relocks in 2.26 us at ss_hot and 2.12 us at tt (model/relock.py on the 020cafe fits with
  the wake table replaced, model).

The ripple pole is R C_p and is unchanged (8.84, 7.04 and 11.62 MHz).
