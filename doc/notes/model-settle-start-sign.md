# The model's settling start read the sign of the edge before

Seen: the loop bench's settling run at ff_cold (schematic, behavioural oscillator and
divider, 1 ns reference step) read 46.2% against the model, where tt read 17.9%. From the
step the run's code fell 16 LSB a cycle (gear 7) to 999 and turned, while the model's fell
8 LSB a cycle (gear 6) from 32 LSB higher. The model's overshoot after the step was 103 ps
against the run's 251 ps.

Cause: the model starts from the logic's state dump at the last edge before its start
(edge -1) and took that line's sign and valid as the sign read by its edge 0. A dump line
holds the sign its own edge read, so the model's edge 0 integrated edge -1's decision
again. At ff_cold edge -1 read sign 1 (still frozen) and edge 0 read sign 0. The model
moved the accumulator up one gear-7 step, saw a reversal at edge 1 and dropped to gear 6,
while the run had no sign history at edge 0 and stayed at gear 7. At tt both edges read
sign 0, so that comparison was not affected.

Fix: the model builds a start from two dump lines with start_from_dump. The registers and
the freeze count come from edge -1's line, and sign and valid from edge 0's own line. The
loop bench's settling comparison is to build its start with it.

Result (model against the recorded settling runs, replayed from their waveforms and state
dumps with the start so built, no new simulation):

| corner | before | after |
|---|---|---|
| tt | 17.9% | 17.9% |
| ff_cold | 46.2% | 11.1% |

At ff_cold the model's codes then follow the run's edge for edge (1079 down to 999 and back
up by 8), and the phase reads -1074, -580, -180, 61, 190, 235 and 236 ps from the step
against -1138, -589, -156, 108, 225, 251 and 240 ps in the run.

Both runs still carry the bias and DAC wake of the start sequence at the model's start.
The tail current less g_prop (v_p - vref) stood 1.15 uA (tt) and 0.74 uA (ff_cold) above
the DAC's static current, decaying with about 35 and 30 ns. Carried into the model's start
as a decaying current, it read 18.6% at tt and 12.9% at ff_cold and moved the phase before
the step past the run's, so it was not taken into the model.
