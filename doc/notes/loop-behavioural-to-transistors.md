# The loop closed on behavioural blocks, then swapped to transistors block by block

Runs at tt, design-time form of the loop bench (`bench/loop.py --loop --corner tt --behav
...`, schematic cells, the logic's RTL under d_cosim, preset band and code given), each with
a 1 ns reference phase step at 0.3 us and 2.4 us in all. Behavioural blocks are the bench
aids in bench/behav/ (never in a signoff row's deck), fitted by hand at tt to the first-cut
cells: the oscillator's frequency against tail current, the DAC's currents, the pump's
current, resistor, capacitor and gm. Figures are schematic runs; the run minutes are wall
time on a machine shared with four to six other ngspice runs.

| behavioural | transistors | locked | phase error (ps) | code span (LSB) | minutes |
|---|---|---|---|---|---|
| osc, dac, pump, div, pfd, bbpd | bias, output buffers, logic buffers | 1 | 2.5 | 2 | 13.8 |
| osc, dac, pump, div | + pfd, bbpd | 1 | 16.0 | 2 | 16.8 |
| osc, dac, pump | + div | 1 | 12.7 | 1 | 29.1 |
| osc, dac | + pump | 1 | 12.8 | 1 | 31.2 |
| osc | + dac | not run to the end: past the bench's 55 minutes | | | > 55 |
| none | all | see the run-time note on the whole transistor loop | | | |

Failures met on the way, each fixed in the aid, not in a cell:
- The behavioural DAC's code and band sums were written with their nodes swapped (V(vss, n)),
  so it gave 22 uA instead of 100 uA and the ring ran at half speed: the loop slipped for
  ever. Fixed by writing each B source from its node to vss.
- The behavioural DAC sank ip_ref where the transistor DAC sources it into the pump's diode,
  so with the transistor pump the proportional path had no current and the phase drifted by
  nanoseconds. Fixed by sourcing ip_ref from vdd.
