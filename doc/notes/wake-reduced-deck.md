# Wake bench: the reduced deck

The wake bench wakes txpll from standby on a reduced deck and counts fb's edges in the five
reference cycles from pen's rise. The whole transistor deck with the logic's RTL under
d_cosim, which it replaces, took 14.1 CPU minutes a phase run for 575 ns and 5.6 more for
its band search, about 48 a corner (signoff sim at tt of 48702ee, on a loaded machine),
against a share of 8 core-minutes for the three corners.

## 1. Deck

The deck holds txpll_osc (ring, duty buffers and half adder), the divider, the PFD, the
retiming flop, the pump, the bias and the DAC, joined as in txpll_core with its wire loads.
The output buffers and their 50 fF loads are left out, and so is the logic. The pump stays
on the tail, driven by the PFD. Its 37 devices are under 4% of the deck's (about 960 at tt),
so its cost was not measured apart.

The run starts from the standby operating point (en low, div_rst high, band and code at
zero). The reference rises at 2 ns, the edge that takes the restart, and every 20 ns after.
The logic's outputs come from PWL sources through sky130_fd_sc_hd__buf_2 cells, each source
changing 0.95 ns after its ref edge (the logic clock's 0.6 ns delay estimate and 0.35 ns
for its flops, as in the loop bench's logic block) with a 50 ps edge. The table below gives
the order, which is the RTL's WAKE sequence.

| output | ref edge (k = 2 ns) | source changes at |
|---|---|---|
| en, the band and code bits that are set | k | 2.95 ns |
| div_rst low | k + 2.5 periods (a fall) | 52.95 ns |
| pen high | k + 3.5 periods (a fall) | 72.95 ns |
| band and code bits at zero, r0 | held low | one shared buffer |
| r1 | held high | one buffer |

Outputs that never change share one buffer for each level, which takes 9 of the 21 logic
buffers out of the deck at tt. Between en's buffer and the core sit 0, 1 or 3 kit delay
cells (sky130_fd_sc_hd__dlygate4sd3_1) and a buf_2, one ngspice run each, so that the
divider is released at three phases of the ring. Each run stops 0.5 ns after the fifth
counted fall of ref, 176.5 ns in all.

## 2. Figures

Each run must reach its stop time and show one rise of en at the core, one fall of div_rst
after it and one rise of pen, or the bench exits with an error. It prints for each phase:

- the ring's phase at the release (cycles of ckdiv since its last rise) and its frequency
  15 to 25 ns after en, around the release, around pen and over the last reference period;
- fb's edges in each counted cycle (ref fall to ref fall), and fb - ref at each ref rise;
- runts: how far fb's crossings of 20% and 80% of vdd after the release differ in number
  from those of 50% (0 when every pulse is whole), and fb's narrowest high and low pulses;
- valid and sign at each ref rise from pen, sampled 0.6 ns after it, where the logic's
  clock takes them; the bench fails with fewer than 4 valid decisions.

slips is the worst count over the three phases of cycles with other than one fb edge. The
preset band and code come from a table by corner (tt 13/1106, ss_hot 24/787, ff_cold
6/1025, those of the duty bench), and the bench fails where the ring's frequency over the
reference period before pen's rise is more than 2% from 600 MHz, so a stale table cannot
pass. The check is made before pen because from pen on the pump pulls the ring towards
600 MHz: a design-time run at tt with band 11 in place of 13 (0 delay cells) ran at
559.9 MHz before pen and read 602.6 MHz over its last reference period, and with the end
frequency checked it would have passed.

## 3. Results

`signoff sim signoff/txpll.toml wake` of 591fb4f at each corner (schematic), on a machine
with a load average of 4 to 9 on its 8 cores. The table below gives each phase run, with
fb - ref at the first ref rise after pen.

| corner | delay cells | ring phase at release | ring MHz: wake, release, pen, end | fb - ref (ps) | fb edges a cycle | CPU min |
|---|---|---|---|---|---|---|
| tt | 0 | 0.72 | 588.5, 592.7, 594.9, 602.5 | 477 | 1 1 1 1 1 | 2.87 |
| tt | 1 | 0.51 | 588.3, 592.2, 594.6, 603.7 | 848 | 1 1 1 1 1 | 3.16 |
| tt | 3 | 0.08 | 588.3, 592.0, 594.4, 606.4 | 1573 | 1 1 1 1 1 | 3.05 |
| ss_hot | 0 | 0.62 | 614.0, 590.7, 592.9, 603.6 | 875 | 1 1 1 1 1 | 3.13 |
| ss_hot | 1 | 0.44 | 613.9, 590.6, 592.8, 604.9 | 1183 | 1 1 1 1 1 | 2.77 |
| ss_hot | 3 | 0.09 | 613.9, 590.3, 592.6, 607.3 | 1784 | 1 1 1 1 1 | 2.76 |
| ff_cold | 0 | 0.61 | 576.3, 591.8, 594.7, 602.0 | 588 | 1 1 1 1 1 | 3.08 |
| ff_cold | 1 | 0.45 | 576.2, 592.1, 595.5, 602.6 | 853 | 1 1 1 1 1 | 3.11 |
| ff_cold | 3 | 0.15 | 576.0, 590.9, 594.5, 603.7 | 1376 | 1 1 1 1 1 | 4.30 |

slips is 0 at every corner. The bench took 9.13, 8.74 and 10.54 CPU minutes at tt, ss_hot and
ff_cold (5.96, 5.62 and 7.42 minutes of wall time). Run again as `signoff sim` of 9c3a356,
with the machine's load average between 0.4 and 1.5, it gave the same waveforms and took
6.02, 5.55 and 7.75 CPU minutes (4.00, 3.67 and 5.23 of wall time). Every run read no runt and fb pulses of
9.76 ns or more at 50% of vdd. valid was low at the first ref rise after pen and high at the
four after it, each with a sign of 1 (fb late), as fb - ref says. At ss_hot the ring runs
2.3% fast 15 to 25 ns after en and at ff_cold 4% slow, and at every corner it is within 1.7%
of 600 MHz by the release. Before pen it runs at 593.7 to 593.9 MHz at tt, 591.6 to 591.7
at ss_hot and 593.6 to 593.7 at ff_cold (-1.0 to -1.4%), still rising with the DAC's wake
(signoff sim of 9c3a356, which prints it). fb is then 0.5 to 1.8 ns late at pen and is pulled in by 0.16 to
1.21 ns over the five cycles, while the ring reads 0.3 to 1.2% above 600 MHz at the end.

## 4. Cost

A phase run takes about 5,500 time points, every one at the 33 ps maximum step, with about
4.9 Newton iterations a point. The devices' evaluation is 79% of the analysis time
(design-time run at tt, 0 delay cells, on a first form of the deck with 5 ns of standby and
a buffer for each logic output, `rusage all`: 5,495 points, 26,932 iterations, 133.9 s of
169.0 s). ngspice's expansion of the kit's device subcircuits adds about 25 s a run (an
operating point alone of the tt deck with 0 delay cells in its signoff run folder). The cost
therefore follows the simulated time and the device count, which the deck cannot lower
without dropping a block that it must keep. What was tried:

| change | result | taken |
|---|---|---|
| KLU in place of the default solver | every ckdiv and fb edge of that run within 1 fs; on its first 30 ns run side by side, 25.3 s against 33.1 s (factor and solve 2.7 s against 8.3 s) | yes |
| `.options bypass=1` with KLU | 2.24 against 2.88 CPU minutes a run, but ckdiv and fb edges up to 200 ps off by the end | no |
| 2 ns of standby before en, stop 0.5 ns after the last counted fall | about 2% of the points | yes |
| only the 8 vectors read saved, no output buffers or 50 fF loads | | yes |
| held logic outputs on one buffer a level | 54 of about 1,020 devices at tt | yes |

The three corners together take 28.4 CPU minutes on the loaded machine and 19.3 on the quiet
one, against the share of 8 core-minutes. The reduced deck is about five times cheaper than
the whole deck and still over its share by 2.4 to 3.6 times: the share needs about 0.9 CPU
minutes a phase run, about 0.3 s a simulated nanosecond, where these runs took 0.6 to 1.5 s.
