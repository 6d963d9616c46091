# The model entered tracking at another gear than the logic

What failed: the loop model started tracking at gear 9 (64 LSB a step, its own G_TOP), while
the logic starts at gear 7 (16 LSB, rtl/txpll_integ.sv). The settling run's length and
`make loop`'s duration are taken from the model's lock, so both were set by a loop that
slews four times faster than the logic does.

Cause: the model carried its own copies of the integral path's constants (G_TOP, ACC_MAX and
the floor gear) and the RTL's entry gear was lowered after the relock study without them.

Fix: model/loop.py reads ACC_MAX and G_TOP from their localparams in rtl/txpll_integ.sv, the
accumulator's width from its declaration and the floor gear from the comparison that stops
the halving. A text without one of them, or with ACC_MAX too wide for the accumulator, stops
the model with the file's name and the missing item. tests/test_model.py feeds edited copies
of the RTL text to the reader and checks that the constants follow them.

With gear 7 the model, on the typed-in corner of tests/test_model.py (code 1200 at lock,
freeze 4, 1 ns step at cycle 31), locks from codes 1150, 1195, 1250 and 1400 at cycles 74,
74, 86 and 80, against 92, 92, 95 and 101 at gear 9: the preset lies within a few tens of
LSB of the lock code, where the smaller step overshoots less. The corners' own figures
(settle_model_lock_us, model_whole_end_us) are printed by the loop bench.
