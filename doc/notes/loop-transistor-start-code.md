# The transistor run started off its own lock code

What failed: in the CI run of b08bad4 the ss_hot transistor run's phase error went 197, 247,
267, 269, 261 ... 229 ps over its ten cycles and never came within 100 ps, yet it read
locked_transistor = 1, because that flag checked only the ring count, the correction's sign
and a quiet en and div_rst.

Cause: the run deposits the settling run's final logic state, whose code is the lock code of
the settling run's fitted oscillator. The whole transistor deck at that band and code runs
apart from the fit (0.22% from the tune fixture at ss_hot then), so the deck started with a
standing frequency error of about 44 ps of fb a cycle, which the proportional path holds as
a static phase error of a few hundred ps. Ten cycles at the floor gear (1/8 LSB a cycle)
cannot remove it.

Fix: the pre-run (same deck, v_p at vref, the deposited code) is compared with the settling
run's fitted oscillator at the same band, code and tail current (the fit at the current the
ring runs' operating points give at that code). That frequency error over the ring runs'
operating-point code gain, rounded to whole LSB, is added to the deposited accumulator and
code, so the counted run starts at the deck's own lock code. The transistor run's lock also
needs every phase error of its last five cycles within 100 ps. The correction and the ten
phase errors are printed at each corner, and tests/test_transistor_run.py holds a model run
with a ring 0.2% off the fit that reads locked 0 uncorrected and 1 corrected, and the E1
trace itself, which now reads 0.

Results (loop bench of d74116a, `signoff sim` at each corner, schematic). At ss_hot the pre-run's ring ran 0.405% slow
against the fitted oscillator (597.66 against 600.09 MHz at band 6, code 659), the deposit
was raised by 76 LSB to code 735, and the phase error went 194, 173, 127, 73, 40, 18, 0, -7,
-12, -16 ps: locked_transistor = 1 with the last five cycles inside 100 ps.

At tt the pre-run's ring ran 0.067% fast (600.57 against 600.16 MHz at band 12, code 792), the
deposit was lowered by 11 LSB to code 781, and the phase error went 199, 133, 65, 14, -19,
-26, -36, -47, -41, -40 ps. That run first read locked_transistor = 0 on the sign check, which
then asked that the accumulator's net move over the ten cycles follow the mean phase error:
the run starts 200 ps late and settles about 40 ps early, past the retiming flop's flip
point, so the accumulator went up four eighths and down five while the mean error was
positive. Every cycle's correction had the right sign. The check now asks, in every cycle
more than 50 ps off, for up wider than dn (or dn wider) and for the accumulator to move one
step that way on the next logic edge, which integrates that cycle's decision; the same run
then reads locked_transistor = 1 (three cycles checked). tests/test_transistor_run.py holds
this trace, and the same trace with one judged cycle moving the wrong way, which reads 0.

At ff_cold the pre-run's ring ran 0.043% slow (600.03 against 600.29 MHz), the deposit was
raised by 7 LSB, and the phase error went 205, 99, 15, -6, -19, -5, -10, -22, -18, -14 ps
(locked_transistor = 1).

The model against the ss_hot run first read 41.1%: it was anchored at the pre-run's code and
reached the corrected code on its own code gain, 27.8 kHz a LSB against the ring runs'
operating-point 32.1 kHz, so it placed the 76 LSB correction 0.05% short and drifted. The
comparison now anchors the model at the deposited code, at the pre-run's ring moved by the
correction at the operating-point gain, the same figures that set the correction. Replayed
on that run's own waveforms and logic dump (no new simulation) it read 10.1%, as the loop
bench of d74116a then did (10.12%).
