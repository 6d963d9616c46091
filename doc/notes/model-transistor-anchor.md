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
while the model's peaked at 142 ps and stayed outside until cycle 19.

A design-time loop bench at ss_hot (`bench/loop.py --loop --corner ss_hot --settle-only`,
schematic; preset band 6, code 616; settling run locked, 20.9 ps, -60.7 dBc, model error
216.7% again), replayed against the model from its own logs, shows two causes:
- The tail current still drifts after the wake. At the step (0.8 us) the run's tail current
  was 106.24 uA at code 632 to 640, and 1.6 us later 106.12 uA at code 657 to 660: the
  integral path tracks a fall of about 0.12 uA (27 LSB) that the model, with a static DAC,
  does not have (loop-settle-wake). Over cycles 9 to 13 after the step the run's frequency
  error fell faster than the model's, and the model's phase error ran 18 to 56 ps above the
  run's with the two codes equal cycle for cycle.
- The retiming flop flips about 20 ps from zero skew (the run settled at a mean of -20.9 ps;
  the pd bench's flip skew in the CI run of 26242df was -17.6 ps at ss_hot, -19.5 ps at tt
  and -19.6 ps at ff_cold), and the model's sign flips at zero. A trial model with a flip offset of -20 ps reproduced
  the run's codes exactly through cycle 27 and its settled mean (-19.8 ps), and read 166.7%:
  the drift above remains. Scaling the model's ring to the settling run's own oscillator at
  the preset (a0 of its fit) read 150%.
Neither change was kept: the flip offset needs a measurement of its own in the block runs,
and the drift needs the DAC's wake transient in the model, which the relock figure needs
as well.
