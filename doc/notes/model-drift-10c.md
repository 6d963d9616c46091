# A 10 C rise moves the ring by about 6% at a fixed code at tt

Seen: the loop bench's ring runs (bench/loop.py ring_runs, the tune fixture, band 8 to 10 at
codes 512, 1024 and 1536), made for the model's fit at tt, read band 9 code 1024 at 609.3
MHz and 113.5 uA at 27 C, and 648.3 MHz and 116.6 uA at 37 C: 6.4% faster for the same
code, about 1,300 LSB of code. The plan's relock case assumes a 10 C drift of about 200 to
250 LSB, and search leaves the code at least 2.5% from a rail for it.

Cause: at equal tail current the ring itself runs about 3.5% faster at 37 C (the fitted
single curve moves by 658 LSB of code), and the DAC's tail current rises by about 2.7% with
it. The model's fit carries the ring's part; the DAC is measured at the corner's temperature
alone, so its part is not in the model's drift figure.

Fix: not made. A drift of that size does not fit in the code's margin from its rails, so a
relock after 10 C at tt would need the band step that tracking is to make before a rail.
The ring's and the DAC's temperature coefficients are to be checked against each other (the
ring's tail mirror and the bias), and the model's relock study run again on the measured
drift once they are.

The loop bench now reads this drift at held settings, each temperature its own transient
from its operating point, as the row ring_drift (loop-ring-held): 5.20% at tt at band 12
code 1024, where the stepped reading of the same band and code gives 5.36%.
