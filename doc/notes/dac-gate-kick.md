# Band steps uneven in the stepped tune run: switched-off DAC units kicked the mirror gate

Seen: the first stepped tune run (bench/tune.sp at tt, one band every 8 ns, code 0) gave band
steps from +1.3% to +10% and a falling step from band 16 to 17; the largest steps came at the
major carries (3 to 4, 7 to 8, 15 to 16) and the step after each was small. The same DAC
at its operating point, band by band (op only, into a diode-connected NMOS), gave a straight
3.85 uA a band, so the static DAC was right and the transient was not.

Cause: a unit whose bit went low was simply switched off, so its drain rose from about
0.8 V to vdd and pushed charge through its gate overlap and its changing gate capacitance
into the filtered mirror gate (gp, 200 kOhm and 8 pF); a unit switched on pulled it back.
The gate recovers only with the filter's 1.6 us time constant, so each band read the
previous bands' kicks. The same happens in the loop whenever the code's upper bits change.

Fix: every band and code unit is steered (txpll_dac): with its bit low an NMOS switch sends
its current into a dump diode sized as the ring's tail input, so each unit stays at the same
drain voltage and current whatever the code, and only the switches' own charge moves. The
stepped tune run then gives steps of 3.8 to 4.7% at tt with no carry pattern. Cost: the DAC
draws its full scale (about 190 uA at tt) whenever en is high. In standby both switches of
every unit are off, so the wake still kicks the gate.

Wake: the band, base and ip_ref units must stop in standby (their current is far over the
standby budget), and a unit that stops or starts moves its gate charge, so en always kicks
gp. The filter is now bypassed by a self-timed one-shot inside the cell (txpll_dac, XRD and
XCD with an exclusive or, about 0.3 us after either edge of en): XSF lifts XCF off gp and
XSW ties gp to the diode, so the kick lands on the units' gates alone and the diode brings
them back, while XCF keeps the settled voltage. The code array and its reference run in
standby instead (about 12 uA at tt, all steered to the code dump), so gc is never moved by
en. The first dac bench run at tt did not yet show the wake within 30 LSB (see the dac
bench's wake_error_lsb); the residual is open (the note on the wake error).
