# Run time of the whole transistor loop at tt

The whole transistor loop (bench/loop.py --loop: txpll_core on the kit's devices, the
logic's RTL under d_cosim behind 21 kit buffers, a kit buffer on the reference) is the
slowest deck of the project. Figures here are wall-clock minutes of one ngspice thread on
this machine (8 cores) while four to six other ngspice runs shared it; the run-time figure of
record is the one printed by the loop bench itself in CI (`loop_minutes`).

- First deck, 2.2 us (phase step at 0.5 us), every node saved, the DAC's switches driven by
  34 kit gates: not finished after 55 minutes, the bench's own limit (failed run).
- A 150 ns piece of the same deck with `rusage`: 7,582 accepted and 1,962 rejected time
  points (20 ps a point on average against the 33 ps maximum step), 3.5 Newton iterations
  a point, 3.2 ms to load the matrix once: about 155 s for 150 ns, so about 38 minutes for
  2.2 us on a quiet machine. The device evaluations are the cost; KLU instead of the
  default solver changed nothing (tried on the tune deck: 56 s against 53 s).
- What was changed for it: only the vectors the bench reads are saved (about 10% faster on
  the tune deck); the phase step comes on the second integration edge after the freeze
  (0.3 us) and the run ends at 1.7 us, since the behavioural runs settle by about 1.3 us
  (loop-behavioural-to-transistors); the DAC's 34 kit gates (136 transistors) became one
  inverter a bit (32), with the logic holding the DAC's inputs at zero while en is low.
- A behavioural oscillator with every other block on transistors ran past 55 minutes for
  2.4 us: the oscillator is not the larger part of the cost.
- The CI form of commit e3103a4 (signoff run, eight cores shared at first with the tune and
  pd benches, then by the two loops alone): 1.7 us took 78.2 minutes at tt and 66.8 at
  ss_hot, after about 5.5 minutes of ring runs each. The bench's limit of 80 minutes for the
  loop deck is therefore close at tt: the deck must get faster before it can serve.

## The two-run form

The loop bench now serves CI in the specification's two-run form (ring runs, block runs and
the model's fit, the settling run, ten transistor cycles). Design-time runs of
bench/loop.py at tt and ss_hot, with six to nine other ngspice runs sharing the eight
cores, gave these wall-clock minutes:

| part | simulated | minutes |
|---|---|---|
| ring runs, every band at mid code, then 3 bands x 3 codes at two temperatures and 2 operating points | 674 ns of the tune fixture | 9.3 (tt) |
| ring runs, every fourth band at mid code, the rest as above | 398 ns | 5.1 (ss_hot), 6.9 (ff_cold) |
| settling run, 50 ps maximum step | 3 us | 18.9 (tt) |
| settling run, 200 ps maximum step | 3 us | 9.1 (tt) |
| whole bench: ring runs 4.1, block runs and fit 1.4, settling run 8.9 (2.4 us), transistor run 13 | | 27.5 (tt) |

In the settling run with a 50 ps maximum step, 400 of the 455 time points a reference cycle
were taken at that maximum, away from every edge: with no 600 MHz waveform in the deck the
step is set by the edges of ref, fb, up, dn and the code, so the bench now uses 200 ps. The
band pass takes every fourth band and the top one and interpolates the preset band in log f,
since the band steps are close to geometric.

The two maximum steps were compared on the same cells at tt (band 9, code 693, 3 us, same
fit). Over the last 20 cycles the 50 ps run gave a mean phase error of 13.3 ps, a peak of
28.6 ps, a code span of 20 LSB and a spur of -61.6 dBc; the 200 ps run gave 0.0 ps, 28.0 ps,
7 LSB and -58.3 dBc. Both runs were still tracking a drifting tail current (loop-settle-wake),
so part of the difference is where each stopped in that drift; a check of fb's edge timing
at 200 ps against a finer step, with the drift gone, is still to be made.
