Design review: cases of the second reading of the plan
======================================================

Four cases from a second reading of the plan and the specification (nothing was simulated in
that reading). Each was checked here by the shortest run or reading that shows it; the ones
that held are entered below, with what was done. Runs are schematic (transistor) runs at the
typical corner unless a line says otherwise.

1. Tracking eats the rail margin that a wake relies on
------------------------------------------------------

Held, by reading: the plan leaves the code at least 2.5% from a rail after search and lets
tracking move it freely, so a warm-up while locked (about 21 C at 1.2% per 10 C) plus a 10 C
drift in standby rails the code on wake; LOST then costs a full search (about 17 us against
3 us). The relock run, started only from codes that search can leave, would not see it.

Rule for the logic (its tracking state is not built yet): before the code comes within a
10 C drift of a rail, step the band by one and shift the code by the band step's equivalent
in the same cycle, keeping lock; the model's relock run starts from the worst code that
tracking can leave. State: not built yet; on signoff/pending as ``review-tracking-rail``.

2. A ratio change while locked leaves lock high with a large static error
--------------------------------------------------------------------------

Held, by reading: no transition leaves LOCKED on a ratio write, the proportional path holds
most of the 10% step by itself (about 8 ns of static error) and the code takes about 8,200
cycles to reach a rail, so lock stays high meanwhile.

Rule for the logic: any write that changes the ratio clears lock and enters SEARCH (or marks
a search for the wake when written in standby); a cocotb case changes the ratio while locked.
State: the lock flag and SEARCH are not built yet; on signoff/pending as
``review-ratio-write``.

3. Switching the DAC's outputs on at wake disturbs the filtered mirror gate
---------------------------------------------------------------------------

Held, by simulation of txpll_bias and txpll_dac alone (tt; band 16, code 1024, the bits held
at zero while en is low as the logic holds them; output into a diode-connected NMOS standing
for the ring's tail input; en low for 1 us, then high; trap, 0.1 ns steps): the output
current was 128.2 uA before standby and 136.5 uA 0.1 us after wake (+6.5%, about 1,500 LSB),
134.3 uA after 1 us and 130.7 uA after 3 us (+1.9%). The mirror gate moved by about 30 mV
in standby and came back with the filter's time constant. A wake relock within 3 us cannot
follow that with the gear's last steps. (A first run of the earlier DAC, whose units were
switched off rather than steered, gave +6% and +0.8% at the same times.)

Cause: with en low, every unit stops and its drain moves (towards vdd or to a floating
dump), and the charge of the units' gate capacitance (which changes as they leave
saturation) and their drain overlap goes into the filtered gate, whose resistor lets it
return only with a 1.6 us time constant. Steering the units, which keeps code changes from
kicking the gate while running, does not help here: in standby they must stop.

State: still open. The fix belongs in txpll_dac (for example a switch that bypasses the
filter resistor from wake until the gate has settled, driven by the logic) and the wake bench
must run the ring's frequency for 3 us after wake; on signoff/pending as ``review-dac-wake``
with the figures above.

4. The PFD can be enabled just as the first fb edge arrives
-----------------------------------------------------------

Held, by reading the start sequence: the divider's first fb edge comes about N ring cycles,
one reference period, after its release on edge k+2, that is near edge k+3, where pen rose.
A PFD that missed ref k+3 but saw that fb edge would drive dn for nearly a period.

Fixed in the logic: pen now rises on ref's falling edge after k+3, 10 ns from either rising
edge, so the PFD's first pair is ref k+4 and fb's second edge (rtl/txpll_logic.sv; the Icarus
case tests/cases/logic/tb_start.sv checks that pen is low on edge k+3 and high after the fall).
The wake bench with several ring phases at the divider's release is not built yet; on
signoff/pending as ``review-wake-phases``.
