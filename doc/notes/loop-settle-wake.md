# The settling run at tt held out of lock by the tail current's wake transient

Seen: the settling run of the loop bench at tt (design-time form, schematic bias, DAC, pump,
PFD and retiming flop, behavioural oscillator and divider fitted to that corner's ring runs,
the logic's RTL, preset band 9 code 693, 1 ns phase step at 0.3 us, 3 us in all) ended with
locked 0. Over its last 20 cycles the phase error was 15.0 ps (mean) and 25.8 ps (peak) with
no slip, but the code's integer part spanned 9 LSB against the limit of 8.

The tail current through the ring's input device, as the run's trace shows it:

| time (us) | tail current (uA) | code | v_p - vref (mV) |
|---|---|---|---|
| 0.11 | 185.7 | 693 | -0.7 |
| 0.15 | 182.7 | 693 | 0.2 |
| 0.30 | 101.4 | 661 | -77.6 |
| 0.80 | 111.5 | 261 | 1.9 |
| 1.60 | 111.7 | 365 | 2.2 |
| 2.95 | 111.7 | 458 | 2.3 |

Cause: en rises at 0.1 us (the logic's WAKE), and the tail current starts 66% above the
111.6 uA that the ring runs give at the preset, while v_p sits at vref, so the excess comes
from the DAC or the bias, not the pump (design review, D3). The integral path pulled the code
down by 430 LSB against it, and the current at a fixed code then kept falling for
microseconds, so the loop held the tail current still while the code climbed at about 0.1
LSB a cycle, still 0.5 LSB a cycle at the end. The ring runs never see this, because their
en is high from the operating point.

A later run of the whole bench at tt (cells of that hour, preset band 11 code 573, 2.4 us
from the model's lock time) showed the same: the code fell to about 220 by 0.7 us, climbed to
433 by the end, and spanned 38 LSB over the last 20 cycles, with a mean phase error of 47 ps.
The model, which does not carry the transient yet, put lock well inside 2.4 us, and its
error against the settling run read 99.7%.

Fix: open. The DAC's gate must be back within 30 LSB by 0.5 us after wake (D3's fix, a
filter bypass at wake); the settling run keeps the WAKE start that the specification asks
for, and its end comes from the model once the model carries that transient.
