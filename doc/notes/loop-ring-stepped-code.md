# The loop bench's preset code read from stepped ring points

Seen: the first ring runs of the two-run loop bench (design-time form at tt, schematic, the
DAC of that day) failed with "band 9: the frequency does not rise with the code". Stepped
every 12 ns in one transient, band 9 read 593.9 MHz at code 512, 590.3 MHz at 1024 and
615.2 MHz at 1536.

Cause: the step from 512 to 1024 turns bit 10 on and bit 9 off, and that DAC's rising code
units took tens of nanoseconds to settle, so the 1024 point was read before its current had
arrived. The same fault made the first loop bench's code gain read low (design review, D1).

Fix: the preset code is interpolated from the preset band's outer codes, each run from its
own operating point as the tune bench takes them. The stepped points still serve the ring's
fit f(I), because each pairs its own mean tail current with its own frequency, and the
stepped code gain against the operating-point gain is printed as `code_gain_error_pct`. With
the repaired DAC the two gains at tt read 30.3 and 31.2 kHz/LSB of the ring (2.9%, schematic,
design-time run of bench/loop.py).
