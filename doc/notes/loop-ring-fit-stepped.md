# The core's ring sits 0.4% from the fitted oscillator at ss_hot

What failed: the project row ring_error (the transistor run's pre-run ring, v_p at vref,
against the settling run's fitted oscillator at the same band, code and tail current, at
most 0.3%) read 0.405% at ss_hot (loop bench, `signoff sim`, schematic). The core ran slow:
597.66 MHz against the fit's 600.09 MHz at band 6, code 659, which the transistor run's
correction then moved by 76 LSB.

Cause: the fit that the settling run's oscillator integrates is a quadratic f(I) over the
ring runs' stepped points (each setting read 2 ns after a 12 ns step) and the preset band's
held operating points together. At ss_hot a stepped point runs well below the held point
at the same tail current, so the stepped points are not on the ring's static f(I). The ring
runs of that bench, replayed from their own waveforms (no new simulation):

| band | code | tail current (uA) | held (MHz) | stepped (MHz) | fit (MHz) |
|---|---|---|---|---|---|
| 6 | 1536 | 110.10 | 629.51 | 620.98 | 626.69 |
| 7 | 1536 | 114.10 | 659.58 | 648.88 | 654.89 |
| 8 | 1536 | 118.07 | 690.70 | 678.57 | 684.16 |

The tail current of a stepped point agrees with the held one within 0.01 uA, so the ring's
own bias (its replica and tail mirror) is what has not settled 2 ns after the step, and the
fit's worst residual is 0.95% (ring_fit_error_pct). The same runs read the stepped code gain
26% below the held one (code_gain_error_pct).

Fix: not made here. The ring runs belong to the drift row's work, which reads every setting
held from its own operating point (the design review, F3); the fit taken from held points
alone is expected to bring the core within the row. The row stays pending with its figure
until a loop bench on held ring runs shows it.

Held ring runs did not close the row. With every fit point held from its own operating
point (ring_fit_error_pct 0.061% at ss_hot), the CI run of f00a730 read ring_error 0.679% at
ss_hot, the core again slow (595.96 MHz against the fit's 600.03 MHz at band 6, code 598;
correction +127 LSB), and 0.100% at tt and 0.066% at ff_cold. So the stepped points were not
the cause at ss_hot. What remains differs between the two decks: the fit's points come from
the tune fixture (oscillator core with the divider's input and the output buffers as loads,
pump at rest), the pre-run from the whole core deck (the divider itself switching, pump,
detectors and the logic's buffers). Which of these slows the core at ss_hot is not yet
isolated; the row stays pending with that figure.
