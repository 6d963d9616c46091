# duty: XOR edges too slow at ff_cold

The first duty bench runs (schematic, one nominal sample a corner, the loop's preset band and
code) read clk_out's pulses at 45.4 to 54.4% at ff_cold, 48.5 to 51.6% at tt and 48.0 to
52.0% at ss_hot. Ten mismatch samples at ff_cold reached 43.4% and 57.2%, outside the rows'
45 to 55%.

Cause: the XOR stacks (0.5 um NMOS, 1 um PMOS, two in series) drove the output buffer's
gate, the wires and their own drains, about 17 fF, with edges of 100 to 200 ps. With edges
that slow, two delay differences grow into the pulses. The XOR's rise was about 30 ps slower
than its fall at ff_cold and no slower at ss_hot, which moved every high pulse by -2.8% and
+1.7% of the period. The edges set by the pass-gate inputs and those set by the complement
inverters' outputs also parted by about 30 ps at ff_cold, so the two high pulses in a ring
period alternated 48.9% and 45.4%. The duty buffers' own outputs were 51.2 to 52.2%, which
only moves the low pulses against each other.

Fix: every XOR device, the pass gates and the complement inverters are twice as wide
(XOR 1 um NMOS and 2 um PMOS, pass gates 1 um, inverters 2/1 um). Four sizings were tried on
the nominal deck (schematic, duty bench's deck with the half adder edited).

The pulses of each sizing are given below, as the shortest and longest pulse in %.

| sizing | ff_cold | tt | ss_hot |
|---|---|---|---|
| first cut | 45.40 to 54.43 | 48.45 to 51.60 | 48.04 to 52.00 |
| XOR twice, pass gates and inverters as before | 47.85 to 51.66 | not run | 46.87 to 53.69 |
| XOR, pass gates and inverters twice (taken) | 47.60 to 52.68 | 49.53 to 50.67 | 48.69 to 51.91 |
| as taken, pass gates 1.5 um | 46.73 to 52.58 | not run | not run |
| as taken, pass gates 0.75 um | 48.08 to 52.94 | not run | 48.01 to 53.32 |

Smaller pass gates help ff_cold and flip the alternation at ss_hot, so the 1 um gates give
the smallest worst case over the corners.

With the half adder taken, ten mismatch samples a corner (duty bench, `signoff sim` of
adde638 with the edge fix of bb3c4e1, schematic) read 47.04 to 53.66% at tt, 46.40 to
53.70% at ss_hot and 45.79 to 55.32% at ff_cold, so one ff_cold sample still missed the
55% row by a long low pulse. The high pulses at ff_cold sit about 1.5% short of the low
ones on the nominal deck, against 0.9% long at ss_hot. The output buffer's NAND pull-up
XMAP1 was narrowed from 2.5 to 2.25 um, which delays clk_out's fall and lengthens every high
pulse. On the nominal deck 2.0 um moved the highs by +1.0% at ff_cold and +1.6% at ss_hot,
and a 2.4 um XOR pull-up by +1.3% and +3.0%, so the smaller step of 2.25 um was taken.

The pulses of the taken cells over ten mismatch samples a corner (`signoff sim` of 2db3f86,
schematic) are given below, as the worst sample's shortest and longest pulse in %.

| corner | shortest | longest | ring over the samples |
|---|---|---|---|
| tt | 46.38 (sample 6) | 53.81 (sample 6) | 526 to 682 MHz |
| ss_hot | 45.55 (sample 6) | 54.55 (sample 6) | 523 to 677 MHz |
| ff_cold | 46.14 (sample 6) | 54.90 (sample 8) | 529 to 674 MHz |

Both rows are met, with 0.55% and 0.10% to spare. The stretch rows (47 to 53%) are not:
9 and 11 of the 30 samples fall outside. The spread comes from mismatch more than from the
corners. Over the samples the duty buffers' outputs run 49.6 to 53.2% and the phase between
s1 and s2 86.6 to 95.2 degrees, against the plan's +-0.5% for each buffer and for the tap
phase. The samples' rings also run 12% either side of 600 MHz at the preset, and the
samples near 680 MHz give the widest pulses, because the same delays take a larger share
of a shorter period.
