# The model against the ten-cycle transistor run drifted off by the ring fit's offset

What failed: model_agreement against the transistor run read 28.1% at tt and 67.2% at
ss_hot in the clean-clone CI run of b08bad4 (loop bench, schematic). At ss_hot the run's
phase error went 197, 247, 267, 269, 261 ... 229 ps over the ten cycles and the model's 197,
176, 143, 111, 84 ... 29 ps.

Cause: the model's ring curve is fitted to the tune fixture's ring runs, and the transistor
deck's ring at the same band and code runs 0.06% (tt) to 0.22% (ss_hot) away from it (the
run's ring_error_pct). At 600 MHz, 0.22% is 1.3 MHz, or about 44 ps of fb a reference cycle,
the size of the whole disagreement.

Fix: the comparison anchors the model's ring (model/loop.py anchored) at the pre-run's ring
frequency, which is the same transistor deck at the same band and code with v_p at vref: the
curve is scaled at that point and keeps its fitted gain. A 30% ring-gain error still reads
above 20% after anchoring (tests/test_model.py). Replaying the CI run's own waveforms and logic
dumps through the bench's comparison (no new simulation; before the change the replay gave
the CI's 28.1% and 67.2% exactly) gave 9.6% at tt and 14.9% at ss_hot; the run at ff_cold had
no transistor run to replay. The loop bench of commit f1a0067 at tt in a clean clone
(`signoff sim`) then read model_error_transistor_pct 9.634 and model_agreement 9.634% (met).

Still open: against the settling run at ss_hot the model reads 216.7%. After the 1 ns step
the run's phase error crossed zero and peaked at 82 ps, inside the 100 ps band from cycle 6,
while the model's peaked at 142 ps and stayed outside until cycle 19. The settling run's
oscillator integrates a quadratic fit of f(I) whose worst residual at ss_hot is 0.95%
(ring_fit_error_pct), and the model uses its own curve of the same points, so the two rings
differ there as the model and the transistor deck did; an anchor at the settling run's own
oscillator is the next thing to try.
