# The band search from power-up ran on an unsettled tail

Seen: with the supply rising from 0 in 20 ns, rst_n released as it ends and no register
written, the band search ended in FAIL at tt, ss_hot and ff_cold, between bands 30 and 31,
30 and 31, and 24 and 25 (powerup bench, signoff sim of 674239c, schematic). Over the
search's counts the tail current read 35 to 67% under its settled value at tt, 55 to 85% at
ss_hot and 17 to 54% at ff_cold, and it rose between one count and the next, so the search
compared bands at different currents.

Cause: XCF (8 pF to vdd) comes up with the supply near vdd and charges only through XRF
(1 MOhm), about 13 us a time constant; the wake one-shot at the search's en edge ties gp to
the diode for 0.35 us and then joins XCF again with its unsettled charge. The comment behind
BIAS_WAIT (1024 cycles, 20.5 us) took the DAC reference as settled within 4.5 us.

Attempts, each a signoff sim of the powerup bench on the working tree, schematic:
1. A PMOS switch from gp to the diode past XRF, its gate on ena. gp sits about 1.3 V under
   vdd (0.52 V at tt), so the switch had at most 0.5 V of gate drive against a threshold
   raised by its body at vdd, and it stayed off: gp still 0.58 V at 20 us at tt against
   0.52.
2. The same switch as an NMOS, XSP, its gate on enab (high while en is low), like XSW: gp
   within 0.07 mV of settled by 3.7 to 5.6 us at every corner and crossing. The search then
   landed, but one band off at tt (13 for 12) and ss_hot (25 for 24), with the tail 4.4%
   and 6.3% low in the first count and 0.6 to 1.1% low in the last (the bench's first form,
   whose logic buffers still had the floating ground described below). Bias, DAC and pump
   alone from the supply with en held low (design-time decks, no logic) showed why: two
   more gates of the tail come up slowly, both running in standby so that a wake finds
   them settled: gc, the code units' common gate (about 30 pF of gates on the 234 nA code
   diode), 50 mV off at 20.5 us at tt and 123 mV at ss_hot, and pr, the gate of the bias's
   4 uA floor into itail (XRRF 1 MOhm, XCRF 8 pF, behind the core's own start), 104 and
   160 mV off.
3. XSP and BIAS_WAIT at 4096 cycles (81.9 us): the search landed on the band of least
   settled count error at the three corners and the four crossings, the tail within 0.07%
   of settled in every count (signoff sims of a492289). In its `.ci/run` (of 443d17d) the
   loop bench's model_agreement failed at ss_hot, 23.9% against 20 (12.6% before). XSP lets
   go of its channel onto gp as enab falls at the wake: the settling run's tail read 0.22 uA
   high 10 ns after en and 0.08 uA at 50 ns against the same run without XSP, enough to
   move the bang-bang decisions that follow, and the row compares the run's settling time
   into 100 ps with the model's (8.9 cycles at ss_hot), which moves by whole decisions.
   Design-time copies of that settling run on the CI's own fit read 9.6% without XSP, 23.9%
   with XSP, 24.9% with XSP at W 0.42, 19.2% with W 0.42 and a dummy of the same size on
   ena, and 20.0% with XSP at W 1 and a half-width dummy XSPD; the whole loop bench at
   ss_hot with XSPD then read 34.6%.
4. No switch, and BIAS_WAIT at 8192 cycles (163.8 us), past XCF's own charge: from the
   supply with en held low, gp comes within 0.07 mV of settled (0.05% of the tail) by
   145.1 us at ss_cold and 141.2 us at ss_hot, gc within 0.5 mV by 103.1 us at ss_hot and
   pr within 2 mV by 69.6 us at ss_cold (design-time decks, no logic).

Fix: attempt 4. The circuits are those before the fault was found, so the filter's noise,
the wake, the relock and every row on transistors read as they did; a start from the supply
now reaches the search's end about 183 us after the supply's rise. The lock after the search is run on the
model: the logic bench's cold starts (reset, the wait, the search and the lock, N 10 to 12)
on the present circuits' table at tt, ss_hot and ff_cold. At the crossings the search lands
and the lock after it is not run (signoff/pending).

The bench itself, on the way: the logic block's output buffers first had their ground on a
net of that name that the deck never tied to 0, so their low outputs drifted to 0.7 V once
en rose at ff_hot_low; the reference first came as an analog square, whose edges cost some
nine Newton iterations each through the logic's input bridge, and the state dump's write at
every edge cost about 9 ms; a digital reference and oscillator, and the logic's own outputs
read once a cycle, brought a corner from about 6 to under 3 CPU minutes.
