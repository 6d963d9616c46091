# Lock dropped at a band step in tracking

Seen: the logic bench's band-step cases failed on the RTL that cleared lock at the first
failing window: a slow 40 C ramp that forces one band step dropped lock for 32 cycles at tt
and ff_cold and for 64 cycles at ss_hot, and a wake 202 LSB from a rail, which steps one
cycle after lock, dropped it for 32 cycles (logic bench, cocotb around the model on the
band table of the CI run of 99e7f5c).

Cause: a band step moves the accumulator by BAND_CODE_LSB (714) while the band unit is 676,
822 and 607 LSB at tt, ss_hot and ff_cold, so the integral is left 38 to 108 LSB to take up
at the entry gear (16 LSB a step). The window after the step holds that slew and the gear's
descent, over the 8 LSB span, and at ss_hot so does the next. The fb count stays clean.

Fix: lock is held through STEP_HOLD_WINDOWS (2) failing windows after a band step taken
while locked; a third failing window clears it, and the fb count and rail checks stay on
throughout. With it the four band-step cases pass and the bench reads 0 failures of 33.
The residual itself remains: a per-corner band step equivalent would need a measured ratio.
On the table of the present circuits the hold was too short at ss_hot, and STEP_HOLD_WINDOWS
is 4 and BAND_CODE_LSB 727 since (the note on tracking's band step).
