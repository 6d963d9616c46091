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
