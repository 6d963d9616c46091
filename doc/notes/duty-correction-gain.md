# duty: first correction to 600 MHz fell 1 to 1.6% short

The duty bench moves each mismatch sample from the corner's preset to a 600 MHz ring. In
its first form the correction took the ring's gain as the model bench's figure in ppm of
600 MHz (24.06 kHz an LSB at tt, 41.88 at ff_cold). In design-time runs of the deck alone on
the corner headers (schematic, netlists of 396ab5f), tt sample 2 went from 535.98 MHz to
590.49 MHz (band 13 code 1106 to band 16 code 1646) and ff_cold sample 5 from 531.39 MHz to
593.28 MHz. Each needed a second correction, which cost 6 to 13 ns more transient.

Cause: the ring's gain follows its own speed. A sample that is slow at the preset is slow
at every current, so its gain in Hz an LSB is lower by about the same share. The moves
read 20.5 kHz an LSB at tt sample 2 and 37.8 at ff_cold sample 5, 15% and 10% under the
figures at 600 MHz but 38.2 and 71.1 ppm of the samples' own frequencies, within 5% of the
fit's 40.1 and 69.8. The rule is not exact, since ff_cold sample 3 (624.67 MHz at the
preset) moved 36.5 kHz an LSB, 16% under 69.8 ppm of its own frequency, and needed a second
correction.

Fix: the first correction takes the gain as the fit's ppm of the sample's own frequency.
Every reading is now taken from the last whole ckdiv periods before the pause, so a reading
after a correction needs one period and its slot is 12.5 ns rather than 13. The same two
samples then reached 598.80 and 601.32 MHz with one correction. In the signoff sims of
e0dcd9e, 26 of the 30 samples at tt, ss_hot and ff_cold needed one correction, ss_hot
sample 4 none, and three at ff_cold two or three. clk_out's largest error from 1.2 GHz was
0.28%, 0.30% and 0.25% at tt, ss_hot and ff_cold.
