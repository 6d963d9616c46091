# Tracking's band step: the code equivalent of a band

A band step in tracking moves the accumulator by BAND_CODE_LSB the other way, so that the
ring's tail current stays put. The current a band adds over the code's LSB is 3.45 uA / 5.1
nA = 676 at tt, 2.63 uA / 3.2 nA = 822 at ss_hot and 4.37 uA / 7.2 nA = 607 at ff_cold
(dacop bench). The tune bench's band table (CI run of 99e7f5c, schematic) agrees at the
bands where each corner locks: from 620 to 757 LSB at tt (bands 14 to 17), 787 to 851 at
ss_hot (18 to 20) and 573 to 685 at ff_cold (9 to 12), reading the step between bands at
code 0 and at 2047 against each band's code span.

BAND_CODE_LSB is 714, the middle of 607 and 822, so the step leaves at most 108 LSB for the
integral to take up: 38 LSB at tt, 108 at ss_hot (the ring faster after a step up) and 107
at ff_cold (slower). The gear goes back to G_TOP with the step, so the residual is slewed
at 16 LSB a cycle and not at the floor's 1/8 LSB. Because lock is held through the step but
the residual moves the code past the lock window's 8 LSB, the next window can fail and drop
lock until the code settles.
